* Ref2 power-up
.option num_threads=1
.param tramp=1u
.param tstart=10n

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

* Ref2 at code 32
xdut vrefp vrefn vr2 0 0 0 0 0 vdda ibias vdda 0 ref2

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

* Ramp, then the last time VR2 is more than 0.15 mV from its settled value
tran 5n 40u
let error = abs(v(vr2) - v(vrefn) - {$opplot}.settled)
meas tran settle_at when error=150u fall=last
let powerup_us = (settle_at - 10n - 1u) * 1e6
meas tran final_error find error at=39.9u
echo "final error $&final_error V"
echo "powerup_us = $&powerup_us"
.endc
.end
