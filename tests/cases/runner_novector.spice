* print of a node that does not exist
V1 a 0 1
R1 a 0 1k
.control
op
print v(nonode)
.endc
.end
