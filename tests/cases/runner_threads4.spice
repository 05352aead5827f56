* a control block asking for four threads
.control
set num_threads=4
.endc
.end
