* floating node
V1 a 0 1
R1 a 0 1k
I1 0 d 1m
C2 d 0 1p
.control
op
print v(d)
.endc
.end
