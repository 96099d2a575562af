* Replica code steps

.include ../spice/replica.spice

.param vdd=1.8
.param code=0
.param trim_bit0={code - 2*floor(code/2)}
.param trim_bit1={floor(code/2) - 2*floor(code/4)}
.param trim_bit2={floor(code/4)}
.options klu trtol=1

* Supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* Static pins through a source impedance
vtrim0 trim0_source 0 {vdd*trim_bit0}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 {vdd*trim_bit1}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {vdd*trim_bit2}
rtrim2 trim2_source trim2 1k
rpark park 0 1k
rsel vbench sel 1k

* Refresh in the high phase, read in the next cycle
vwre wre_source 0 pwl(0 0 1n 0 1.1n {vdd} 26n {vdd} 26.1n 0)
xwre_drive wre_source 0 0 vbench vbench wre sky130_fd_sc_hd__buf_2
vpre pre_source 0 pwl(0 0 51.5n 0 51.6n {vdd} 56.5n {vdd} 56.6n 0)
xpre_drive pre_source 0 0 vbench vbench pre_b sky130_fd_sc_hd__buf_4
vrder rder_source 0 pwl(0 0 52n 0 52.1n {vdd} 56n {vdd} 56.1n 0)
xrder_drive rder_source 0 0 vbench vbench rder sky130_fd_sc_hd__buf_2

* Replica
xrep rder wre trim0 trim1 trim2 pre_b park sae rde vdd 0 replica

* rde wire (estimate), and sae's wire over 16 extracted columns and the top level
crde rde 0 8f
csae sae 0 31f

* Accessed row's read driver
* These are the devices of the row driver's read path, because the row driver has no layout and a bench of
* the extracted replica may hold only drawn and kit cells.
xrow_p1 rwl_b sel vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xrow_p2 rwl_b rde vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xrow_n1 rwl_b sel read_stack 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xrow_n2 read_stack rde 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xrow_p3 rwl rwl_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xrow_n3 rwl rwl_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* rde gates of the 15 idle rows, as one wide pair
xidle_p vdd rde vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xidle_n 0 rde 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Accessed word line, 16 read gates (estimate) and the wire of 16 extracted columns
crwl rwl 0 45f

* Sense flops as the SAE load
xflop0 sae 0 0 0 vdd vdd held0 sky130_fd_sc_hd__dfxtp_1
xflop1 sae 0 0 0 vdd vdd held1 sky130_fd_sc_hd__dfxtp_1
xflop2 sae 0 0 0 vdd vdd held2 sky130_fd_sc_hd__dfxtp_1
xflop3 sae 0 0 0 vdd vdd held3 sky130_fd_sc_hd__dfxtp_1
xflop4 sae 0 0 0 vdd vdd held4 sky130_fd_sc_hd__dfxtp_1
xflop5 sae 0 0 0 vdd vdd held5 sky130_fd_sc_hd__dfxtp_1
xflop6 sae 0 0 0 vdd vdd held6 sky130_fd_sc_hd__dfxtp_1
xflop7 sae 0 0 0 vdd vdd held7 sky130_fd_sc_hd__dfxtp_1
xflop8 sae 0 0 0 vdd vdd held8 sky130_fd_sc_hd__dfxtp_1
xflop9 sae 0 0 0 vdd vdd held9 sky130_fd_sc_hd__dfxtp_1
xflop10 sae 0 0 0 vdd vdd held10 sky130_fd_sc_hd__dfxtp_1
xflop11 sae 0 0 0 vdd vdd held11 sky130_fd_sc_hd__dfxtp_1
xflop12 sae 0 0 0 vdd vdd held12 sky130_fd_sc_hd__dfxtp_1
xflop13 sae 0 0 0 vdd vdd held13 sky130_fd_sc_hd__dfxtp_1
xflop14 sae 0 0 0 vdd vdd held14 sky130_fd_sc_hd__dfxtp_1
xflop15 sae 0 0 0 vdd vdd held15 sky130_fd_sc_hd__dfxtp_1

.control
save v(vdd) v(rwl) v(sae)
let delay = vector(8)
let code = 0

* Read once at every code
while code < 8
  alterparam code = $&code
  reset
  tran 20p 57n 0 250p
  let half = v(vdd)[0]/2
  meas tran rwl_rise when v(rwl)=$&half rise=1
  meas tran sae_rise when v(sae)=$&half rise=1
  let delay[code] = sae_rise - rwl_rise
  let delay_ps = delay[code]*1e12
  echo "sense_delay_ps_c$&code = $&delay_ps"
  let code = code + 1
end

* Take the ratios of adjacent codes
setplot const
let step_min = 100
let step_max = 0
let k = 0
while k < 7
  let step = delay[k+1]/delay[k]
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  let k = k + 1
end
echo "code_step_min = $&step_min"
echo "code_step_max = $&step_max"
.endc
.end
