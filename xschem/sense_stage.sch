v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=rbl}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=sae}
C {devices/opin.sym} -300 -140 0 0 {name=p3 lab=dout}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p5 lab=vss}
T {skewed inverter} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=1.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=rbl}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=sense}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {M1 low-threshold pull-up, strong against M2, trip at 0.64 vdd at tt} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=sense}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=rbl}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {M2 long and narrow, weak pull-down that also limits crowbar current near the trip} 60 190 0 0 0.2 0.2 {}
T {capture and output} 480 -120 0 0 0.3 0.3 {}
C {sky130_stdcells/dfxtp_1.sym} 600 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 510 -10 0 0 {name=l9 lab=sae}
C {devices/lab_pin.sym} 510 10 0 0 {name=l10 lab=sense}
C {devices/lab_pin.sym} 690 -10 0 1 {name=l11 lab=held}
T {x1 flop clocked by SAE, holds the bit through the precharge until the next read} 480 40 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 900 -10 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 860 -10 0 0 {name=l12 lab=held}
C {devices/lab_pin.sym} 940 -10 0 1 {name=l13 lab=dout}
T {x2 output buffer for a gate input and the dout wire} 820 20 0 0 0.2 0.2 {}
