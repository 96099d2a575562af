v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=trim0}
C {devices/ipin.sym} -600 -370 0 0 {name=p2 lab=trim1}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=trim2}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=rwlr}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=g0}
C {devices/opin.sym} -600 -250 0 0 {name=p6 lab=g1}
C {devices/opin.sym} -600 -220 0 0 {name=p7 lab=g2}
C {devices/opin.sym} -600 -190 0 0 {name=p8 lab=g3}
C {devices/opin.sym} -600 -160 0 0 {name=p9 lab=g4}
C {devices/opin.sym} -600 -130 0 0 {name=p10 lab=g5}
C {devices/opin.sym} -600 -100 0 0 {name=p11 lab=g6}
C {devices/opin.sym} -600 -70 0 0 {name=p12 lab=g7}
C {devices/iopin.sym} -600 -40 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -600 -10 0 0 {name=p14 lab=vss}
C {devices/ipin.sym} -600 20 0 0 {name=p15 lab=rfe}
C {devices/opin.sym} -600 50 0 0 {name=p16 lab=w0}
C {devices/opin.sym} -600 80 0 0 {name=p17 lab=w1}
C {devices/opin.sym} -600 110 0 0 {name=p18 lab=w2}
C {devices/opin.sym} -600 140 0 0 {name=p19 lab=w3}
C {devices/opin.sym} -600 170 0 0 {name=p20 lab=w4}
C {devices/opin.sym} -600 200 0 0 {name=p21 lab=w5}
C {devices/opin.sym} -600 230 0 0 {name=p22 lab=w6}
C {devices/opin.sym} -600 260 0 0 {name=p23 lab=w7}
C {devices/opin.sym} -600 290 0 0 {name=p24 lab=l0}
C {devices/opin.sym} -600 320 0 0 {name=p25 lab=l1}
C {devices/opin.sym} -600 350 0 0 {name=p26 lab=l2}
C {devices/opin.sym} -600 380 0 0 {name=p27 lab=l3}
C {devices/opin.sym} -600 410 0 0 {name=p28 lab=l4}
C {devices/opin.sym} -600 440 0 0 {name=p29 lab=l5}
C {devices/opin.sym} -600 470 0 0 {name=p30 lab=l6}
C {devices/opin.sym} -600 500 0 0 {name=p31 lab=l7}
T {code enables} -120 -260 0 0 0.3 0.3 {}
C {sky130_stdcells/nand3_1.sym} 0 -60 0 0 {name=xe1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 -100 0 0 {name=l1 lab=trim0}
C {devices/lab_pin.sym} -60 -60 0 0 {name=l2 lab=trim1}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l3 lab=trim2}
C {devices/lab_pin.sym} 60 -60 0 1 {name=l4 lab=en1}
C {sky130_stdcells/nand2_1.sym} 0 80 0 0 {name=xe2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 60 0 0 {name=l5 lab=trim1}
C {devices/lab_pin.sym} -60 100 0 0 {name=l6 lab=trim2}
C {devices/lab_pin.sym} 60 80 0 1 {name=l7 lab=en2}
C {sky130_stdcells/o21ai_1.sym} 0 220 0 0 {name=xe3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 180 0 0 {name=l8 lab=trim0}
C {devices/lab_pin.sym} -80 220 0 0 {name=l9 lab=trim1}
C {devices/lab_pin.sym} -80 260 0 0 {name=l10 lab=trim2}
C {devices/lab_pin.sym} 80 220 0 1 {name=l11 lab=en3}
C {sky130_stdcells/inv_1.sym} 0 360 0 0 {name=xe4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 360 0 0 {name=l12 lab=trim2}
C {devices/lab_pin.sym} 40 360 0 1 {name=l13 lab=en4}
C {sky130_stdcells/a21oi_1.sym} 0 500 0 0 {name=xe5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 460 0 0 {name=l14 lab=trim0}
C {devices/lab_pin.sym} -80 500 0 0 {name=l15 lab=trim1}
C {devices/lab_pin.sym} -80 540 0 0 {name=l16 lab=trim2}
C {devices/lab_pin.sym} 80 500 0 1 {name=l17 lab=en5}
C {sky130_stdcells/nor2_1.sym} 0 640 0 0 {name=xe6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 620 0 0 {name=l18 lab=trim1}
C {devices/lab_pin.sym} -60 660 0 0 {name=l19 lab=trim2}
C {devices/lab_pin.sym} 60 640 0 1 {name=l20 lab=en6}
C {sky130_stdcells/nor3_1.sym} 0 780 0 0 {name=xe7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 740 0 0 {name=l21 lab=trim0}
C {devices/lab_pin.sym} -60 780 0 0 {name=l22 lab=trim1}
C {devices/lab_pin.sym} -60 820 0 0 {name=l23 lab=trim2}
C {devices/lab_pin.sym} 60 780 0 1 {name=l24 lab=en7}
T {xe1 to xe7 minimum size, since the code is static} -120 -230 0 0 0.2 0.2 {}
T {group word line gates} 380 -260 0 0 0.3 0.3 {}
C {sky130_stdcells/and2_2.sym} 500 -200 0 0 {name=xg0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 -220 0 0 {name=l25 lab=rwlr}
C {devices/lab_pin.sym} 440 -180 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l27 lab=g0}
T {xg0 8 cells, drive 2, B tied high so g0 has the delay of the other gates} 600 -210 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 500 -60 0 0 {name=xg1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 -80 0 0 {name=l28 lab=rwlr}
C {devices/lab_pin.sym} 440 -40 0 0 {name=l29 lab=en1}
C {devices/lab_pin.sym} 560 -60 0 1 {name=l30 lab=g1}
T {xg1 2 cells, drive 1} 600 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 500 80 0 0 {name=xg2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 60 0 0 {name=l31 lab=rwlr}
C {devices/lab_pin.sym} 440 100 0 0 {name=l32 lab=en2}
C {devices/lab_pin.sym} 560 80 0 1 {name=l33 lab=g2}
T {xg2 3 cells, drive 1} 600 70 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 500 220 0 0 {name=xg3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 200 0 0 {name=l34 lab=rwlr}
C {devices/lab_pin.sym} 440 240 0 0 {name=l35 lab=en3}
C {devices/lab_pin.sym} 560 220 0 1 {name=l36 lab=g3}
T {xg3 3 cells, drive 1} 600 210 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 500 360 0 0 {name=xg4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 340 0 0 {name=l37 lab=rwlr}
C {devices/lab_pin.sym} 440 380 0 0 {name=l38 lab=en4}
C {devices/lab_pin.sym} 560 360 0 1 {name=l39 lab=g4}
T {xg4 4 cells, drive 1} 600 350 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 500 500 0 0 {name=xg5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 480 0 0 {name=l40 lab=rwlr}
C {devices/lab_pin.sym} 440 520 0 0 {name=l41 lab=en5}
C {devices/lab_pin.sym} 560 500 0 1 {name=l42 lab=g5}
T {xg5 5 cells, drive 1} 600 490 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_2.sym} 500 640 0 0 {name=xg6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 620 0 0 {name=l43 lab=rwlr}
C {devices/lab_pin.sym} 440 660 0 0 {name=l44 lab=en6}
C {devices/lab_pin.sym} 560 640 0 1 {name=l45 lab=g6}
T {xg6 6 cells, drive 2} 600 630 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_2.sym} 500 780 0 0 {name=xg7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 760 0 0 {name=l46 lab=rwlr}
C {devices/lab_pin.sym} 440 800 0 0 {name=l47 lab=en7}
C {devices/lab_pin.sym} 560 780 0 1 {name=l48 lab=g7}
T {xg7 7 cells, drive 2} 600 770 0 0 0.2 0.2 {}
T {group refresh gates} 880 -260 0 0 0.3 0.3 {}
T {refresh only the groups that the code enables; each lcl rises after its own wwl falls} 880 -230 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1000 -200 0 0 {name=xw0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 -220 0 0 {name=l100 lab=rfe}
C {devices/lab_pin.sym} 940 -180 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l102 lab=w0}
C {sky130_stdcells/inv_1.sym} 1200 -200 0 0 {name=xl0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l103 lab=w0}
C {devices/lab_pin.sym} 1240 -200 0 1 {name=l104 lab=l0}
C {sky130_stdcells/and2_1.sym} 1000 -60 0 0 {name=xw1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 -80 0 0 {name=l105 lab=rfe}
C {devices/lab_pin.sym} 940 -40 0 0 {name=l106 lab=en1}
C {devices/lab_pin.sym} 1060 -60 0 1 {name=l107 lab=w1}
C {sky130_stdcells/inv_1.sym} 1200 -60 0 0 {name=xl1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 -60 0 0 {name=l108 lab=w1}
C {devices/lab_pin.sym} 1240 -60 0 1 {name=l109 lab=l1}
C {sky130_stdcells/and2_1.sym} 1000 80 0 0 {name=xw2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 60 0 0 {name=l110 lab=rfe}
C {devices/lab_pin.sym} 940 100 0 0 {name=l111 lab=en2}
C {devices/lab_pin.sym} 1060 80 0 1 {name=l112 lab=w2}
C {sky130_stdcells/inv_1.sym} 1200 80 0 0 {name=xl2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 80 0 0 {name=l113 lab=w2}
C {devices/lab_pin.sym} 1240 80 0 1 {name=l114 lab=l2}
C {sky130_stdcells/and2_1.sym} 1000 220 0 0 {name=xw3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 200 0 0 {name=l115 lab=rfe}
C {devices/lab_pin.sym} 940 240 0 0 {name=l116 lab=en3}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l117 lab=w3}
C {sky130_stdcells/inv_1.sym} 1200 220 0 0 {name=xl3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 220 0 0 {name=l118 lab=w3}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l119 lab=l3}
C {sky130_stdcells/and2_1.sym} 1000 360 0 0 {name=xw4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 340 0 0 {name=l120 lab=rfe}
C {devices/lab_pin.sym} 940 380 0 0 {name=l121 lab=en4}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l122 lab=w4}
C {sky130_stdcells/inv_1.sym} 1200 360 0 0 {name=xl4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l123 lab=w4}
C {devices/lab_pin.sym} 1240 360 0 1 {name=l124 lab=l4}
C {sky130_stdcells/and2_1.sym} 1000 500 0 0 {name=xw5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 480 0 0 {name=l125 lab=rfe}
C {devices/lab_pin.sym} 940 520 0 0 {name=l126 lab=en5}
C {devices/lab_pin.sym} 1060 500 0 1 {name=l127 lab=w5}
C {sky130_stdcells/inv_1.sym} 1200 500 0 0 {name=xl5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 500 0 0 {name=l128 lab=w5}
C {devices/lab_pin.sym} 1240 500 0 1 {name=l129 lab=l5}
C {sky130_stdcells/and2_1.sym} 1000 640 0 0 {name=xw6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 620 0 0 {name=l130 lab=rfe}
C {devices/lab_pin.sym} 940 660 0 0 {name=l131 lab=en6}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l132 lab=w6}
C {sky130_stdcells/inv_1.sym} 1200 640 0 0 {name=xl6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 640 0 0 {name=l133 lab=w6}
C {devices/lab_pin.sym} 1240 640 0 1 {name=l134 lab=l6}
C {sky130_stdcells/and2_1.sym} 1000 780 0 0 {name=xw7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 760 0 0 {name=l135 lab=rfe}
C {devices/lab_pin.sym} 940 800 0 0 {name=l136 lab=en7}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l137 lab=w7}
C {sky130_stdcells/inv_1.sym} 1200 780 0 0 {name=xl7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 780 0 0 {name=l138 lab=w7}
C {devices/lab_pin.sym} 1240 780 0 1 {name=l139 lab=l7}
