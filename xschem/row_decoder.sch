v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=a0}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=a1}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=a2}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=a3}
C {devices/opin.sym} -600 200 0 0 {name=p5 lab=sel0}
C {devices/opin.sym} -600 240 0 0 {name=p6 lab=sel1}
C {devices/opin.sym} -600 280 0 0 {name=p7 lab=sel2}
C {devices/opin.sym} -600 320 0 0 {name=p8 lab=sel3}
C {devices/opin.sym} -600 360 0 0 {name=p9 lab=sel4}
C {devices/opin.sym} -600 400 0 0 {name=p10 lab=sel5}
C {devices/opin.sym} -600 440 0 0 {name=p11 lab=sel6}
C {devices/opin.sym} -600 480 0 0 {name=p12 lab=sel7}
C {devices/opin.sym} -600 520 0 0 {name=p13 lab=sel8}
C {devices/opin.sym} -600 560 0 0 {name=p14 lab=sel9}
C {devices/opin.sym} -600 600 0 0 {name=p15 lab=sel10}
C {devices/opin.sym} -600 640 0 0 {name=p16 lab=sel11}
C {devices/opin.sym} -600 680 0 0 {name=p17 lab=sel12}
C {devices/opin.sym} -600 720 0 0 {name=p18 lab=sel13}
C {devices/opin.sym} -600 760 0 0 {name=p19 lab=sel14}
C {devices/opin.sym} -600 800 0 0 {name=p20 lab=sel15}
C {devices/iopin.sym} -600 900 0 0 {name=p21 lab=vdd}
C {devices/iopin.sym} -600 940 0 0 {name=p22 lab=vss}
T {Address inverters and predecode NANDs are minimum cells, each output drives at most four gates} 0 -120 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 0 0 1 {name=l23 lab=a0}
C {devices/lab_pin.sym} 40 0 0 1 {name=l24 lab=a0_b}
C {sky130_stdcells/inv_1.sym} 0 80 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 80 0 1 {name=l25 lab=a1}
C {devices/lab_pin.sym} 40 80 0 1 {name=l26 lab=a1_b}
C {sky130_stdcells/inv_1.sym} 0 160 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 160 0 1 {name=l27 lab=a2}
C {devices/lab_pin.sym} 40 160 0 1 {name=l28 lab=a2_b}
C {sky130_stdcells/inv_1.sym} 0 240 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 240 0 1 {name=l29 lab=a3}
C {devices/lab_pin.sym} 40 240 0 1 {name=l30 lab=a3_b}
C {sky130_stdcells/nand2_1.sym} 300 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 -20 0 1 {name=l31 lab=a1_b}
C {devices/lab_pin.sym} 240 20 0 1 {name=l32 lab=a0_b}
C {devices/lab_pin.sym} 360 0 0 1 {name=l33 lab=low_b0}
C {sky130_stdcells/nand2_1.sym} 300 500 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 480 0 1 {name=l34 lab=a3_b}
C {devices/lab_pin.sym} 240 520 0 1 {name=l35 lab=a2_b}
C {devices/lab_pin.sym} 360 500 0 1 {name=l36 lab=high_b0}
C {sky130_stdcells/nand2_1.sym} 300 100 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 80 0 1 {name=l37 lab=a1_b}
C {devices/lab_pin.sym} 240 120 0 1 {name=l38 lab=a0}
C {devices/lab_pin.sym} 360 100 0 1 {name=l39 lab=low_b1}
C {sky130_stdcells/nand2_1.sym} 300 600 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 580 0 1 {name=l40 lab=a3_b}
C {devices/lab_pin.sym} 240 620 0 1 {name=l41 lab=a2}
C {devices/lab_pin.sym} 360 600 0 1 {name=l42 lab=high_b1}
C {sky130_stdcells/nand2_1.sym} 300 200 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 180 0 1 {name=l43 lab=a1}
C {devices/lab_pin.sym} 240 220 0 1 {name=l44 lab=a0_b}
C {devices/lab_pin.sym} 360 200 0 1 {name=l45 lab=low_b2}
C {sky130_stdcells/nand2_1.sym} 300 700 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 680 0 1 {name=l46 lab=a3}
C {devices/lab_pin.sym} 240 720 0 1 {name=l47 lab=a2_b}
C {devices/lab_pin.sym} 360 700 0 1 {name=l48 lab=high_b2}
C {sky130_stdcells/nand2_1.sym} 300 300 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 280 0 1 {name=l49 lab=a1}
C {devices/lab_pin.sym} 240 320 0 1 {name=l50 lab=a0}
C {devices/lab_pin.sym} 360 300 0 1 {name=l51 lab=low_b3}
C {sky130_stdcells/nand2_1.sym} 300 800 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 780 0 1 {name=l52 lab=a3}
C {devices/lab_pin.sym} 240 820 0 1 {name=l53 lab=a2}
C {devices/lab_pin.sym} 360 800 0 1 {name=l54 lab=high_b3}
T {Row select NOR2 drive the four input gates of one word line driver} 600 -120 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 600 0 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 -20 0 1 {name=l55 lab=low_b0}
C {devices/lab_pin.sym} 540 20 0 1 {name=l56 lab=high_b0}
C {devices/lab_pin.sym} 660 0 0 1 {name=l57 lab=sel0}
C {sky130_stdcells/nor2_1.sym} 600 100 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 80 0 1 {name=l58 lab=low_b1}
C {devices/lab_pin.sym} 540 120 0 1 {name=l59 lab=high_b0}
C {devices/lab_pin.sym} 660 100 0 1 {name=l60 lab=sel1}
C {sky130_stdcells/nor2_1.sym} 600 200 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 180 0 1 {name=l61 lab=low_b2}
C {devices/lab_pin.sym} 540 220 0 1 {name=l62 lab=high_b0}
C {devices/lab_pin.sym} 660 200 0 1 {name=l63 lab=sel2}
C {sky130_stdcells/nor2_1.sym} 600 300 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 280 0 1 {name=l64 lab=low_b3}
C {devices/lab_pin.sym} 540 320 0 1 {name=l65 lab=high_b0}
C {devices/lab_pin.sym} 660 300 0 1 {name=l66 lab=sel3}
C {sky130_stdcells/nor2_1.sym} 600 400 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 380 0 1 {name=l67 lab=low_b0}
C {devices/lab_pin.sym} 540 420 0 1 {name=l68 lab=high_b1}
C {devices/lab_pin.sym} 660 400 0 1 {name=l69 lab=sel4}
C {sky130_stdcells/nor2_1.sym} 600 500 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 480 0 1 {name=l70 lab=low_b1}
C {devices/lab_pin.sym} 540 520 0 1 {name=l71 lab=high_b1}
C {devices/lab_pin.sym} 660 500 0 1 {name=l72 lab=sel5}
C {sky130_stdcells/nor2_1.sym} 600 600 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 580 0 1 {name=l73 lab=low_b2}
C {devices/lab_pin.sym} 540 620 0 1 {name=l74 lab=high_b1}
C {devices/lab_pin.sym} 660 600 0 1 {name=l75 lab=sel6}
C {sky130_stdcells/nor2_1.sym} 600 700 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 680 0 1 {name=l76 lab=low_b3}
C {devices/lab_pin.sym} 540 720 0 1 {name=l77 lab=high_b1}
C {devices/lab_pin.sym} 660 700 0 1 {name=l78 lab=sel7}
C {sky130_stdcells/nor2_1.sym} 600 800 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 780 0 1 {name=l79 lab=low_b0}
C {devices/lab_pin.sym} 540 820 0 1 {name=l80 lab=high_b2}
C {devices/lab_pin.sym} 660 800 0 1 {name=l81 lab=sel8}
C {sky130_stdcells/nor2_1.sym} 600 900 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 880 0 1 {name=l82 lab=low_b1}
C {devices/lab_pin.sym} 540 920 0 1 {name=l83 lab=high_b2}
C {devices/lab_pin.sym} 660 900 0 1 {name=l84 lab=sel9}
C {sky130_stdcells/nor2_1.sym} 600 1000 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 980 0 1 {name=l85 lab=low_b2}
C {devices/lab_pin.sym} 540 1020 0 1 {name=l86 lab=high_b2}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l87 lab=sel10}
C {sky130_stdcells/nor2_1.sym} 600 1100 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 1080 0 1 {name=l88 lab=low_b3}
C {devices/lab_pin.sym} 540 1120 0 1 {name=l89 lab=high_b2}
C {devices/lab_pin.sym} 660 1100 0 1 {name=l90 lab=sel11}
C {sky130_stdcells/nor2_1.sym} 600 1200 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 1180 0 1 {name=l91 lab=low_b0}
C {devices/lab_pin.sym} 540 1220 0 1 {name=l92 lab=high_b3}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l93 lab=sel12}
C {sky130_stdcells/nor2_1.sym} 600 1300 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 1280 0 1 {name=l94 lab=low_b1}
C {devices/lab_pin.sym} 540 1320 0 1 {name=l95 lab=high_b3}
C {devices/lab_pin.sym} 660 1300 0 1 {name=l96 lab=sel13}
C {sky130_stdcells/nor2_1.sym} 600 1400 0 0 {name=x27 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 1380 0 1 {name=l97 lab=low_b2}
C {devices/lab_pin.sym} 540 1420 0 1 {name=l98 lab=high_b3}
C {devices/lab_pin.sym} 660 1400 0 1 {name=l99 lab=sel14}
C {sky130_stdcells/nor2_1.sym} 600 1500 0 0 {name=x28 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 1480 0 1 {name=l100 lab=low_b3}
C {devices/lab_pin.sym} 540 1520 0 1 {name=l101 lab=high_b3}
C {devices/lab_pin.sym} 660 1500 0 1 {name=l102 lab=sel15}
