* rc ac
V1 a 0 dc 0 ac 1
R1 a b 1k
C1 b 0 1n
.control
ac dec 2 1e3 1e6
${WRDATA}
print v(b)
.endc
.end
