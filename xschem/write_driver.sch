v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=din}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=park}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=wbl}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_stdcells/dfxbp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 -10 0 1 {name=l7 lab=clk}
C {devices/lab_pin.sym} -90 10 0 1 {name=l8 lab=din}
C {devices/lab_pin.sym} 90 -10 0 1 {name=l9 lab=data}
C {devices/lab_pin.sym} 90 10 0 1 {name=l10 lab=data_b}
T {x1 minimum flop, its Q_N feeds one NOR input} -80 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 300 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 -20 0 1 {name=l11 lab=data_b}
C {devices/lab_pin.sym} 240 20 0 1 {name=l12 lab=park}
C {devices/lab_pin.sym} 360 0 0 1 {name=l13 lab=wbl}
T {x2 double strength settles WBL, about 25 fF, before the write word line rises} 220 -60 0 0 0.2 0.2 {}
