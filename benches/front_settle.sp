* Front residue settling
.include $ROOT/netlist/front_mdac.spice
.include $ROOT/netlist/rsd_stage.spice

* Supplies and references from 1 ohm with 100 nF at the pins
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREFP vrefp_source 0 {vrefp}
RREFP vrefp_source vrefp 1
CREFP vrefp 0 100n
VREFN vrefn_source 0 {vrefn}
RREFN vrefn_source vrefn 1
CREFN vrefn 0 100n

* 0.6 V input from 50 ohm; the flash is forced to 2, so the residue is the worst 0.8 V
VINP vinp_source 0 {vcm+0.3}
RINP vinp_source vinp 50
VINN vinn_source 0 {vcm-0.3}
RINN vinn_source vinn 50
VSELIN selin 0 {vdd}
VSELOFF seloff 0 0

XLADDER vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vtr vtf vcm s2 s4 s8 s16 s32 s64 0 ladder
XMUX vinp vinn t8 t14 t2 selin seloff seloff ainp ainn vdda 0 input_mux
XBIAS ibf ibr ibref vdda 0 bias
XREF2 vrefp vrefn vr2 seloff seloff seloff seloff seloff selin ibref vdda 0 ref2

* Phases: track until P1E and P1 fall at 1 us, amplify from 1.005 us for 2 us
VP1 p1 0 pwl(0 {vdd} 1.002u {vdd} 1.0022u 0)
VP1E p1e 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
VP2 p2 0 pwl(0 0 1.005u 0 1.0052u {vdd} 3.005u {vdd} 3.0052u 0)
VC0N c0n 0 pwl(0 0 1.0005u 0 1.0007u {vdd})
VC1P c1p 0 0
VHI hi 0 {vdd}
VLO lo 0 0

XFRONT ainp ainn foutp foutn vr2 vrefn vtf vcm s2 s4 s8 s16 s32 s64 ibf
+ p1 p1e p2 c0n c1p hi hi hi hi hi lo lo lo lo lo lo hi
+ lo lo lo lo lo hi vdda 0 vddd 0 front_mdac

* The RSD stage in c0 P2 as its load: set A samples the residue and the comparators read it
XRSD foutp foutn routp routn vr2 vrefn vtr vcm t6 t8 t10 ibr
+ p1 p1e p2 p2e lo c0n lo lo lo lo lo lo rhi rlo rfq vdda 0 vddd 0 rsd_stage
VP2E p2e 0 pwl(0 0 1.005u 0 1.0052u {vdd} 3.005u {vdd} 3.0052u 0)

.control
set num_threads=1
* The analysis runs here and not from a .tran line, which batch mode would run a second time.
tran 0.5n 3.0u
let residue_diff = v(foutp) - v(foutn)
meas tran settled find residue_diff at=1.405u
meas tran final find residue_diff at=3.0u
let error = abs(settled - final) * 1000
let residue = final
echo "error_mv = $&error"
echo "residue_v = $&residue"
.endc
.end
