* Front offset at the converter input
.include $ROOT/netlist/front_mdac.spice

* Supplies and references from 1 ohm with 100 nF at the pins
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREFP vrefp_source 0 {vrefp}
RREFP vrefp_source vrefp 1
CREFP vrefp 0 100n
VREFN vrefn_source 0 {vrefn}
RREFN vrefn_source vrefn 1
CREFN vrefn 0 100n

* Both inputs on the mid tap and the flash forced to 0, so the residue is four times the offset
VINP vinp_source 0 {vcm}
RINP vinp_source vinp 50
VINN vinn_source 0 {vcm}
RINN vinn_source vinn 50
VSELIN selin 0 {vdd}
VSELOFF seloff 0 0

XLADDER vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vtr vtf vcm s2 s4 s8 s16 s32 s64 0 ladder
XMUX vinp vinn t8 t14 t2 seloff selin seloff ainp ainn vdda 0 input_mux
XBIAS ibf ibr ibref vdda 0 bias
XREF2 vrefp vrefn vr2 seloff seloff seloff seloff seloff selin ibref vdda 0 ref2

* Phases: track until P1E and P1 fall at 1 us, amplify from 1.005 us for 2 us.
* The offset DAC sits at code 32, half a step (0.5 mV) above its centre, in every sample.
VP1 p1 0 pwl(0 {vdd} 1.002u {vdd} 1.0022u 0)
VP1E p1e 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
VP2 p2 0 pwl(0 0 1.005u 0 1.0052u {vdd} 3.005u {vdd} 3.0052u 0)
VC0N c0n 0 pwl(0 0 1.0005u 0 1.0007u {vdd})
VC1P c1p 0 0
VHI hi 0 {vdd}
VLO lo 0 0

XFRONT ainp ainn foutp foutn vr2 vrefn vtf vcm s2 s4 s8 s16 s32 s64 ibf
+ p1 p1e p2 c0n c1p hi hi hi lo lo lo lo lo lo hi hi hi
+ lo lo lo lo lo hi vdda 0 vddd 0 front_mdac

* Set A of the RSD stage samples the residue as its load
XSETA foutp foutn routp routn rsump rsumn vr2 vrefn vtr
+ p2 lo lo p2 lo lo lo lo lo lo lo lo lo lo lo lo lo hi vdda 0 rsd_array
CWOP routp 0 40f
CWON routn 0 40f

.control
set num_threads=1
* The analysis runs here and not from a .tran line, which batch mode would run a second time.
tran 0.5n 1.5u
let residue_diff = v(foutp) - v(foutn)
meas tran residue find residue_diff at=1.495u
let offset = residue / 4 * 1000
echo "offset_mv = $&offset"
.endc
.end
