* this deck must not fail on its title: error failed unknown
V1 a 0 1
R1 a 0 1k
.control
dc V1 0 1 0.5
print v(a)
${EXTRA_CTRL}
.endc
.end
