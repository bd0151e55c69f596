* Ref2 loop gain

* Supplies and references
vdda vdda 0 {vdd}
vrefp_source vrefp_ideal 0 {vrefp}
vrefn_source vrefn_ideal 0 {vrefn}
rrefp vrefp_ideal vrefp 1
rrefn vrefn_ideal vrefn 1
crefp vrefp 0 100n
crefn vrefn 0 100n

* Bias
xbias ibias_front ibias_rsd ibias vdda 0 bias
xfront_bias ibias_front ibias_front vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsd_bias ibias_rsd ibias_rsd vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Ref2 at code 32
xdut vrefp vrefn vr2 0 0 0 0 0 vdda ibias vdda 0 ref2

* DAC load in the amplify phase
vsum summing 0 0.45
xfront summing front_plate sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=60 mult=60
xfront_n front_plate vdda vr2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfront_p front_plate 0 vr2 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xset summing set_plate sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
xset_n set_plate vdda vr2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_p set_plate 0 vr2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Loop probe at the inverting gate
* The body of the gate stopper is opened below and rebuilt here in series with the probe.
rrebuilt xdut.xgate_stopper.x0.rb probe_rebuilt 1k
vsense probe_return probe_rebuilt 0
vinject xdut.minus_gate probe_return 0 ac 1
iinject 0 probe_return 0 ac 0

.control
set num_threads=1

* Open the gate stopper
let body = @r.xdut.xgate_stopper.x0.rbody[resistance]
alter rrebuilt = $&body
alter @r.xdut.xgate_stopper.x0.rbody[resistance] = 1e15

* Check the operating point
op
let tail_vds = abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vds])
let tail_vdsat = abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vdsat])
let headroom = 1000 * (tail_vds - tail_vdsat)
echo "tail_headroom_mv = $&headroom"
print v(vr2) v(xdut.minus_gate) v(probe_return)

* Inject voltage, then current
ac dec 20 1 1g
alter vinject ac = 0
alter iinject ac = 1
ac dec 20 1 1g

* Combine both injections
let tv = -ac1.v(probe_return) / ac1.v(xdut.minus_gate)
let ti = -ac2.i(vsense) / ac2.i(vinject)
let loop = (tv * ti - 1) / (tv + ti + 2)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
let phase_cross = -180
meas ac crossing when magnitude=0 fall=1
meas ac phase_cross find phase when magnitude=0 fall=1
let margin = 180 + phase_cross
echo "pm_deg = $&margin"

* Amplifier gain from the loop gain over a feedback factor of 1/3
let gain = magnitude[0] + db(3)
echo "dc_gain_db = $&gain"
print crossing
.endc
.end
