* Comparator offset at the flash threshold
.option num_threads=1

VDDA vdda 0 {vdd}

* clock through a standard-cell driver
VCLK clock_source 0 pulse(0 {vdd} 5n 0.2n 0.2n 8n 40n)
XCLKBUF clock_source 0 0 vdda vdda clk sky130_fd_sc_hd__buf_2

* references on the +0.1 V tap pair, decoupled ladder taps (35 kohm, 0.5 pF)
VREFP refp_source 0 0.95
VREFN refn_source 0 0.85
RREFP refp_source refp 35k
RREFN refn_source refn 35k
CREFP refp 0 0.5p
CREFN refn 0 0.5p

* inputs from the mux (1 kohm, 0.5 pF), common mode 0.9 V
VINP inp_source 0 0.95
VINN inn_source 0 0.85
RINP inp_source inp 1k
RINN inn_source inn 1k
CINP inp 0 0.5p
CINN inn 0 0.5p

XDUT inp inn refp refn clk q qb vdda 0 comparator

* next stage, three gate inputs a side
XLQ1 q 0 0 vdda vdda lq1 sky130_fd_sc_hd__inv_1
XLQ2 q 0 0 vdda vdda lq2 sky130_fd_sc_hd__inv_1
XLQ3 q 0 0 vdda vdda lq3 sky130_fd_sc_hd__inv_1
XLB1 qb 0 0 vdda vdda lb1 sky130_fd_sc_hd__inv_1
XLB2 qb 0 0 vdda vdda lb2 sky130_fd_sc_hd__inv_1
XLB3 qb 0 0 vdda vdda lb3 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(q) v(qb)

* bisect the input over +/-60 mV around the 0.1 V threshold
let low = -0.06
let high = 0.06
let undecided = 0
let step = 0
while step < 14
  let middle = (low + high) / 2
  let plus = 0.9 + (0.1 + middle) / 2
  let minus = 0.9 - (0.1 + middle) / 2
  alter VINP dc = $&plus
  alter VINN dc = $&minus
  tran 0.02n 16n
  let last = length(v(q)) - 1
  let qend = v(q)[last]
  let qbend = v(qb)[last]
  if abs(qend - qbend) < 0.5
    let undecided = undecided + 1
  end
  if qend > qbend
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end

let offset_mv = (low + high) / 2 * 1000
echo "running comparator_offset: 14 steps, $&undecided undecided"
echo "undecided_steps = $&undecided"
echo "offset_mv = $&offset_mv"
.endc
.end
