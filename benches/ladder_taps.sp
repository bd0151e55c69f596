* Ladder tap levels
.option num_threads=1

* reference pins, 1 ohm and 100 nF
VREFPS refp_source 0 {vrefp}
VREFNS refn_source 0 {vrefn}
RREFP refp_source vrefp 1
RREFN refn_source vrefn 1
CREFP vrefp 0 100n
CREFN vrefn 0 100n

XLADDER vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ vtr vtf vcm s2 s4 s8 s16 s32 s64 0 ladder

* tap probes
ITEST 0 t8 0
ITESTCM 0 vcm 0

.control
set num_threads=1
op
echo "running ladder_taps: operating point done"

* compare each tap with its ideal level
let top = v(refp_source)
let bottom = v(refn_source)
let coarse = (top - bottom) / 16
let fine = (top - bottom) / 80
let worst = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let error = abs(v(t$k) - bottom - $k*coarse)
  if error > worst
    let worst = error
  end
end

* fine string taps
let error = abs(v(vtr) - bottom - 15*fine)
if error > worst
  let worst = error
end
let error = abs(v(vtf) - bottom - 30*fine)
if error > worst
  let worst = error
end
let error = abs(v(vcm) - bottom - 35*fine)
if error > worst
  let worst = error
end
foreach k 2 4 8 16 32 64
  let error = abs(v(s$k) - bottom - $k*fine)
  if error > worst
    let worst = error
  end
end

* largest main segment deviation
let segment = abs(v(t1) - v(vrefn) - coarse) / coarse
let segment_worst = segment
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let upper = $k + 1
  set upper = "$&upper"
  let segment = abs(v(t$upper) - v(t$k) - coarse) / coarse
  if segment > segment_worst
    let segment_worst = segment
  end
end
let segment = abs(v(vrefp) - v(t15) - coarse) / coarse
if segment > segment_worst
  let segment_worst = segment
end
let segment_error_pct = segment_worst * 100

* each inner main segment, signed
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let upper = $k + 1
  set upper = "$&upper"
  let segment_pct = 100 * (v(t$upper) - v(t$k) - coarse) / coarse
  echo "segment{$k}_pct = $&segment_pct"
end
echo "segment_error_pct = $&segment_error_pct"
let tap_error_mv = worst * 1000
let t8_v = v(t8)
let vcm_v = v(vcm)
let refp_ua = -i(VREFPS) * 1e6
let refn_ua = i(VREFNS) * 1e6
echo "t8_v = $&t8_v"
echo "vcm_v = $&vcm_v"
echo "tap_error_mv = $&tap_error_mv"
echo "refp_current_ua = $&refp_ua"
echo "refn_current_ua = $&refn_ua"

* mid-tap Thevenin resistance
tf v(t8) ITEST
let tap_ohm = output_impedance_at_v(t8)
echo "tap_ohm = $&tap_ohm"
tf v(vcm) ITESTCM
let vcm_ohm = output_impedance_at_v(vcm)
echo "vcm_ohm = $&vcm_ohm"
.endc
.end
