* Ref2 settling under the DAC load

* Supplies and references
vdda vdda 0 {vdd}
vsupply supply 0 {vdd}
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
xdut vrefp vrefn vr2 0 0 0 0 0 vdda ibias supply 0 ref2

* Summing nodes and precharge levels
vsum summing 0 0.45
vfront_level front_level 0 1.3
vset_a_level set_a_level 0 0.45
vset_b_level set_b_level 0 1.25

* Phases
* Set A amplifies from 1.0 us and every 1 us after, the front MDAC and set B from 1.5 us.
vamp_a amp_a 0 pulse(0 {vdd} 1.0u 1n 1n 0.488u 1u)
vamp_a_bar amp_a_bar 0 pulse({vdd} 0 1.0u 1n 1n 0.488u 1u)
vpre_a pre_a 0 pulse({vdd} 0 0.995u 1n 1n 0.5u 1u)
vpre_a_bar pre_a_bar 0 pulse(0 {vdd} 0.995u 1n 1n 0.5u 1u)
vamp_b amp_b 0 pulse(0 {vdd} 1.5u 1n 1n 0.488u 1u)
vamp_b_bar amp_b_bar 0 pulse({vdd} 0 1.5u 1n 1n 0.488u 1u)
vpre_b pre_b 0 pulse({vdd} 0 1.495u 1n 1n 0.5u 1u)
vpre_b_bar pre_b_bar 0 pulse(0 {vdd} 1.495u 1n 1n 0.5u 1u)

* Front MDAC DAC capacitors
xfront summing front_plate sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=60 mult=60
xfront_pre_n front_plate pre_b front_level 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfront_pre_p front_plate pre_b_bar front_level vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfront_amp_n front_plate amp_b vr2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfront_amp_p front_plate amp_b_bar vr2 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RSD set A
xset_a summing set_a_plate sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
xset_a_pre_n set_a_plate pre_a set_a_level 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_a_pre_p set_a_plate pre_a_bar set_a_level vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset_a_amp_n set_a_plate amp_a vr2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_a_amp_p set_a_plate amp_a_bar vr2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RSD set B
xset_b summing set_b_plate sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
xset_b_pre_n set_b_plate pre_b set_b_level 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_b_pre_p set_b_plate pre_b_bar set_b_level vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset_b_amp_n set_b_plate amp_b vr2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_b_amp_p set_b_plate amp_b_bar vr2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Tighten tolerances to resolve 0.15 mV on 0.8 V
.option reltol=1e-5 vntol=1e-8 abstol=1e-13
.control
set num_threads=1
save vr2 vsupply#branch vrefp_source#branch vrefn_source#branch
tran 0.2n 4.5u 0 1n

* Take the settled value before the first phase
* Each measure starts from a large value, so one that fails shows as a large residual.
let settled = 1e3
meas tran settled find v(vr2) at=0.99u

* Compare the end of every amplify phase
let worst = 0
let ends = 0
foreach t 1.45u 1.95u 2.45u 2.95u 3.45u 3.95u 4.45u
  let ending = -1e3
  meas tran ending find v(vr2) at=$t
  let error = abs(ending - settled)
  if error > worst
    let worst = error
  end
  let ends = ends + 1
end
meas tran peak max v(vr2) from=1.4u to=4.5u
meas tran dip min v(vr2) from=0.9u to=4.5u
let residual = 1000 * worst
echo "residual_mv = $&residual"
print settled peak dip ends

* Report the supply and reference currents
meas tran supply avg vsupply#branch from=1u to=3u
meas tran refp avg vrefp_source#branch from=1u to=3u
meas tran refn avg vrefn_source#branch from=1u to=3u
let supply_ua = -1e6 * supply
let vrefp_ua = -1e6 * refp
let vrefn_ua = -1e6 * refn
echo "supply_ua = $&supply_ua"
echo "vrefp_ua = $&vrefp_ua"
echo "vrefn_ua = $&vrefn_ua"
.endc
.end
