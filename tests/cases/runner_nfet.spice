* pgflow runner test: nfet W=5 L=0.15
${LIB}
.temp 27
Vd d 0 0.9
Vg g 0 0.8
Vb b 0 0
Xm1 d g 0 b ${MODEL} W=5 L=0.15 nf=1
${EXTRA_DOT}
.control
op
print ${DEV}[gm] ${DEV}[id] i(vd)
dc vg 0.2 1.8 0.05
meas dc id_at_1v find i(vd) at=1.0
meas dc vg_at_10u find v(g) when i(vd)=-10u
${WRDATA}
print i(vd)
${EXTRA_CTRL}
.endc
.end
