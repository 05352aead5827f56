v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {prairie-gyrator flow test cell: one nfet_01v8 (W=4 total, nf=2) and one MiM 10x10} -120 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l5 sig_type=std_logic lab=CTOP}
C {devices/lab_pin.sym} 300 30 0 1 {name=l6 sig_type=std_logic lab=CBOT}
C {devices/iopin.sym} -200 -120 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 -80 0 0 {name=p2 lab=G}
C {devices/iopin.sym} -200 -40 0 0 {name=p3 lab=S}
C {devices/iopin.sym} -200 0 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} -200 40 0 0 {name=p5 lab=CTOP}
C {devices/iopin.sym} -200 80 0 0 {name=p6 lab=CBOT}
