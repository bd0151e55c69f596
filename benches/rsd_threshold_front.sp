* First RSD decision behind the front MDAC
.include $ROOT/netlist/front_mdac.spice
.include $ROOT/netlist/rsd_stage.spice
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
VLOW low 0 0
VHIGH high 0 {vdd}

* The front MDAC with the offset DAC at mid code drives the stage
XLADDER vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vtr vtf vcm s2 s4 s8 s16 s32 s64 0 ladder
XMUX vinp vinn t8 t14 t2 high low low ainp ainn vdda 0 input_mux
XBIAS ibf ibr ibref vdda 0 bias
XREF2 vrefp vrefn vr2 low low low low low high ibref vdda 0 ref2
XFRONT ainp ainn foutp foutn vr2 vrefn vtf vcm s2 s4 s8 s16 s32 s64 ibf
+ p1 p1e p2 c0n c1p q1 q2 q3 q4 q5 q6 qb1 qb2 qb3 qb4 qb5 qb6
+ low low low low low high vdda 0 vddd 0 front_mdac
XRSD foutp foutn routp routn vr2 vrefn vtr vcm t6 t8 t10 ibr
+ p1 p1e p2 p2e rclk c0n low ra_amp1 rb_smp1 low amp_r run_p hi lo fq
+ vdda 0 vddd 0 rsd_stage

* Flash decisions Df = 0, latched at the flash strobe over Df = 3 of the conversion before
* The front's DAC reads them only from c0 P2 on, so the flash itself is left out.
VQ1 q1 0 {vdd}
VQ2 q2 0 {vdd}
VQ3 q3 0 {vdd}
VQ4 q4 0 pwl(0 {vdd} 24n {vdd} 24.1n 0)
VQ5 q5 0 pwl(0 {vdd} 24n {vdd} 24.1n 0)
VQ6 q6 0 pwl(0 {vdd} 24n {vdd} 24.1n 0)
VQB1 qb1 0 0
VQB2 qb2 0 0
VQB3 qb3 0 0
VQB4 qb4 0 pwl(0 0 24n 0 24.1n {vdd})
VQB5 qb5 0 pwl(0 0 24n 0 24.1n {vdd})
VQB6 qb6 0 pwl(0 0 24n 0 24.1n {vdd})

* Clock and the controller's enables from c0 P1, 100 ps edges after each clock edge
* The front tracks the input through c0 P1 and nothing moves before the clock falls, so the
* operating point stands in for c0 P1, and the transient starts 20 ns before its end.
VCLK clock_source 0 pwl(0 {vdd} 20n {vdd} 21n 0 520n 0 521n {vdd})
RCLK clock_source clk 50
XCLOCKS clk p1 p2 p1e p2e vddd 0 clockgen
XSTROBES p1 p2 p1e p2e c0p fclk rclk vddd 0 strobes
VC0P c0p 0 pwl(0 {vdd} 521.1n {vdd} 521.2n 0)
VC0N c0n 0 pwl(0 0 21.1n 0 21.2n {vdd})
VC1P c1p 0 pwl(0 0 521.1n 0 521.2n {vdd})
VRUN ra_amp1 0 pwl(0 0 521.1n 0 521.2n {vdd})
VRBS rb_smp1 0 pwl(0 0 521.1n 0 521.2n {vdd})
VRUNP run_p 0 pwl(0 0 521.1n 0 521.2n {vdd})
VAMPR amp_r 0 pwl(0 0 521.1n 0 521.2n {vdd})

* Gear with a tight truncation error, Sparse as in the stand-in deck
.options method=gear trtol=1

.control
set num_threads=1
save v(hi) v(lo) v(rclk) v(foutp) v(foutn)

* Search D1's flip points within 60 mV of plus and minus 0.2 V, in steps of the input
* Each transient stops 15.5 ns after the clock rise that ends c0 P2, and the decision is read
* there. The threshold is taken on the front residue r0 as the strobe starts to rise, so the
* front's own gain and offset do not enter it.
compose nominal values 0.2 (-0.2)
let found = nominal * 0
let until = 535.5e-9
let read_margin = 1
let unresolved = 0
let unbracketed = 0
let index = 0
while index < 2
  let low = (nominal[index] - 0.06) / 4
  let high = (nominal[index] + 0.06) / 4
  let below = nominal[index] - 0.06
  let above = nominal[index] + 0.06
  let highs = 0
  set node = "hi"
  if index = 1
    set node = "lo"
  end
  repeat 5
    let mid = (low + high) / 2
    let half = mid / 2
    reset
    alter vinp dc = $&half
    alter vinn dc = $&half
    tran 10n $&until 0 10n
    meas tran strobe_start when v(rclk)=0.18 rise=2
    meas tran strobe_end when v(rclk)=0.9 fall=2
    meas tran decision find v($node) at=$&until
    meas tran front_p find v(foutp) at=strobe_start
    meas tran front_n find v(foutn) at=strobe_start
    let residue = front_p - front_n
    set ended = "$&strobe_end"
    set level = "$&decision"
    set read = "$&residue"
    setplot const
    destroy all
    echo "running rsd_threshold_front: input $&mid V, residue $read V, decision $level V"
    let margin = until - $ended
    if margin < read_margin
      let read_margin = margin
    end
    if $level > 0.3 and $level < 1.5
      let unresolved = unresolved + 1
    end
    if $level > 0.9
      let high = mid
      let above = $read
      let highs = highs + 1
    else
      let low = mid
      let below = $read
    end
  end
  if highs = 0 or highs = 5
    let unbracketed = unbracketed + 1
  end
  let found[index] = (below + above) / 2
  let index = index + 1
end

* Report
let error_mv = (found - nominal) * 1000
let read_margin_ns = read_margin * 1e9
let d1_hi = error_mv[0]
let d1_lo = error_mv[1]
echo "d1_high_error_mv = $&d1_hi"
echo "d1_low_error_mv = $&d1_lo"
echo "read_margin_ns = $&read_margin_ns"
echo "unresolved_decisions = $&unresolved"
echo "unbracketed_searches = $&unbracketed"
.endc
.end
