* Replica column

* Dummy cell at each end of a replica column
* Every terminal sits on vss but the read device's drain on rbl, and the pfets' well on vdd.
.subckt dummy_cell rbl vdd vss
xm1 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm2 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm3 vss vss vss vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm4 vss vss vss vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm6 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm7 rbl vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends dummy_cell

.subckt replica rder wre trim0 trim1 trim2 pre_b park sae rde vdd vss

* replica read stop
* The trip node closes the group word lines, so the replica bitline stops one gate past its trip and
* draws no more charge than the trip needs. SAE's buffer stays out of this path.
xstop trip rder vss vss vdd vdd rder_open sky130_fd_sc_hd__nor2b_2

* group word lines and refresh lines
xtrim trim0 trim1 trim2 rder_open g0 g1 g2 g3 g4 g5 g6 g7 vdd vss wre
+ w0 w1 w2 w3 w4 w5 w6 w7 l0 l1 l2 l3 l4 l5 l6 l7 trim_decoder

* replica cells, 8 2 3 3 4 5 6 6 per group
* Codes 0 to 7 enable 37, 31, 25, 20, 16, 13, 10 and 8 cells. No two adjacent raw steps multiply to more
* than 1.63, because the trim keeps the code above the first one that passes, and the sense ratio can reach
* the product of the two steps around the first pass. The top raw step is 37 to 31 (1.19), because the
* word line lead outruns the fast codes' discharge and widens the first step most at sf (38 to 31 gave 1.357
* at sf in the sense timing bench on the extracted replica once M1 was 1.68 um wide).
xcell0 rbl g0 w0 l0 vdd vss replica_cell
xcell1 rbl g0 w0 l0 vdd vss replica_cell
xcell2 rbl g0 w0 l0 vdd vss replica_cell
xcell3 rbl g0 w0 l0 vdd vss replica_cell
xcell4 rbl g0 w0 l0 vdd vss replica_cell
xcell5 rbl g0 w0 l0 vdd vss replica_cell
xcell6 rbl g0 w0 l0 vdd vss replica_cell
xcell7 rbl g0 w0 l0 vdd vss replica_cell
xcell8 rbl g1 w1 l1 vdd vss replica_cell
xcell9 rbl g1 w1 l1 vdd vss replica_cell
xcell10 rbl g2 w2 l2 vdd vss replica_cell
xcell11 rbl g2 w2 l2 vdd vss replica_cell
xcell12 rbl g2 w2 l2 vdd vss replica_cell
xcell13 rbl g3 w3 l3 vdd vss replica_cell
xcell14 rbl g3 w3 l3 vdd vss replica_cell
xcell15 rbl g3 w3 l3 vdd vss replica_cell
xcell16 rbl g4 w4 l4 vdd vss replica_cell
xcell17 rbl g4 w4 l4 vdd vss replica_cell
xcell18 rbl g4 w4 l4 vdd vss replica_cell
xcell19 rbl g4 w4 l4 vdd vss replica_cell
xcell20 rbl g5 w5 l5 vdd vss replica_cell
xcell21 rbl g5 w5 l5 vdd vss replica_cell
xcell22 rbl g5 w5 l5 vdd vss replica_cell
xcell23 rbl g5 w5 l5 vdd vss replica_cell
xcell24 rbl g5 w5 l5 vdd vss replica_cell
xcell25 rbl g6 w6 l6 vdd vss replica_cell
xcell26 rbl g6 w6 l6 vdd vss replica_cell
xcell27 rbl g6 w6 l6 vdd vss replica_cell
xcell28 rbl g6 w6 l6 vdd vss replica_cell
xcell29 rbl g6 w6 l6 vdd vss replica_cell
xcell30 rbl g6 w6 l6 vdd vss replica_cell
xcell31 rbl g7 w7 l7 vdd vss replica_cell
xcell32 rbl g7 w7 l7 vdd vss replica_cell
xcell33 rbl g7 w7 l7 vdd vss replica_cell
xcell34 rbl g7 w7 l7 vdd vss replica_cell
xcell35 rbl g7 w7 l7 vdd vss replica_cell
xcell36 rbl g7 w7 l7 vdd vss replica_cell

* dummy rows, one at each end of both columns
xdummy0 rbl vdd vss dummy_cell
xdummy1 rbl vdd vss dummy_cell
xdummy2 rbl vdd vss dummy_cell
xdummy3 rbl vdd vss dummy_cell

* bitline load
* One 20.8 x 20.8 um plate (about 0.87 pF) puts code 0 at 0.47 (ff) to 0.90 (ss) of the median read path's
* development and lets the trim keep codes 4 to 6 at the five corners, with a code to spare above.
xload1 rbl vss sky130_fd_pr__cap_mim_m3_1 W=20.8 L=20.8 MF=1 m=1

* precharge and park
* Four precharge cells restore the bitline to 95 % of vdd in 4.3 ns at ss after a code 7 read.
xpre0 pre_b park rbl vdd vss precharge
xpre1 pre_b park rbl vdd vss precharge
xpre2 pre_b park rbl vdd vss precharge
xpre3 pre_b park rbl vdd vss precharge

* trip inverter, the devices of the sense stage
xtrip_p trip rbl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xtrip_n trip rbl vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* SAE buffer
xsae trip vss vss vdd vdd sae sky130_fd_sc_hd__buf_4

* word line lead
* The trip inverter lags the falling bitline by about 100 ps at tt. The data word lines must trail the
* group lines by that lag plus the SAE buffer delay, or the code steps fall below 1.2. The word line lead copies
* the NAND stage of a group gate, the trip inverter and an and2_4 that also ends the data word lines.
* Its pull-up is a minimum-length standard pfet in place of the trip inverter's low-threshold one. That takes
* about 17 ps off the word line lead at every corner, which kept the first code step below 1.33 at ff on the
* schematic with estimated wire loads (sense_timing, CI run of commit d6fe985).
xlead_gate rder_open vdd vss vss vdd vdd lead_b sky130_fd_sc_hd__nand2_1
xlead_p lead lead_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xlead_n lead lead_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* The word line lead sets only the data word lines' rise. rder_open ends them one gate after the stop, because the
* lead's long nfet would hold them up for about 1 ns and the precharge waits for them to fall.
xlead_end lead rder_open vss vss vdd vdd rde sky130_fd_sc_hd__and2_4

.ends replica
