v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=sel}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=rde}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=wre}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=rwl}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=wwl}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=lcl}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 1 {name=l11 lab=sel}
C {devices/lab_pin.sym} 20 30 0 1 {name=l12 lab=rwl_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l13 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 140 0 0 1 {name=l15 lab=rde}
C {devices/lab_pin.sym} 180 30 0 1 {name=l16 lab=rwl_b}
C {devices/lab_pin.sym} 180 0 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l18 lab=rwl_b}
C {devices/lab_pin.sym} -20 200 0 1 {name=l19 lab=sel}
C {devices/lab_pin.sym} 20 230 0 1 {name=l20 lab=read_stack}
C {devices/lab_pin.sym} 20 200 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M4 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l22 lab=read_stack}
C {devices/lab_pin.sym} -20 320 0 1 {name=l23 lab=rde}
C {devices/lab_pin.sym} 20 350 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l25 lab=vss}
T {M1 to M4 NAND2, series nfets wider than the pfets, into one 9 um inverter gate} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M5 W=6.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 1 {name=l27 lab=rwl_b}
C {devices/lab_pin.sym} 420 30 0 1 {name=l28 lab=rwl}
C {devices/lab_pin.sym} 420 0 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M6 W=3.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l30 lab=rwl}
C {devices/lab_pin.sym} 380 200 0 1 {name=l31 lab=rwl_b}
C {devices/lab_pin.sym} 420 230 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l33 lab=vss}
T {M5 M6 drive 16 read access gates and 35 fF of extracted row wire; at 2 um the word line lagged} 400 -80 0 0 0.2 0.2 {}
T {the replica so far that the first code steps reached 1.39, and wider than 6 um loads the NAND} 400 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 1 {name=l35 lab=sel}
C {devices/lab_pin.sym} 20 630 0 1 {name=l36 lab=wwl_b}
C {devices/lab_pin.sym} 20 600 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 600 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 570 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 140 600 0 1 {name=l39 lab=wre}
C {devices/lab_pin.sym} 180 630 0 1 {name=l40 lab=wwl_b}
C {devices/lab_pin.sym} 180 600 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M9 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l42 lab=wwl_b}
C {devices/lab_pin.sym} -20 800 0 1 {name=l43 lab=sel}
C {devices/lab_pin.sym} 20 830 0 1 {name=l44 lab=write_stack}
C {devices/lab_pin.sym} 20 800 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=M10 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 890 0 1 {name=l46 lab=write_stack}
C {devices/lab_pin.sym} -20 920 0 1 {name=l47 lab=wre}
C {devices/lab_pin.sym} 20 950 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 20 920 0 1 {name=l49 lab=vss}
T {M7 to M10 the same NAND2 for the write side} 0 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M11 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 1 {name=l51 lab=wwl_b}
C {devices/lab_pin.sym} 420 630 0 1 {name=l52 lab=wwl}
C {devices/lab_pin.sym} 420 600 0 1 {name=l53 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M12 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l54 lab=wwl}
C {devices/lab_pin.sym} 380 800 0 1 {name=l55 lab=wwl_b}
C {devices/lab_pin.sym} 420 830 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 420 800 0 1 {name=l57 lab=vss}
T {M11 M12 drive 16 write access gates, the row wire and the LCL inverter} 400 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l58 lab=vdda}
C {devices/lab_pin.sym} 780 600 0 1 {name=l59 lab=wwl}
C {devices/lab_pin.sym} 820 630 0 1 {name=l60 lab=lcl}
C {devices/lab_pin.sym} 820 600 0 1 {name=l61 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M14 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l62 lab=lcl}
C {devices/lab_pin.sym} 780 800 0 1 {name=l63 lab=wwl}
C {devices/lab_pin.sym} 820 830 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 820 800 0 1 {name=l65 lab=vss}
T {M13 weak and M14 strong put the trip low, so LCL opens the loop as WWL rises} 800 520 0 0 0.2 0.2 {}
T {and closes it only once WWL has fallen below about 0.6 V} 800 540 0 0 0.2 0.2 {}
