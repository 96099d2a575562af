v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=rbl}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=rwl}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=wwl}
C {devices/ipin.sym} -300 -110 0 0 {name=p4 lab=lcl}
C {devices/iopin.sym} -300 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -50 0 0 {name=p6 lab=vss}
T {Bitcell devices and sizes with QB held at vdd, so Q reads as a stored 1 with X where the loop device leaves it, and the Q gate held low} -300 -280 0 0 0.25 0.25 {}
T {inverter 1 (X to Q)} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=x}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=q}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {M3 as in the bitcell} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=q}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=x}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {M1 as in the bitcell, sets the replica read current} 60 190 0 0 0.2 0.2 {}
T {inverter 2 held at vdd} 480 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M4 W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=vdd}
T {M4 as in the bitcell, gate held low with M2's} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 480 200 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 520 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l16 lab=vss}
T {M2 as in the bitcell on M1's vss contact, gate held low so Q high during a refresh draws no crowbar current} 560 190 0 0 0.2 0.2 {}
T {loop and access devices} 980 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l17 lab=x}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=lcl}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l20 lab=vss}
T {M5 as in the bitcell, recharges X from vdd once LCL rises} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 980 200 0 0 {name=l22 lab=wwl}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l23 lab=x}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l24 lab=vss}
T {M6 as in the bitcell, pulls X low on every write so X is never older than a written data cell} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l25 lab=rbl}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l26 lab=rwl}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l27 lab=q}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l28 lab=vss}
T {M7 as in the bitcell} 1560 -10 0 0 0.2 0.2 {}
