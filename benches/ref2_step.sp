* Ref2 trim step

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

* Trim code
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0

* Ref2
xdut vrefp vrefn vr2 trim0 trim1 trim2 trim3 trim4 trim5 ibias vdda 0 ref2

.control
set num_threads=1

* Step through codes 0, 32 and 63 on one instance, so a mismatch sample stays the same
op
let high = v(vdda)
set high = "$&high"
alter vtrim5 dc = $high
op
foreach bit vtrim0 vtrim1 vtrim2 vtrim3 vtrim4
  alter $bit dc = $high
end
op

* Report the mean steps and the error at code 32
let vref = op2.v(vrefp) - op2.v(vrefn)
let step_low = 100 * (op2.v(vr2) - op1.v(vr2)) / 32 / vref
let step_high = 100 * (op3.v(vr2) - op2.v(vr2)) / 31 / vref
let error_32 = 100 * (op2.v(vr2) / vref - 1)
echo "step_pct = $&step_low"
echo "step_pct = $&step_high"
echo "vr2_error_pct = $&error_32"
print op1.v(vr2) op2.v(vr2) op3.v(vr2) vref
.endc
.end
