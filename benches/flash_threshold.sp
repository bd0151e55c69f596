* Flash thresholds inside the converter
.include $ROOT/netlist/flash.spice
.include $ROOT/netlist/front_mdac.spice
.include $ROOT/netlist/strobes.spice
.param vin=0

* Supplies and references from 1 ohm with 100 nF at the pins, input from 50 ohm
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREFP vrefp_source 0 {vrefp}
RREFP vrefp_source vrefp 1
CREFP vrefp 0 100n
VREFN vrefn_source 0 {vrefn}
RREFN vrefn_source vrefn 1
CREFN vrefn 0 100n
VINP vinp_source 0 {vcm+vin/2}
RINP vinp_source vinp 50
VINN vinn_source 0 {vcm-vin/2}
RINN vinn_source vinn 50
VSELIN selin 0 {vdd}
VLOW low 0 0

* References, bias and the front MDAC as the flash's neighbours in the converter
XLADDER vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vtr vtf vcm s2 s4 s8 s16 s32 s64 0 ladder
XMUX vinp vinn t8 t14 t2 selin low low ainp ainn vdda 0 input_mux
XBIAS ibf ibr ibref vdda 0 bias
XREF2 vrefp vrefn vr2 low low low low low selin ibref vdda 0 ref2
XFRONT ainp ainn foutp foutn vr2 vrefn vtf vcm s2 s4 s8 s16 s32 s64 ibf
+ p1 p1e p2 c0n low q1 q2 q3 q4 q5 q6 qb1 qb2 qb3 qb4 qb5 qb6
+ low low low low low selin vdda 0 vddd 0 front_mdac
XFLASH ainp ainn t3 t5 t7 t9 t11 t13 fclk q1 q2 q3 q4 q5 q6 qb1 qb2 qb3 qb4 qb5 qb6 vdda 0 flash

* Clock and controller edges of c0: P1 from 50 ns, the flash strobe after P1E falls at 550 ns
VCLK clock_source 0 pulse(0 {vdd} 50n 1n 1n 499n 1u)
RCLK clock_source clk 50
XCLOCKS clk p1 p2 p1e p2e vddd 0 clockgen
XSTROBES p1 p2 p1e p2e c0p fclk rclk vddd 0 strobes
VC0P c0p 0 pwl(0 0 50.6n 0 50.7n {vdd})
VC0N c0n 0 pwl(0 0 551.1n 0 551.2n {vdd})

* Search each comparator's flip point within 100 mV of its nominal threshold
* Gear with a tight truncation error: trap at its default tolerance stepped over the start of
* a regeneration and resolved some comparators the wrong way.
.options method=gear trtol=1

.control
set num_threads=1
let half = 0.9
compose nominal values (-0.5) (-0.3) (-0.1) 0.1 0.3 0.5
let found = nominal * 0
let index = 0
while index < 6
  let low = nominal[index] - 0.1
  let high = nominal[index] + 0.1
  let number = index + 1
  set comparator = "$&number"
  repeat 6
    let mid = (low + high) / 2
    alterparam vin = $&mid
    reset
    tran 10n 620n
    meas tran decision find v(q$comparator) at=610n
    set level = "$&decision"
    setplot const
    destroy all
    if $level > 0.9
      let high = mid
    else
      let low = mid
    end
  end
  let found[index] = (low + high) / 2
  let index = index + 1
end
let error_mv = (found - nominal) * 1000
let worst = vecmax(abs(error_mv))
echo "running flash_threshold: six searches done"
let e1 = error_mv[0]
let e2 = error_mv[1]
let e3 = error_mv[2]
let e4 = error_mv[3]
let e5 = error_mv[4]
let e6 = error_mv[5]
echo "threshold1_error_mv = $&e1"
echo "threshold2_error_mv = $&e2"
echo "threshold3_error_mv = $&e3"
echo "threshold4_error_mv = $&e4"
echo "threshold5_error_mv = $&e5"
echo "threshold6_error_mv = $&e6"
echo "threshold_error_mv = $&worst"
.endc
.end
