* a control block without a thread count
R1 a 0 1k
.control
op
.endc
.end
