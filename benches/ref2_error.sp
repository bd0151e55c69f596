* Ref2 natural error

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

.control
set num_threads=1
op
let error = 100 * (v(vr2) / (v(vrefp) - v(vrefn)) - 1)
echo "error_pct = $&error"
.endc
.end
