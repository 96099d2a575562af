v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -800 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -800 40 0 0 {name=p2 lab=ce}
C {devices/ipin.sym} -800 80 0 0 {name=p3 lab=we}
C {devices/ipin.sym} -800 120 0 0 {name=p4 lab=ret}
C {devices/ipin.sym} -800 160 0 0 {name=p5 lab=addr0}
C {devices/ipin.sym} -800 200 0 0 {name=p6 lab=addr1}
C {devices/ipin.sym} -800 240 0 0 {name=p7 lab=addr2}
C {devices/ipin.sym} -800 280 0 0 {name=p8 lab=addr3}
C {devices/ipin.sym} -800 320 0 0 {name=p9 lab=sae}
C {devices/opin.sym} -800 360 0 0 {name=p10 lab=ra0}
C {devices/opin.sym} -800 400 0 0 {name=p11 lab=ra1}
C {devices/opin.sym} -800 440 0 0 {name=p12 lab=ra2}
C {devices/opin.sym} -800 480 0 0 {name=p13 lab=ra3}
C {devices/opin.sym} -800 520 0 0 {name=p14 lab=rder}
C {devices/opin.sym} -800 560 0 0 {name=p15 lab=wre}
C {devices/opin.sym} -800 600 0 0 {name=p16 lab=pre_b}
C {devices/opin.sym} -800 640 0 0 {name=p17 lab=park}
C {devices/opin.sym} -800 760 0 0 {name=p20 lab=rfe}
C {devices/ipin.sym} -800 800 0 0 {name=p21 lab=rde}
C {devices/opin.sym} -800 840 0 0 {name=p22 lab=dclk}
C {devices/iopin.sym} -800 680 0 0 {name=p18 lab=vdd}
C {devices/iopin.sym} -800 720 0 0 {name=p19 lab=vss}
T {Input flops, minimum size, each drives at most three gates} 0 -100 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 -10 0 1 {name=l20 lab=clk}
C {devices/lab_pin.sym} -90 10 0 1 {name=l21 lab=addr0}
C {devices/lab_pin.sym} 90 -10 0 1 {name=l22 lab=ra0}
C {sky130_stdcells/dfxtp_1.sym} 0 80 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 70 0 1 {name=l23 lab=clk}
C {devices/lab_pin.sym} -90 90 0 1 {name=l24 lab=addr1}
C {devices/lab_pin.sym} 90 70 0 1 {name=l25 lab=ra1}
C {sky130_stdcells/dfxtp_1.sym} 0 160 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 150 0 1 {name=l26 lab=clk}
C {devices/lab_pin.sym} -90 170 0 1 {name=l27 lab=addr2}
C {devices/lab_pin.sym} 90 150 0 1 {name=l28 lab=ra2}
C {sky130_stdcells/dfxtp_1.sym} 0 240 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 230 0 1 {name=l29 lab=clk}
C {devices/lab_pin.sym} -90 250 0 1 {name=l30 lab=addr3}
C {devices/lab_pin.sym} 90 230 0 1 {name=l31 lab=ra3}
C {sky130_stdcells/dfxtp_1.sym} 0 320 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 310 0 1 {name=l32 lab=clk}
C {devices/lab_pin.sym} -90 330 0 1 {name=l33 lab=ce}
C {devices/lab_pin.sym} 90 310 0 1 {name=l34 lab=ce_r}
C {sky130_stdcells/dfxbp_1.sym} 0 400 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 390 0 1 {name=l35 lab=clk}
C {devices/lab_pin.sym} -90 410 0 1 {name=l36 lab=we}
C {devices/lab_pin.sym} 90 390 0 1 {name=l37 lab=we_r}
C {devices/lab_pin.sym} 90 410 0 1 {name=l38 lab=we_rb}
C {sky130_stdcells/dfxbp_1.sym} 0 480 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 470 0 1 {name=l39 lab=clk}
C {devices/lab_pin.sym} -90 490 0 1 {name=l40 lab=ret}
C {devices/lab_pin.sym} 90 470 0 1 {name=l41 lab=ret_r}
C {devices/lab_pin.sym} 90 490 0 1 {name=l42 lab=ret_rb}
C {sky130_stdcells/dfxbp_1.sym} 0 560 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 550 0 1 {name=l43 lab=clk}
C {devices/lab_pin.sym} -90 570 0 1 {name=l44 lab=ret_r}
C {devices/lab_pin.sym} 90 550 0 1 {name=l45 lab=ret_d}
C {devices/lab_pin.sym} 90 570 0 1 {name=l46 lab=ret_db}
T {ret_d blocks the first access after retention, while the bitlines recharge from 0 V} 0 620 0 0 0.2 0.2 {}
T {Clock phase through a flop, so its edges carry the same clock to Q delay as the address} 0 700 0 0 0.2 0.2 {}
T {Minimum flops and gates, each drives one or two gates} 0 720 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxbp_1.sym} 0 760 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 750 0 1 {name=l47 lab=clk}
C {devices/lab_pin.sym} -90 770 0 1 {name=l48 lab=toggle_b}
C {devices/lab_pin.sym} 90 750 0 1 {name=l49 lab=toggle}
C {devices/lab_pin.sym} 90 770 0 1 {name=l50 lab=toggle_b}
C {sky130_stdcells/inv_1.sym} -200 840 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -240 840 0 1 {name=l51 lab=clk}
C {devices/lab_pin.sym} -160 840 0 1 {name=l52 lab=clk_b}
C {sky130_stdcells/dfxtp_1.sym} 0 840 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 830 0 1 {name=l53 lab=clk_b}
C {devices/lab_pin.sym} -90 850 0 1 {name=l54 lab=toggle}
C {devices/lab_pin.sym} 90 830 0 1 {name=l55 lab=half}
C {sky130_stdcells/xnor2_1.sym} 300 800 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 780 0 1 {name=l56 lab=toggle}
C {devices/lab_pin.sym} 240 820 0 1 {name=l57 lab=half}
C {devices/lab_pin.sym} 360 800 0 1 {name=l58 lab=phase_b}
T {Decoder copy, the same cells and fan-out as the address path, one gate slower} 500 700 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 500 800 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 460 800 0 1 {name=l59 lab=phase_b}
C {devices/lab_pin.sym} 540 800 0 1 {name=l60 lab=phase}
C {sky130_stdcells/nand2_1.sym} 700 800 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 640 780 0 1 {name=l61 lab=phase}
C {devices/lab_pin.sym} 640 820 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 760 800 0 1 {name=l63 lab=copy_b}
C {sky130_stdcells/nor2_1.sym} 700 900 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 640 880 0 1 {name=l64 lab=copy_b}
C {devices/lab_pin.sym} 640 920 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 760 900 0 1 {name=l66 lab=copy_load0}
C {sky130_stdcells/nor2_1.sym} 700 980 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 640 960 0 1 {name=l67 lab=copy_b}
C {devices/lab_pin.sym} 640 1000 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 760 980 0 1 {name=l69 lab=copy_load1}
C {sky130_stdcells/nor2_1.sym} 700 1060 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 640 1040 0 1 {name=l70 lab=copy_b}
C {devices/lab_pin.sym} 640 1080 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 760 1060 0 1 {name=l72 lab=copy_load2}
T {Three NOR2 give the copy the fan-out of a predecode line} 620 1140 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 900 800 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 780 0 1 {name=l73 lab=copy_b}
C {devices/lab_pin.sym} 840 820 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 960 800 0 1 {name=l75 lab=clk_d}
T {Access enables, minimum gates, settled long before the delayed clock} 1200 -100 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} 1200 0 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 -40 0 1 {name=l76 lab=ce_r}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l77 lab=ret_rb}
C {devices/lab_pin.sym} 1140 40 0 1 {name=l78 lab=ret_db}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l79 lab=enable}
C {sky130_stdcells/and2_1.sym} 1200 150 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 130 0 1 {name=l80 lab=enable}
C {devices/lab_pin.sym} 1140 170 0 1 {name=l81 lab=we_rb}
C {devices/lab_pin.sym} 1260 150 0 1 {name=l82 lab=read_enable}
C {sky130_stdcells/and2_1.sym} 1200 250 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 230 0 1 {name=l83 lab=enable}
C {devices/lab_pin.sym} 1140 270 0 1 {name=l84 lab=we_r}
C {devices/lab_pin.sym} 1260 250 0 1 {name=l85 lab=write_enable}
T {SAE latch, set by SAE and cleared while the delayed clock is low} 1200 400 0 0 0.2 0.2 {}
T {Minimum NOR2 pair, its output drives two gates} 1200 420 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 500 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 500 0 1 {name=l86 lab=clk_d}
C {devices/lab_pin.sym} 1240 500 0 1 {name=l87 lab=clk_d_b}
C {sky130_stdcells/nor2_1.sym} 1400 500 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1340 480 0 1 {name=l88 lab=clk_d_b}
C {devices/lab_pin.sym} 1340 520 0 1 {name=l89 lab=done_b}
C {devices/lab_pin.sym} 1460 500 0 1 {name=l90 lab=done}
C {sky130_stdcells/nor2_1.sym} 1400 620 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1340 600 0 1 {name=l91 lab=sae}
C {devices/lab_pin.sym} 1340 640 0 1 {name=l92 lab=done}
C {devices/lab_pin.sym} 1460 620 0 1 {name=l93 lab=done_b}
T {Access pulses, four times strength for the replica word line and 16 driver rows} 1700 -100 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_4.sym} 1700 0 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1640 -40 0 1 {name=l94 lab=clk_d}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l95 lab=read_enable}
C {devices/lab_pin.sym} 1640 40 0 1 {name=l96 lab=done_b}
C {devices/lab_pin.sym} 1760 0 0 1 {name=l97 lab=rder}
C {sky130_stdcells/and2_4.sym} 1700 150 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1640 130 0 1 {name=l98 lab=clk_d}
C {devices/lab_pin.sym} 1640 170 0 1 {name=l99 lab=write_enable}
C {devices/lab_pin.sym} 1760 150 0 1 {name=l100 lab=wre}
T {Precharge off from the early phase, ahead of the replica word line, and on again at SAE} 1700 300 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} 1700 400 0 0 {name=x27 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1640 360 0 1 {name=l101 lab=phase}
C {devices/lab_pin.sym} 1640 400 0 1 {name=l102 lab=read_enable}
C {devices/lab_pin.sym} 1640 440 0 1 {name=l103 lab=done_b}
C {devices/lab_pin.sym} 1760 400 0 1 {name=l104 lab=read_active}
C {sky130_stdcells/or3_4.sym} 2000 400 0 0 {name=x28 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 360 0 1 {name=l105 lab=read_active}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l106 lab=ret_r}
C {devices/lab_pin.sym} 1940 440 0 1 {name=l121 lab=rde}
C {devices/lab_pin.sym} 2060 400 0 1 {name=l107 lab=pre_b}
T {and3_1 minimum, it drives one gate, and or3_4 drives 17 precharge gates and the wire} 1700 480 0 0 0.2 0.2 {}
T {The precharge waits for rde to fall, so no precharge pfet feeds a cell that still conducts} 1700 500 0 0 0.2 0.2 {}
T {Park only in retention and never under a word line} 1700 600 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 1700 700 0 0 {name=x29 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1640 660 0 1 {name=l108 lab=ret_rb}
C {devices/lab_pin.sym} 1640 700 0 1 {name=l109 lab=rder}
C {devices/lab_pin.sym} 1640 740 0 1 {name=l110 lab=wre}
C {devices/lab_pin.sym} 1760 700 0 1 {name=l111 lab=park_unbuffered}
C {sky130_stdcells/buf_4.sym} 2000 700 0 0 {name=x30 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1960 700 0 1 {name=l112 lab=park_unbuffered}
C {devices/lab_pin.sym} 2040 700 0 1 {name=l113 lab=park}
T {nor3_1 minimum, park is not timing critical, and buf_4 drives 17 park nfets and 16 write driver inputs} 1700 780 0 0 0.2 0.2 {}
T {Replica refresh in every write and in the blocked cycle after ret falls (ret_r low, ret_d high)} 2300 -120 0 0 0.2 0.2 {}
T {The vdda ramp on exit leaves stored 1s at the freshly written level while the replica sat at its DC level,} 2300 -100 0 0 0.2 0.2 {}
T {so the replica is refreshed before the first read. No data word line is written in that cycle.} 2300 -80 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 2300 0 0 0 {name=x31 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2220 -40 0 1 {name=l114 lab=ret_rb}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l115 lab=ret_d}
C {devices/lab_pin.sym} 2220 40 0 1 {name=l116 lab=write_enable}
C {devices/lab_pin.sym} 2380 0 0 1 {name=l117 lab=refresh_enable}
C {sky130_stdcells/and2_4.sym} 2300 150 0 0 {name=x32 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2240 130 0 1 {name=l118 lab=clk_d}
C {devices/lab_pin.sym} 2240 170 0 1 {name=l119 lab=refresh_enable}
C {devices/lab_pin.sym} 2360 150 0 1 {name=l120 lab=rfe}
T {and2_4 as for wre, so the refresh pulse has the write pulse's timing} 2300 230 0 0 0.2 0.2 {}
T {Write data clock, gated so that the din flops and the write bitlines stay still in reads and idle cycles} 2300 400 0 0 0.2 0.2 {}
T {The gate latches ce and we while clk is low, so they need the input flops' setup time at the pins} 2300 420 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 2300 500 0 0 {name=x33 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2240 480 0 1 {name=l122 lab=ce}
C {devices/lab_pin.sym} 2240 520 0 1 {name=l123 lab=we}
C {devices/lab_pin.sym} 2360 500 0 1 {name=l124 lab=write_request}
C {sky130_stdcells/dlclkp_2.sym} 2600 500 0 0 {name=x34 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2510 490 0 1 {name=l125 lab=clk}
C {devices/lab_pin.sym} 2510 510 0 1 {name=l126 lab=write_request}
C {devices/lab_pin.sym} 2690 490 0 1 {name=l127 lab=dclk}
T {dlclkp_2 drives 16 flop clocks and about 40 fF of wire} 2300 580 0 0 0.2 0.2 {}
