* resistor V1=${V}
V1 a 0 ${V}
R1 a 0 1k
.control
op
${EXTRA_CTRL}
print v(a)
.endc
.end
