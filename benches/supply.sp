* Whole converter supply current
.include $ROOT/netlist/flash.spice
.include $ROOT/netlist/front_mdac.spice
.include $ROOT/netlist/rsd_stage.spice
.include $ROOT/netlist/strobes.spice
.include $ROOT/netlist/kunpipe.spice

* Supplies, references from 1 ohm with 100 nF at the pins, input 0.23 V from 50 ohm
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREFP vrefp_source 0 {vrefp}
RREFP vrefp_source vrefp 1
CREFP vrefp 0 100n
VREFN vrefn_source 0 {vrefn}
RREFN vrefn_source vrefn 1
CREFN vrefn 0 100n
VINP vinp_source 0 {vcm+0.115}
RINP vinp_source vinp 50
VINN vinn_source 0 {vcm-0.115}
RINN vinn_source vinn 50

* Pins with 1 ns edges and the clock through 50 ohm
* Each pin steps once after the operating point so that the controller sees an event.
VCLK clk_source 0 pulse(0 {vdd} 50n 1n 1n 499n 1u)
RCLK clk_source clk 50
VRESET_N reset_n 0 pwl(0 {vdd} 1n {vdd} 2n 0 10n 0 11n {vdd})
VSTART start 0 pwl(0 0 3n 0 4n {vdd})
VTRIM_LOAD trim_load 0 pwl(0 0 20n 0 21n {vdd})
VCAL cal 0 0
VSEL1 cal_sel1 0 0
VSEL0 cal_sel0 0 0
VTO5 trim_offset5 0 pwl(0 0 2n 0 3n {vdd})
VTO4 trim_offset4 0 0
VTO3 trim_offset3 0 0
VTO2 trim_offset2 0 0
VTO1 trim_offset1 0 0
VTO0 trim_offset0 0 0
VTR5 trim_ref5 0 pwl(0 0 2n 0 3n {vdd})
VTR4 trim_ref4 0 0
VTR3 trim_ref3 0 0
VTR2 trim_ref2 0 0
VTR1 trim_ref1 0 0
VTR0 trim_ref0 0 0

XDUT vdda 0 vddd 0 vinp vinn vrefp vrefn clk reset_n start cal cal_sel1 cal_sel0
+ trim_offset5 trim_offset4 trim_offset3 trim_offset2 trim_offset1 trim_offset0
+ trim_ref5 trim_ref4 trim_ref3 trim_ref2 trim_ref1 trim_ref0 trim_load
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 fine2 fine1 fine0 done cal_done
+ tq5 tq4 tq3 tq2 tq1 tq0 rq5 rq4 rq3 rq2 rq1 rq0 kunpipe

.options klu method=gear reltol=1e-3
.save i(VDDA) i(VDDD) v(xdut.fclk) v(xdut.rclk) v(xdut.xfront.top) v(xdut.xfront.trk)
+ v(xdut.xrsd.at) v(xdut.xrsd.bt) v(xdut.xrsd.aa) v(xdut.xrsd.ba) v(xdut.xrsd.af) v(xdut.xrsd.ar) v(xdut.xrsd.br)
+ v(xdut.xrsd.hold) v(reset_n)

.control
set num_threads=1
set xtrtol=3
* The analysis runs here and not from a .tran line, which batch mode would run a second time.
tran 10n 20.1u
meas tran ia avg i(VDDA) from=10.05u to=20.05u
meas tran id avg i(VDDD) from=10.05u to=20.05u
let idd = -(ia + id) * 1e6
let idda = -ia * 1e6
let iddd = -id * 1e6
echo "idd_ua = $&idd"
echo "idda_ua = $&idda"
echo "iddd_ua = $&iddd"

* Strobes, switch gates and the summing-node hold for the margin script
set wr_singlescale
set wr_vecnames
wrdata strobes.txt v(xdut.fclk) v(xdut.rclk) v(xdut.xfront.top) v(xdut.xfront.trk) v(xdut.xrsd.at) v(xdut.xrsd.bt) v(xdut.xrsd.aa) v(xdut.xrsd.ba) v(xdut.xrsd.af) v(xdut.xrsd.ar) v(xdut.xrsd.br) v(xdut.xrsd.hold) v(reset_n)
.endc
.end
