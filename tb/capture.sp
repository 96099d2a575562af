* Capture lead of the output flop

.param vdd=1.8
.param fire=2n
.options klu method=gear trtol=1

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* write a 1 over a stored 0, clear the flop, then read with SAE at the trial time
vwre wre_source 0 pwl(0 0 1n 0 1.1n {vdd} 26n {vdd} 26.1n 0)
* The data word lines end just after SAE rises, a gate after the replica's stop, and the precharge returns
* about 0.6 ns after SAE, once they have fallen, as the control and the replica do at tt. rde stays up for
* at least 0.2 ns, so that the PWL stays in order when the bisection tries a very early SAE.
vrde rde_source 0 pwl(0 0 52n 0 52.1n {vdd} {52n+max(fire, 0.3n)} {vdd} {52.1n+max(fire, 0.3n)} 0)
vpre pre_source 0 pwl(0 0 51.5n 0 51.6n {vdd} {52.6n+fire} {vdd} {52.7n+fire} 0)
vsae sae_source 0 pwl(0 0 40n 0 40.1n {vdd} 42n {vdd} 42.1n 0 {51.9n+fire} 0 {52n+fire} {vdd} {54n+fire} {vdd} {54.1n+fire} 0)
vdata data_source 0 {vdd}
rsel vbench sel 1k
rpark park 0 1k
xwre_drive wre_source 0 0 vbench vbench wre sky130_fd_sc_hd__buf_2
xrde_drive rde_source 0 0 vbench vbench rde sky130_fd_sc_hd__buf_2
xpre_drive pre_source 0 0 vbench vbench pre_b sky130_fd_sc_hd__buf_4
xdata_drive data_source 0 0 vbench vbench wbl sky130_fd_sc_hd__buf_4

* SAE buffer as in the replica, loaded by 15 more flop clocks (estimate) and the wire of 16 extracted columns
xsae_drive sae_source 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4
csae sae 0 58f

* row, its word line wire over 16 extracted columns and 15 more cells (estimate)
xrow sel rde wre rwl wwl lcl vdd vdda 0 wl_driver
crwl rwl 0 45f
cwwl wwl 0 64f
clcl lcl 0 44f

* one read path with its sense stage, the extracted bitline wire and 5 fF of idle junctions (estimate), and a kit buffer on dout
xcell wbl rbl wwl rwl lcl vdda 0 bitcell
xpre pre_b park rbl vdd 0 precharge
xsense rbl sae dout vdd 0 sense_stage
crbl rbl 0 21f
xnext dout 0 0 vbench vbench next sky130_fd_sc_hd__buf_1
cdout dout 0 10f
.nodeset v(xcell.x)=0 v(xcell.q)={vdd} v(xcell.qb)=0

.control
set num_threads=1
save v(vdd) v(rwl) v(sae) v(dout) v(xsense.sense)

* bisect the latest SAE that still misses the 1
set early = 0
set late = 3e-9
repeat 12
  let trial = ($early + $late) / 2
  set trial = "$&trial"
  alterparam fire = $trial
  reset
  tran 10p 58n 0 100p
  let level = v(dout)[length(time) - 1]
  let half = v(vdd)[0] / 2
  if level > half
    set late = "$trial"
  else
    set early = "$trial"
  end
  destroy all
end

* time the edges at the earliest capture
alterparam fire = $late
reset
tran 10p 58n 0 100p
let half = v(vdd)[0] / 2
meas tran rwl_rise when v(rwl)=$&half rise=1
meas tran sense_rise when v(xsense.sense)=$&half rise=1 from=51n
meas tran sae_rise when v(sae)=$&half rise=2
let level = v(dout)[length(time) - 1]
let lead = (sae_rise - sense_rise) * 1e12
let development = (sense_rise - rwl_rise) * 1e12
echo "captured_v = $&level"
echo "capture_ps = $&lead"
echo "nominal_development_ps = $&development"
.endc
.end
