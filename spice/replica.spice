* Replica column

.subckt replica rder wre trim0 trim1 trim2 pre_b park sae rde vdd vss

* replica read stop
* SAE closes the group word lines at once, so the replica bitline stops about a buffer delay past the trip,
* where it ran on to 0.6 V at tt before the control's done latch ended the read (1.9 pC a read, a third of
* the supply current). The word line lead takes the same gate, so the data word lines keep their lag on the group lines.
xstop sae rder vss vss vdd vdd rder_open sky130_fd_sc_hd__nor2b_2

* group word lines
xtrim trim0 trim1 trim2 rder_open g0 g1 g2 g3 g4 g5 g6 g7 vdd vss trim_decoder
* each group line runs the height of the column, about 50 um of metal (estimate)
cg0 g0 vss 8f
cg1 g1 vss 8f
cg2 g2 vss 8f
cg3 g3 vss 8f
cg4 g4 vss 8f
cg5 g5 vss 8f
cg6 g6 vss 8f
cg7 g7 vss 8f

* replica cells, 12 3 4 5 7 8 11 14 per group
xcell0 rbl g0 refresh_wwl refresh_lcl vdd vss replica_cell
xcell1 rbl g0 refresh_wwl refresh_lcl vdd vss replica_cell
xcell2 rbl g0 refresh_wwl refresh_lcl vdd vss replica_cell
xcell3 rbl g0 refresh_wwl refresh_lcl vdd vss replica_cell
xcell4 rbl g0 refresh_wwl refresh_lcl vdd vss replica_cell
xcell5 rbl g0 refresh_wwl refresh_lcl vdd vss replica_cell
xcell6 rbl g0 refresh_wwl refresh_lcl vdd vss replica_cell
xcell7 rbl g0 refresh_wwl refresh_lcl vdd vss replica_cell
xcell8 rbl g0 refresh_wwl refresh_lcl vdd vss replica_cell
xcell9 rbl g0 refresh_wwl refresh_lcl vdd vss replica_cell
xcell10 rbl g0 refresh_wwl refresh_lcl vdd vss replica_cell
xcell11 rbl g0 refresh_wwl refresh_lcl vdd vss replica_cell
xcell12 rbl g1 refresh_wwl refresh_lcl vdd vss replica_cell
xcell13 rbl g1 refresh_wwl refresh_lcl vdd vss replica_cell
xcell14 rbl g1 refresh_wwl refresh_lcl vdd vss replica_cell
xcell15 rbl g2 refresh_wwl refresh_lcl vdd vss replica_cell
xcell16 rbl g2 refresh_wwl refresh_lcl vdd vss replica_cell
xcell17 rbl g2 refresh_wwl refresh_lcl vdd vss replica_cell
xcell18 rbl g2 refresh_wwl refresh_lcl vdd vss replica_cell
xcell19 rbl g3 refresh_wwl refresh_lcl vdd vss replica_cell
xcell20 rbl g3 refresh_wwl refresh_lcl vdd vss replica_cell
xcell21 rbl g3 refresh_wwl refresh_lcl vdd vss replica_cell
xcell22 rbl g3 refresh_wwl refresh_lcl vdd vss replica_cell
xcell23 rbl g3 refresh_wwl refresh_lcl vdd vss replica_cell
xcell24 rbl g4 refresh_wwl refresh_lcl vdd vss replica_cell
xcell25 rbl g4 refresh_wwl refresh_lcl vdd vss replica_cell
xcell26 rbl g4 refresh_wwl refresh_lcl vdd vss replica_cell
xcell27 rbl g4 refresh_wwl refresh_lcl vdd vss replica_cell
xcell28 rbl g4 refresh_wwl refresh_lcl vdd vss replica_cell
xcell29 rbl g4 refresh_wwl refresh_lcl vdd vss replica_cell
xcell30 rbl g4 refresh_wwl refresh_lcl vdd vss replica_cell
xcell31 rbl g5 refresh_wwl refresh_lcl vdd vss replica_cell
xcell32 rbl g5 refresh_wwl refresh_lcl vdd vss replica_cell
xcell33 rbl g5 refresh_wwl refresh_lcl vdd vss replica_cell
xcell34 rbl g5 refresh_wwl refresh_lcl vdd vss replica_cell
xcell35 rbl g5 refresh_wwl refresh_lcl vdd vss replica_cell
xcell36 rbl g5 refresh_wwl refresh_lcl vdd vss replica_cell
xcell37 rbl g5 refresh_wwl refresh_lcl vdd vss replica_cell
xcell38 rbl g5 refresh_wwl refresh_lcl vdd vss replica_cell
xcell39 rbl g6 refresh_wwl refresh_lcl vdd vss replica_cell
xcell40 rbl g6 refresh_wwl refresh_lcl vdd vss replica_cell
xcell41 rbl g6 refresh_wwl refresh_lcl vdd vss replica_cell
xcell42 rbl g6 refresh_wwl refresh_lcl vdd vss replica_cell
xcell43 rbl g6 refresh_wwl refresh_lcl vdd vss replica_cell
xcell44 rbl g6 refresh_wwl refresh_lcl vdd vss replica_cell
xcell45 rbl g6 refresh_wwl refresh_lcl vdd vss replica_cell
xcell46 rbl g6 refresh_wwl refresh_lcl vdd vss replica_cell
xcell47 rbl g6 refresh_wwl refresh_lcl vdd vss replica_cell
xcell48 rbl g6 refresh_wwl refresh_lcl vdd vss replica_cell
xcell49 rbl g6 refresh_wwl refresh_lcl vdd vss replica_cell
xcell50 rbl g7 refresh_wwl refresh_lcl vdd vss replica_cell
xcell51 rbl g7 refresh_wwl refresh_lcl vdd vss replica_cell
xcell52 rbl g7 refresh_wwl refresh_lcl vdd vss replica_cell
xcell53 rbl g7 refresh_wwl refresh_lcl vdd vss replica_cell
xcell54 rbl g7 refresh_wwl refresh_lcl vdd vss replica_cell
xcell55 rbl g7 refresh_wwl refresh_lcl vdd vss replica_cell
xcell56 rbl g7 refresh_wwl refresh_lcl vdd vss replica_cell
xcell57 rbl g7 refresh_wwl refresh_lcl vdd vss replica_cell
xcell58 rbl g7 refresh_wwl refresh_lcl vdd vss replica_cell
xcell59 rbl g7 refresh_wwl refresh_lcl vdd vss replica_cell
xcell60 rbl g7 refresh_wwl refresh_lcl vdd vss replica_cell
xcell61 rbl g7 refresh_wwl refresh_lcl vdd vss replica_cell
xcell62 rbl g7 refresh_wwl refresh_lcl vdd vss replica_cell
xcell63 rbl g7 refresh_wwl refresh_lcl vdd vss replica_cell

* bitline load
* The MIM load puts codes 3 and 4 at 1.2 and 1.6 times a typical cell's bitline development at tt,
* and at 1.6 and 2.0 times at ss.
* The bitline wire is about 50 um of metal (estimate).
xload1 rbl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xload2 rbl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
crbl rbl vss 8f

* precharge and park
* Eight precharge cells restore the 1.6 pF bitline from a code 7 read in 4.3 ns at ss.
xpre0 pre_b park rbl vdd vss precharge
xpre1 pre_b park rbl vdd vss precharge
xpre2 pre_b park rbl vdd vss precharge
xpre3 pre_b park rbl vdd vss precharge
xpre4 pre_b park rbl vdd vss precharge
xpre5 pre_b park rbl vdd vss precharge
xpre6 pre_b park rbl vdd vss precharge
xpre7 pre_b park rbl vdd vss precharge

* trip inverter, the devices of the sense stage
xtrip_p trip rbl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xtrip_n trip rbl vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* SAE buffer
xsae trip vss vss vdd vdd sae sky130_fd_sc_hd__buf_4

* word line lead
* The trip inverter lags the falling bitline by about 100 ps at tt. The data word lines must trail the
* group lines by that lag plus the SAE buffer delay, or the code steps fall below 1.2. The word line lead copies
* the NAND stage of a group gate, the trip inverter and a buffer (clkbuf_4, which centres the steps at ff and sf).
xlead_gate rder_open vdd vss vss vdd vdd lead_b sky130_fd_sc_hd__nand2_1
xlead_p lead lead_b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xlead_n lead lead_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xlead_buffer lead vss vss vdd vdd rde sky130_fd_sc_hd__clkbuf_4

* refresh drivers
* LCL is driven from the refresh WWL itself, so it rises only after WWL has fallen.
xrefresh_wwl wre vss vss vdd vdd refresh_wwl sky130_fd_sc_hd__buf_4
xrefresh_lcl refresh_wwl vss vss vdd vdd refresh_lcl sky130_fd_sc_hd__inv_2
* both lines reach 64 cells in 16 rows, about 200 um of metal each (estimate)
crefresh_wwl refresh_wwl vss 30f
crefresh_lcl refresh_lcl vss 30f

.ends replica
