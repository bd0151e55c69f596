* Front array summing-node parasitics

* Supplies, inputs and ladder taps
vdda vdda 0 {vdd}
vainp ainp 0 {vcm}
vainn ainn 0 {vcm}
voutp outp 0 {vcm}
voutn outn 0 {vcm}
vvr2 vr2 0 {(vrefp - vrefn)/2}
vvrefn vrefn 0 {vrefn}
vvtf vtf 0 {vrefn + 6*(vrefp - vrefn)/16}
vs2 s2 0 {vrefn + 2*(vrefp - vrefn)/16}
vs4 s4 0 {vrefn + 4*(vrefp - vrefn)/16}
vs8 s8 0 {vrefn + 8*(vrefp - vrefn)/16}
vs16 s16 0 {vrefn + 10*(vrefp - vrefn)/16}
vs32 s32 0 {vrefn + 12*(vrefp - vrefn)/16}
vs64 s64 0 {vrefn + 14*(vrefp - vrefn)/16}

* Tracking with the top plates released, so every bottom plate is driven
vhi hi 0 {vdd}
vlo lo 0 0

* Summing nodes near their amplify level
vsump sump 0 dc 0.45 ac 0
vsumn sumn 0 dc 0.45 ac 0

xarray ainp ainn outp outn sump sumn vr2 vrefn vtf s2 s4 s8 s16 s32 s64
+ hi lo lo hi lo hi lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo hi hi hi hi hi hi vdda 0 front_array

.control
set num_threads=1

* Each side in turn. The sources behind that side's bottom plates move with
* its summing node, so the units carry no current and only the capacitance
* to fixed nodes is measured.
alter @vsump[acmag] = 1
alter @vainp[acmag] = 1
alter @vvrefn[acmag] = 1
ac lin 1 1meg 1meg
let sump_ff = -1e15*imag(i(vsump))/(2*pi*1e6)
set sump_value = $&sump_ff

alter @vsump[acmag] = 0
alter @vainp[acmag] = 0
alter @vvrefn[acmag] = 0
alter @vsumn[acmag] = 1
alter @vainn[acmag] = 1
alter @vs2[acmag] = 1
alter @vs4[acmag] = 1
alter @vs8[acmag] = 1
alter @vs16[acmag] = 1
alter @vs32[acmag] = 1
alter @vs64[acmag] = 1
ac lin 1 1meg 1meg
let sumn_parasitic_ff = -1e15*imag(i(vsumn))/(2*pi*1e6)
let sump_parasitic_ff = $sump_value

* Larger side
let summing_parasitic_ff = sump_parasitic_ff
if sumn_parasitic_ff > sump_parasitic_ff
  let summing_parasitic_ff = sumn_parasitic_ff
end
print sump_parasitic_ff sumn_parasitic_ff summing_parasitic_ff
quit
.endc
.end
