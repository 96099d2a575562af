v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=pre_b}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=park}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=rbl}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p5 lab=vss}
T {precharge} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pre_b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=rbl}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {M1 1.0 wide, restores a data RBL from 0 V to 95 % in 0.8 ns at ss} 60 -10 0 0 0.2 0.2 {}
T {park} 480 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=rbl}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=park}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {M2 minimum, parks RBL only in retention where speed does not matter} 560 -10 0 0 0.2 0.2 {}
