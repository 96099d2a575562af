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
T {Each group opens its loop (lcl low) before its wwl rises and closes it only after wwl has fallen,} 880 -230 0 0 0.2 0.2 {}
T {because a wwl and an lcl both high join the replica cell's qb (vdd) to wbl (vss) through x.} 880 -210 0 0 0.2 0.2 {}
T {rfe_early rises with rfe and falls a gate delay late, rfe_late rises a gate delay late and falls with rfe.} 880 -190 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1000 -400 0 0 {name=xd VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l100 lab=rfe}
C {devices/lab_pin.sym} 1040 -400 0 1 {name=l101 lab=rfe_delayed}
C {sky130_stdcells/or2_1.sym} 1300 -440 0 0 {name=xo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1240 -460 0 0 {name=l102 lab=rfe}
C {devices/lab_pin.sym} 1240 -420 0 0 {name=l103 lab=rfe_delayed}
C {devices/lab_pin.sym} 1360 -440 0 1 {name=l104 lab=rfe_early}
C {sky130_stdcells/and2_1.sym} 1300 -340 0 0 {name=xa VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1240 -360 0 0 {name=l105 lab=rfe}
C {devices/lab_pin.sym} 1240 -320 0 0 {name=l106 lab=rfe_delayed}
C {devices/lab_pin.sym} 1360 -340 0 1 {name=l107 lab=rfe_late}
C {sky130_stdcells/and2_1.sym} 1000 -140 0 0 {name=xw0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 -160 0 0 {name=l108 lab=rfe_late}
C {devices/lab_pin.sym} 940 -120 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1060 -140 0 1 {name=l110 lab=w0}
C {sky130_stdcells/nand2_1.sym} 1200 -140 0 0 {name=xl0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 -160 0 0 {name=l111 lab=rfe_early}
C {devices/lab_pin.sym} 1140 -120 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1260 -140 0 1 {name=l113 lab=l0}
C {sky130_stdcells/and2_1.sym} 1000 0 0 0 {name=xw1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 -20 0 0 {name=l114 lab=rfe_late}
C {devices/lab_pin.sym} 940 20 0 0 {name=l115 lab=en1}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l116 lab=w1}
C {sky130_stdcells/nand2_1.sym} 1200 0 0 0 {name=xl1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 -20 0 0 {name=l117 lab=rfe_early}
C {devices/lab_pin.sym} 1140 20 0 0 {name=l118 lab=en1}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l119 lab=l1}
C {sky130_stdcells/and2_1.sym} 1000 140 0 0 {name=xw2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 120 0 0 {name=l120 lab=rfe_late}
C {devices/lab_pin.sym} 940 160 0 0 {name=l121 lab=en2}
C {devices/lab_pin.sym} 1060 140 0 1 {name=l122 lab=w2}
C {sky130_stdcells/nand2_1.sym} 1200 140 0 0 {name=xl2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 120 0 0 {name=l123 lab=rfe_early}
C {devices/lab_pin.sym} 1140 160 0 0 {name=l124 lab=en2}
C {devices/lab_pin.sym} 1260 140 0 1 {name=l125 lab=l2}
C {sky130_stdcells/and2_1.sym} 1000 280 0 0 {name=xw3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 260 0 0 {name=l126 lab=rfe_late}
C {devices/lab_pin.sym} 940 300 0 0 {name=l127 lab=en3}
C {devices/lab_pin.sym} 1060 280 0 1 {name=l128 lab=w3}
C {sky130_stdcells/nand2_1.sym} 1200 280 0 0 {name=xl3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 260 0 0 {name=l129 lab=rfe_early}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l130 lab=en3}
C {devices/lab_pin.sym} 1260 280 0 1 {name=l131 lab=l3}
C {sky130_stdcells/and2_1.sym} 1000 420 0 0 {name=xw4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 400 0 0 {name=l132 lab=rfe_late}
C {devices/lab_pin.sym} 940 440 0 0 {name=l133 lab=en4}
C {devices/lab_pin.sym} 1060 420 0 1 {name=l134 lab=w4}
C {sky130_stdcells/nand2_1.sym} 1200 420 0 0 {name=xl4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l135 lab=rfe_early}
C {devices/lab_pin.sym} 1140 440 0 0 {name=l136 lab=en4}
C {devices/lab_pin.sym} 1260 420 0 1 {name=l137 lab=l4}
C {sky130_stdcells/and2_1.sym} 1000 560 0 0 {name=xw5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 540 0 0 {name=l138 lab=rfe_late}
C {devices/lab_pin.sym} 940 580 0 0 {name=l139 lab=en5}
C {devices/lab_pin.sym} 1060 560 0 1 {name=l140 lab=w5}
C {sky130_stdcells/nand2_1.sym} 1200 560 0 0 {name=xl5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 540 0 0 {name=l141 lab=rfe_early}
C {devices/lab_pin.sym} 1140 580 0 0 {name=l142 lab=en5}
C {devices/lab_pin.sym} 1260 560 0 1 {name=l143 lab=l5}
C {sky130_stdcells/and2_1.sym} 1000 700 0 0 {name=xw6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 680 0 0 {name=l144 lab=rfe_late}
C {devices/lab_pin.sym} 940 720 0 0 {name=l145 lab=en6}
C {devices/lab_pin.sym} 1060 700 0 1 {name=l146 lab=w6}
C {sky130_stdcells/nand2_1.sym} 1200 700 0 0 {name=xl6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 680 0 0 {name=l147 lab=rfe_early}
C {devices/lab_pin.sym} 1140 720 0 0 {name=l148 lab=en6}
C {devices/lab_pin.sym} 1260 700 0 1 {name=l149 lab=l6}
C {sky130_stdcells/and2_1.sym} 1000 840 0 0 {name=xw7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 820 0 0 {name=l150 lab=rfe_late}
C {devices/lab_pin.sym} 940 860 0 0 {name=l151 lab=en7}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l152 lab=w7}
C {sky130_stdcells/nand2_1.sym} 1200 840 0 0 {name=xl7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 820 0 0 {name=l153 lab=rfe_early}
C {devices/lab_pin.sym} 1140 860 0 0 {name=l154 lab=en7}
C {devices/lab_pin.sym} 1260 840 0 1 {name=l155 lab=l7}
