* Flash thresholds inside the converter
.include $ROOT/netlist/flash.spice
.include $ROOT/netlist/front_mdac.spice
.include $ROOT/netlist/strobes.spice

* Supplies and references from 1 ohm with 100 nF at the pins, input from 50 ohm
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREFP vrefp_source 0 {vrefp}
RREFP vrefp_source vrefp 1
CREFP vrefp 0 100n
VREFN vrefn_source 0 {vrefn}
RREFN vrefn_source vrefn 1
CREFN vrefn 0 100n
VINCM input_cm 0 {vcm}
VINP vinp_source input_cm 0
RINP vinp_source vinp 50
VINN input_cm vinn_source 0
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

* Clock and controller edges of c0, with P1 already high at the operating point
* Nothing in this deck moves in c0 P1 before the clock falls, so the operating point stands in
* for the 500 ns of P1, and the transient starts 20 ns before the fall that ends it.
VCLK clock_source 0 pwl(0 {vdd} 20n {vdd} 21n 0)
RCLK clock_source clk 50
XCLOCKS clk p1 p2 p1e p2e vddd 0 clockgen
XSTROBES p1 p2 p1e p2e c0p fclk rclk vddd 0 strobes
VC0P c0p 0 {vdd}
VC0N c0n 0 pwl(0 0 21.1n 0 21.2n {vdd})

* Gear with a tight truncation error: trap at its default tolerance stepped over the start of
* a regeneration and resolved some comparators the wrong way.
* The operating point goes straight to gmin stepping, which starts from zero node voltages and
* states. The direct solve failed at every trial anyway, and this way no trial starts from what
* the one before it left, so the circuit needs no reset and no second expansion between trials.
.options method=gear trtol=1 klu noopiter

.control
set num_threads=1
save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(fclk)

* Read the decisions 1.5 ns after the strobe has ended
* The output latches take no input once the strobe has fallen, so later phases cannot change
* what is read. The first trial runs 16 ns past the clock's fall and sets the stop of the rest
* from its own strobe. A read less than 1 ns after any strobe's end voids the figure.
let stop = 36e-9
let first = 1
let read_margin = 1
let unresolved = 0
let unbracketed = 0

* Search each comparator's flip point within 100 mV of its nominal threshold
compose nominal values (-0.5) (-0.3) (-0.1) 0.1 0.3 0.5
let found = nominal * 0
let index = 0
while index < 6
  let low = nominal[index] - 0.1
  let high = nominal[index] + 0.1
  let highs = 0
  let number = index + 1
  set comparator = "$&number"
  repeat 6
    let mid = (low + high) / 2
    let half = mid / 2
    alter vinp dc = $&half
    alter vinn dc = $&half
    tran 10n $&stop 0 10n
    meas tran strobe_end when v(fclk)=0.9 fall=1
    meas tran decision find v(q$comparator) at=$&stop
    set ended = "$&strobe_end"
    set level = "$&decision"
    setplot const
    destroy all
    let margin = stop - $ended
    if margin < read_margin
      let read_margin = margin
    end
    if first = 1
      let stop = $ended + 1.5e-9
      let first = 0
    end
    if $level > 0.3 and $level < 1.5
      let unresolved = unresolved + 1
    end
    if $level > 0.9
      let high = mid
      let highs = highs + 1
    else
      let low = mid
    end
  end
  if highs = 0 or highs = 6
    let unbracketed = unbracketed + 1
  end
  let found[index] = (low + high) / 2
  let index = index + 1
end

* Report
let error_mv = (found - nominal) * 1000
let worst = vecmax(abs(error_mv))
let read_margin_ns = read_margin * 1e9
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
echo "read_margin_ns = $&read_margin_ns"
echo "unresolved_decisions = $&unresolved"
echo "unbracketed_searches = $&unbracketed"
if read_margin_ns < 1 or unresolved > 0
  echo "running flash_threshold: decisions read too close to the strobe or unresolved, no figure"
else
  echo "threshold_error_mv = $&worst"
end
.endc
.end
