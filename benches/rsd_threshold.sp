* RSD comparator thresholds inside the stage
.include $ROOT/netlist/rsd_stage.spice
.include $ROOT/netlist/strobes.spice
.param residue=0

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
VFOUTP foutp_source 0 {vrefn+0.35+residue/2}
RFOUTP foutp_source foutp 200
VFOUTN foutn_source 0 {vrefn+0.35-residue/2}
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
VCLK clock_source 0 pulse(0 {vdd} 50n 1n 1n 499n 1u)
RCLK clock_source clk 50
XCLOCKS clk p1 p2 p1e p2e vddd 0 clockgen
XSTROBES p1 p2 p1e p2e low fclk rclk vddd 0 strobes
VC0N c0n 0 pwl(0 0 551.1n 0 551.2n {vdd} 1551.1n {vdd} 1551.2n 0)
VRUN ra_amp1 0 pwl(0 0 1051.1n 0 1051.2n {vdd})
VRBS rb_smp1 0 pwl(0 0 1051.1n 0 1051.2n {vdd})
VRUNP run_p 0 pwl(0 0 1051.1n 0 1051.2n {vdd})
VAMPR amp_r 0 pwl(0 0 1051.1n 0 1051.2n {vdd})
VRAS ra_smpr2 0 pwl(0 0 1551.1n 0 1551.2n {vdd})
VRBA rb_amp2 0 pwl(0 0 1551.1n 0 1551.2n {vdd})

* Search each flip point on the front residue: set A decides on 2 r0 in c1 P1, set B on 4 r0
* in c1 P2, and the final comparator on 2 r0 in c1 P1
* Gear with a tight truncation error: trap at its default tolerance stepped over the start of
* a regeneration and resolved some comparators the wrong way.
.options method=gear trtol=1

.control
set num_threads=1
compose nominal values 0.2 (-0.2) 0.2 (-0.2) 0
compose gain values 2 2 4 4 2
compose stop values 1.6u 1.6u 2.1u 2.1u 1.6u
let found = nominal * 0
let index = 0
while index < 5
  let low = (nominal[index] - 0.08) / gain[index]
  let high = (nominal[index] + 0.08) / gain[index]
  let until = stop[index]
  let probe = until - 20n
  set node = "hi"
  if index = 1 or index = 3
    set node = "lo"
  end
  if index = 4
    set node = "fq"
  end
  repeat 6
    let mid = (low + high) / 2
    alterparam residue = $&mid
    reset
    tran 10n $&until
    meas tran decision find v($node) at=$&probe
    set level = "$&decision"
    setplot const
    destroy all
    if $level > 0.9
      let high = mid
    else
      let low = mid
    end
  end
  let found[index] = gain[index] * (low + high) / 2
  let index = index + 1
end
let error_mv = (found - nominal) * 1000
let worst = vecmax(abs(error_mv[0,3]))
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
echo "threshold_error_mv = $&worst"
.endc
.end
