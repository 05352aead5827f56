* plain missing model
V1 a 0 1
D1 a 0 nomodel
.control
op
print i(v1)
.endc
.end
