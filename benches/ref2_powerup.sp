* Ref2 power-up
.option num_threads=1
.param tramp=1u
.param tstart=10n
.csparam ramp_end={tstart + tramp}

* Supplies and references ramp together, references from 1 ohm with 100 nF
vdda vdda 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart + tramp} {vdd})
vrefp_source vrefp_ideal 0 dc {vrefp} pwl(0 0 {tstart} 0 {tstart + tramp} {vrefp})
vrefn_source vrefn_ideal 0 dc {vrefn} pwl(0 0 {tstart} 0 {tstart + tramp} {vrefn})
rrefp vrefp_ideal vrefp 1
rrefn vrefn_ideal vrefn 1
crefp vrefp 0 100n
crefn vrefn 0 100n

* Bias and its other consumers
xbias ibias_front ibias_rsd ibias vdda 0 bias
xfront_bias ibias_front ibias_front vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsd_bias ibias_rsd ibias_rsd vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Trim code, given by --at code=N, its bits following the supply
etrim0 trim0 0 vdda 0 {floor(code/1) - 2*floor(code/2)}
etrim1 trim1 0 vdda 0 {floor(code/2) - 2*floor(code/4)}
etrim2 trim2 0 vdda 0 {floor(code/4) - 2*floor(code/8)}
etrim3 trim3 0 vdda 0 {floor(code/8) - 2*floor(code/16)}
etrim4 trim4 0 vdda 0 {floor(code/16) - 2*floor(code/32)}
etrim5 trim5 0 vdda 0 {floor(code/32) - 2*floor(code/64)}

* Ref2
xdut vrefp vrefn vr2 trim0 trim1 trim2 trim3 trim4 trim5 ibias vdda 0 ref2

* DAC load held on VR2
vsum summing 0 0.45
xfront summing front_plate sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=60 mult=60
xfront_n front_plate vdda vr2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfront_p front_plate 0 vr2 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xset summing set_plate sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
xset_n set_plate vdda vr2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_p set_plate 0 vr2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* Settled value from the operating point at full supply
op
let settled = v(vr2) - v(vrefn)
set opplot = $curplot

* Ramp, then the last time VR2 comes within 0.15 mV of its settled value
* The trim DAC carries no current until its gate node has come down from VDDA, so away from code 32 VR2 settles tens of us late.
tran 5n 300u
let error = abs(v(vr2) - v(vrefn) - {$opplot}.settled)
meas tran settle_at when error=150u fall=last
let powerup_us = (settle_at - ramp_end) * 1e6

* Largest error from 2 us after the ramp on
let after_2us = ramp_end + 2u
meas tran late_error max error from=$&after_2us to=299.9u
let error_after_2us_mv = late_error * 1e3
meas tran final_error find error at=299.9u
let vr2_settled_mv = {$opplot}.settled * 1e3
echo "vr2_settled_mv = $&vr2_settled_mv"
echo "final error $&final_error V"
echo "powerup_us = $&powerup_us"
echo "error_after_2us_mv = $&error_after_2us_mv"
.endc
.end
