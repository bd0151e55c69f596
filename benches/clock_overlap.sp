* Clock generator non-overlap
.option num_threads=1

VDDD vddd 0 {vdd}

* 1 MHz bench clock, 1 ns edges through 50 ohm
VCLK clock_source 0 pulse(0 {vdd} 20n 1n 1n 499n 1000n)
RCLK clock_source clk 50

XDUT clk p1 p2 p1e p2e vddd 0 clockgen

* sixteen gate inputs on every phase
CP1 p1 0 40f
CP2 p2 0 40f
CP1E p1e 0 40f
CP2E p2e 0 40f

.control
set num_threads=1
save v(clk) v(p1) v(p2) v(p1e) v(p2e) v(vddd) i(VDDD)
tran 0.05n 1100n
let low = v(vddd)[0] * 0.1
let half = v(vddd)[0] * 0.5
set low = "$&low"
set half = "$&half"

* phase 2 falls and phase 1 rises after the clock rises at 1020 ns
meas tran p2_off when v(p2)=$low fall=1 td=1000n
meas tran p2e_off when v(p2e)=$low fall=1 td=1000n
meas tran p1_on when v(p1)=$low rise=1 td=1000n
meas tran p1e_on when v(p1e)=$low rise=1 td=1000n
meas tran p2_fall when v(p2)=$half fall=1 td=1000n
meas tran p2e_fall when v(p2e)=$half fall=1 td=1000n
meas tran p1_rise when v(p1)=$half rise=1 td=1000n
meas tran p1e_rise when v(p1e)=$half rise=1 td=1000n

* phase 1 falls and phase 2 rises after the clock falls at 520 ns
meas tran p1_off when v(p1)=$low fall=1 td=500n
meas tran p1e_off when v(p1e)=$low fall=1 td=500n
meas tran p2_on when v(p2)=$low rise=1 td=500n
meas tran p2e_on when v(p2e)=$low rise=1 td=500n
meas tran p1_fall when v(p1)=$half fall=1 td=500n
meas tran p1e_fall when v(p1e)=$half fall=1 td=500n
meas tran p2_rise when v(p2)=$half rise=1 td=500n
meas tran p2e_rise when v(p2e)=$half rise=1 td=500n

* gaps between 10% crossings, the early copies included
let gap_rise = min(p1_on, p1e_on) - max(p2_off, p2e_off)
let gap_fall = min(p2_on, p2e_on) - max(p1_off, p1e_off)
let gap_ns = min(gap_rise, gap_fall) * 1e9

* early fall and rise alignment at mid-supply
let early1 = (p1_fall - p1e_fall) * 1e9
let early2 = (p2_fall - p2e_fall) * 1e9
let early_ns = min(early1, early2)
let early_max_ns = max(early1, early2)
let lead1 = (p1_rise - p1e_rise) * 1e9
let lead2 = (p2_rise - p2e_rise) * 1e9
let rise_lead_min_ns = min(lead1, lead2)
let rise_lead_max_ns = max(lead1, lead2)

* early falls after the clock edges, at mid-supply
* The controller's switch enables must settle inside this delay (flow/controller.sdc).
meas tran clock_rise when v(clk)=$half rise=1 td=1000n
meas tran clock_fall when v(clk)=$half fall=1 td=500n
let after_rise = (p2e_fall - clock_rise) * 1e9
let after_fall = (p1e_fall - clock_fall) * 1e9
let early_delay_ns = min(after_rise, after_fall)

* supply over one full period
meas tran supply_charge integ i(VDDD) from=90n to=1090n
let supply_ua = -supply_charge / 1u * 1e6

echo "running clock_overlap: edges measured"
echo "gap_ns = $&gap_ns"
echo "early_ns = $&early_ns"
echo "early_max_ns = $&early_max_ns"
echo "rise_lead_min_ns = $&rise_lead_min_ns"
echo "rise_lead_max_ns = $&rise_lead_max_ns"
echo "early_delay_ns = $&early_delay_ns"
echo "supply_ua = $&supply_ua"
.endc
.end
