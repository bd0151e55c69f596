* RSD comparator thresholds after D1
.include $ROOT/netlist/rsd_stage.spice
.include $ROOT/netlist/strobes.spice

* Supplies and references from 1 ohm with 100 nF at the pins
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREFP vrefp_source 0 {vrefp}
RREFP vrefp_source vrefp 1
CREFP vrefp 0 100n
VREFN vrefn_source 0 {vrefn}
RREFN vrefn_source vrefn 1
CREFN vrefn 0 100n
VLOW low 0 0
VHIGH high 0 {vdd}

* Front residue at the T7 common mode from 200 ohm, standing in for the front OTA in closed loop
VFOUTCM front_cm 0 {vrefn+0.35}
VFOUTP foutp_source front_cm 0
RFOUTP foutp_source foutp 200
VFOUTN front_cm foutn_source 0
RFOUTN foutn_source foutn 200
CWFP foutp 0 20f
CWFN foutn 0 20f

XLADDER vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vtr vtf vcm s2 s4 s8 s16 s32 s64 0 ladder
XBIAS ibf ibr ibref vdda 0 bias
XREF2 vrefp vrefn vr2 low low low low low high ibref vdda 0 ref2
XRSD foutp foutn routp routn vr2 vrefn vtr vcm t6 t8 t10 ibr
+ p1 p1e p2 p2e rclk c0n ra_smpr2 ra_amp1 rb_smp1 rb_amp2 amp_r run_p hi lo fq
+ vdda 0 vddd 0 rsd_stage

* Clock and the controller's enables for c0 to c2, 100 ps edges after each clock edge
* Set A tracks the front residue through c0 P2 and nothing else in the stage moves before the
* clock rises, so the operating point stands in for c0, and the transient starts 20 ns before
* the rise that ends c0 P2.
VCLK clock_source 0 pulse(0 {vdd} 20n 1n 1n 499n 1u)
RCLK clock_source clk 50
XCLOCKS clk p1 p2 p1e p2e vddd 0 clockgen
XSTROBES p1 p2 p1e p2e low fclk rclk vddd 0 strobes
VC0N c0n 0 pwl(0 {vdd} 521.1n {vdd} 521.2n 0)
VRUN ra_amp1 0 pwl(0 0 21.1n 0 21.2n {vdd})
VRBS rb_smp1 0 pwl(0 0 21.1n 0 21.2n {vdd})
VRUNP run_p 0 pwl(0 0 21.1n 0 21.2n {vdd})
VAMPR amp_r 0 pwl(0 0 21.1n 0 21.2n {vdd})
VRAS ra_smpr2 0 pwl(0 0 521.1n 0 521.2n {vdd})
VRBA rb_amp2 0 pwl(0 0 521.1n 0 521.2n {vdd})

* Gear with a tight truncation error: trap at its default tolerance stepped over the start of
* a regeneration and resolved some comparators the wrong way.
* The deck keeps Sparse. With KLU, some trials ran about ten times longer.
.options method=gear trtol=1

.control
set num_threads=1
save v(hi) v(lo) v(fq) v(rclk)

* Search each flip point on the front residue within 60 mV of its nominal threshold: set A
* decides on 2 r0 in c1 P1, set B on 4 r0 in c1 P2, and the final comparator on 2 r0 in c1 P1
* Each transient stops 15.5 ns after the clock edge that ends the deciding phase, and the
* decisions are read there. The output latches take no input once the strobe has fallen.
* A read less than 1 ns after the strobe's end voids the figure.
compose nominal values 0.2 (-0.2) 0.2 (-0.2) 0
compose gain values 2 2 4 4 2
compose stop values 535.5e-9 535.5e-9 1035.5e-9 1035.5e-9 535.5e-9
compose strobe values 2 2 3 3 2
let found = nominal * 0
let read_margin = 1
let unresolved = 0
let unbracketed = 0
let index = 0
while index < 5
  let low = (nominal[index] - 0.06) / gain[index]
  let high = (nominal[index] + 0.06) / gain[index]
  let highs = 0
  let until = stop[index]
  let deciding = strobe[index]
  set node = "hi"
  if index = 1 or index = 3
    set node = "lo"
  end
  if index = 4
    set node = "fq"
  end
  repeat 5
    let mid = (low + high) / 2
    let half = mid / 2
    reset
    alter vfoutp dc = $&half
    alter vfoutn dc = $&half
    tran 10n $&until 0 10n
    meas tran strobe_end when v(rclk)=0.9 fall=$&deciding
    meas tran decision find v($node) at=$&until
    set ended = "$&strobe_end"
    set level = "$&decision"
    setplot const
    destroy all
    echo "running rsd_threshold: search $&index, residue $&mid V, decision $level V"
    let margin = until - $ended
    if margin < read_margin
      let read_margin = margin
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
  if highs = 0 or highs = 5
    let unbracketed = unbracketed + 1
  end
  let found[index] = gain[index] * (low + high) / 2
  let index = index + 1
end

* Report
let error_mv = (found - nominal) * 1000
let read_margin_ns = read_margin * 1e9
echo "running rsd_threshold: five searches done"
let a_hi = error_mv[0]
let a_lo = error_mv[1]
let b_hi = error_mv[2]
let b_lo = error_mv[3]
let final = error_mv[4]
echo "set_a_high_error_mv = $&a_hi"
echo "set_a_low_error_mv = $&a_lo"
echo "set_b_high_error_mv = $&b_hi"
echo "set_b_low_error_mv = $&b_lo"
echo "final_error_mv = $&final"
echo "read_margin_ns = $&read_margin_ns"
echo "unresolved_decisions = $&unresolved"
echo "unbracketed_searches = $&unbracketed"
.endc
.end
