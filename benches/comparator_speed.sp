* Comparator decision time at 1 mV overdrive
.option num_threads=1
.param rin=1k cin=0.5p rref=35k cref=0.5p

VDDA vdda 0 {vdd}
VDUT vdut 0 {vdd}

* clock through a standard-cell driver, windows at 5 ns and 405 ns
* The second window comes 400 ns later so that the taps recover from the first kickback.
VCLK clock_source 0 pulse(0 {vdd} 5n 0.2n 0.2n 8n 400n)
XCLKBUF clock_source 0 0 vdda vdda clk sky130_fd_sc_hd__buf_2

* references from decoupled ladder taps, inputs from the mux or an OTA
VREFP refp_source 0 1.0
VREFN refn_source 0 0.8
RREFP refp_source refp {rref}
RREFN refn_source refn {rref}
CREFP refp 0 {cref}
CREFN refn 0 {cref}

* inputs with a preset step that sets the latch the other way in the first window
VINP inp_level 0 0.95
VINN inn_level 0 0.75
VPREP inp_source inp_level pulse(0 0 20n 1n 1n 1u 2u)
VPREN inn_source inn_level pulse(0 0 20n 1n 1n 1u 2u)
RINP inp_source inp {rin}
RINN inn_source inn {rin}
CINP inp 0 {cin}
CINN inn 0 {cin}

XDUT inp inn refp refn clk q qb vdut 0 comparator

* next stage, three gate inputs a side
XLQ1 q 0 0 vdda vdda lq1 sky130_fd_sc_hd__inv_1
XLQ2 q 0 0 vdda vdda lq2 sky130_fd_sc_hd__inv_1
XLQ3 q 0 0 vdda vdda lq3 sky130_fd_sc_hd__inv_1
XLB1 qb 0 0 vdda vdda lb1 sky130_fd_sc_hd__inv_1
XLB2 qb 0 0 vdda vdda lb2 sky130_fd_sc_hd__inv_1
XLB3 qb 0 0 vdda vdda lb3 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(q) v(qb) v(clk) v(vdda) i(VDUT)

* keep every working vector in the constant plot
foreach name expected charge idle half common threshold low high step middle plus minus trip error_mv slowest preset preset_minus last correct delay decision_worst wrong
  let $name = 0
end

op
let half = v(vdda) / 2
set half = "$&half"
destroy all

* RSD point, then the flash's widest and narrowest thresholds
foreach point 1 2 3
  if $point = 1
    set error_name = rsd_threshold_error_mv
    set delay_name = rsd_decision_ns
    let common = 0.85
    let threshold = 0.2
    alter VREFP dc = 1.0
    alter VREFN dc = 0.8
  end
  if $point = 2
    set error_name = flash_wide_threshold_error_mv
    set delay_name = flash_wide_decision_ns
    let common = 0.9
    let threshold = 0.5
    alter VREFP dc = 1.15
    alter VREFN dc = 0.65
  end
  if $point = 3
    set error_name = flash_narrow_threshold_error_mv
    set delay_name = flash_narrow_decision_ns
    let common = 0.9
    let threshold = 0.1
    alter VREFP dc = 0.95
    alter VREFN dc = 0.85
  end
  alter @VPREP[pulse] = [ 0 0 20n 1n 1n 1u 2u ]
  alter @VPREN[pulse] = [ 0 0 20n 1n 1n 1u 2u ]

  * find the trip point by bisection
  let low = threshold - 0.1
  let high = threshold + 0.1
  let step = 0
  while step < 14
    let middle = (low + high) / 2
    let plus = common + middle / 2
    let minus = common - middle / 2
    alter VINP dc = $&plus
    alter VINN dc = $&minus
    tran 0.02n 16n
    let last = length(v(q)) - 1
    if v(q)[last] > v(qb)[last]
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let trip = (low + high) / 2
  let error_mv = (trip - threshold) * 1000
  echo "$error_name = $&error_mv"

  * time 1 mV either side of the trip point from the opposite state
  let slowest = 0
  foreach sign 1 -1
    let plus = common + (trip + $sign * 0.001) / 2
    let minus = common - (trip + $sign * 0.001) / 2
    let preset = -0.1 * $sign
    let preset_minus = 0.1 * $sign
    alter VINP dc = $&plus
    alter VINN dc = $&minus
    alter @VPREP[pulse] = [ $&preset 0 20n 1n 1n 1u 2u ]
    alter @VPREN[pulse] = [ $&preset_minus 0 20n 1n 1n 1u 2u ]
    tran 0.02n 420n
    meas tran clock_edge when v(clk)=$half rise=2
    if $sign > 0
      meas tran output_edge when v(q)=$half rise=1 td=400n
    else
      meas tran output_edge when v(qb)=$half rise=1 td=400n
    end
    meas tran supply_charge integ i(VDUT) from=300n to=400n
    let idle = -supply_charge / 100n
    meas tran supply_charge integ i(VDUT) from=400n to=420n
    let charge = -supply_charge - idle * 20n
    let last = length(v(q)) - 1
    let correct = (v(q)[last] gt v(qb)[last]) eq ($sign gt 0)
    if correct
      let delay = (output_edge - clock_edge) * 1e9
      if delay > slowest
        let slowest = delay
      end
    else
      let wrong = wrong + 1
    end
    destroy all
  end
  echo "$delay_name = $&slowest"
  if slowest > decision_worst
    let decision_worst = slowest
  end
end

* check full-scale inputs on both sides of each threshold
alter @VPREP[pulse] = [ 0 0 20n 1n 1n 1u 2u ]
alter @VPREN[pulse] = [ 0 0 20n 1n 1n 1u 2u ]
foreach case 1 2 3 4 5 6
  if $case = 1
    alter VREFP dc = 1.0
    alter VREFN dc = 0.8
    alter VINP dc = 1.25
    alter VINN dc = 0.45
    let expected = 1
  end
  if $case = 2
    alter VINP dc = 0.45
    alter VINN dc = 1.25
    let expected = 0
  end
  if $case = 3
    alter VREFP dc = 1.15
    alter VREFN dc = 0.65
    alter VINP dc = 1.3
    alter VINN dc = 0.5
    let expected = 1
  end
  if $case = 4
    alter VINP dc = 0.5
    alter VINN dc = 1.3
    let expected = 0
  end
  if $case = 5
    alter VREFP dc = 0.65
    alter VREFN dc = 1.15
    alter VINP dc = 1.3
    alter VINN dc = 0.5
    let expected = 1
  end
  if $case = 6
    alter VINP dc = 0.5
    alter VINN dc = 1.3
    let expected = 0
  end
  tran 0.02n 16n
  let last = length(v(q)) - 1
  let correct = (v(q)[last] gt v(qb)[last]) eq expected
  if correct = 0
    let wrong = wrong + 1
  end
  destroy all
end

echo "running comparator_speed: three points and six full-scale cases done"
let charge_fc = charge * 1e15
let idle_na = idle * 1e9
let current_2mhz_ua = charge * 2e6 * 1e6
echo "charge_fc = $&charge_fc"
echo "idle_na = $&idle_na"
echo "current_2mhz_ua = $&current_2mhz_ua"
echo "wrong_decisions = $&wrong"
echo "decision_ns = $&decision_worst"
.endc
.end
