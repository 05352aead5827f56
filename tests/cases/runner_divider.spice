* divider, dot analyses only
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.dc V1 0 1 0.1
.meas dc vb_half find v(b) at=0.5
.end
