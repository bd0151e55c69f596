* Capacitor ratios of the MDAC arrays
.option num_threads=1

* Supplies and levels
vdda vdda 0 {vdd}
vvr2 vr2 0 dc {vrefp - vrefn} ac 0
vvrefn vrefn 0 {vrefn}
vinp ainp 0 {vcm}
vinn ainn 0 {vcm}
vfront front_out 0 {vrefn + 7*(vrefp - vrefn)/16}

* Stage outputs, driven to read the feedback units
voutp outp 0 dc {vrefn + 7*(vrefp - vrefn)/16} ac 0
voutn outn 0 dc {vrefn + 7*(vrefp - vrefn)/16} ac 0

* Summing nodes held at their amplify-phase level, where the current is read
vfront_sump front_sump 0 0.45
vfront_sumn front_sumn 0 0.45
vrsd_sump rsd_sump 0 0.45
vrsd_sumn rsd_sumn 0 0.45

* Top-plate levels at T6 and T3
vvtf vtf 0 {vrefn + 6*(vrefp - vrefn)/16}
vvtr vtr 0 {vrefn + 3*(vrefp - vrefn)/16}

* Offset DAC taps, 10 mV a unit above VREFN
vs2 s2 0 dc {vrefn + 2*(vrefp - vrefn)/80} ac 0
vs4 s4 0 dc {vrefn + 4*(vrefp - vrefn)/80} ac 0
vs8 s8 0 dc {vrefn + 8*(vrefp - vrefn)/80} ac 0
vs16 s16 0 dc {vrefn + 16*(vrefp - vrefn)/80} ac 0
vs32 s32 0 dc {vrefn + 32*(vrefp - vrefn)/80} ac 0
vs64 s64 0 dc {vrefn + 64*(vrefp - vrefn)/80} ac 0

* Front controls: amplify phase, every unit at +1, offset code 0
vtrk trk 0 0
vtrkb trkb 0 {vdd}
vtop top 0 0
vtopb topb 0 {vdd}
vampf ampf 0 {vdd}
vampfb ampfb 0 0
vfront_u1h u1h 0 {vdd}
vfront_u1hb u1hb 0 0
vfront_u1l u1l 0 {vdd}
vfront_u1lb u1lb 0 0
vfront_u2h u2h 0 {vdd}
vfront_u2hb u2hb 0 0
vfront_u2l u2l 0 {vdd}
vfront_u2lb u2lb 0 0
vfront_u3h u3h 0 {vdd}
vfront_u3hb u3hb 0 0
vfront_u3l u3l 0 {vdd}
vfront_u3lb u3lb 0 0
* Offset DAC bits, each as its switch pair sees it while amplifying (OX low for a set bit)
vox0 ox0 0 {vdd}
voxb0 oxb0 0 0
vox1 ox1 0 {vdd}
voxb1 oxb1 0 0
vox2 ox2 0 {vdd}
voxb2 oxb2 0 0
vox3 ox3 0 {vdd}
voxb3 oxb3 0 0
vox4 ox4 0 {vdd}
voxb4 oxb4 0 0
vox5 ox5 0 {vdd}
voxb5 oxb5 0 0

* RSD controls: set A amplifies at +1, set B top plates held
vaf af 0 0
var ar 0 0
vacf acf 0 {vdd}
vat at 0 0
vaa aa 0 {vdd}
vrsd_ah ah 0 {vdd}
vrsd_ahb ahb 0 0
vrsd_al al 0 {vdd}
vrsd_alb alb 0 0
vbr br 0 0
vbcf bcf 0 {vdd}
vbt bt 0 {vdd}
vba ba 0 0
vrsd_bh bh 0 {vdd}
vrsd_bhb bhb 0 0
vrsd_bl bl 0 {vdd}
vrsd_blb blb 0 0
vhold hold 0 0

* Arrays
xfront ainp ainn outp outn front_sump front_sumn vr2 vrefn vtf s2 s4 s8 s16 s32 s64
+ trk trkb top topb ampf ampfb u1h u1hb u1l u1lb u2h u2hb u2l u2lb u3h u3hb u3l u3lb
+ ox0 ox1 ox2 ox3 ox4 ox5 oxb0 oxb1 oxb2 oxb3 oxb4 oxb5 vdda 0 front_array
xrsd front_out front_out outp outn rsd_sump rsd_sumn vr2 vrefn vtr
+ af ar acf at aa ah ahb al alb br bcf bt ba bh bhb bl blb hold vdda 0 rsd_array

.control
set num_threads=1

* Logic level
op
let level = v(vdda)
set high = "$&level"
echo "running cap_ratio: switch level $high V"

* Readings, kept in the constants plot across runs
* A DAC code is read on four switch states: +1 (both halves high), -1, half a alone, half b alone.
* Differences between states cancel whatever the other units and the switches add.
setplot const
let front_feedback = 0 * vector(2)
let front_code_p = 0 * vector(12)
let front_code_n = 0 * vector(12)
let front_offset_base = 0 * vector(2)
let front_offset_p = 0 * vector(6)
let front_offset_n = 0 * vector(6)
let rsd_feedback = 0 * vector(4)
let rsd_code_p = 0 * vector(8)
let rsd_code_n = 0 * vector(8)
compose code_high values 1 0 0 1
compose code_low values 1 0 1 0
set frequency = 100k

* Front feedback units, from the outputs
alter voutp acmag = 1
alter voutn acmag = 1
ac lin 1 $frequency $frequency
let const.front_feedback[0] = imag(i(vfront_sump)) / (2 * pi * real(frequency))
let const.front_feedback[1] = imag(i(vfront_sumn)) / (2 * pi * real(frequency))
alter voutp acmag = 0
alter voutn acmag = 0

* Front DAC units, from VR2
alter vvr2 acmag = 1
foreach unit 1 2 3
  foreach code 0 1 2 3
    let level_high = const.code_high[$code] * $high
    let level_low = const.code_low[$code] * $high
    let level_high_bar = $high - level_high
    let level_low_bar = $high - level_low
    alter vfront_u{$unit}h dc = $&level_high
    alter vfront_u{$unit}hb dc = $&level_high_bar
    alter vfront_u{$unit}l dc = $&level_low
    alter vfront_u{$unit}lb dc = $&level_low_bar
    ac lin 1 $frequency $frequency
    let index = 4 * ($unit - 1) + $code
    let const.front_code_p[index] = imag(i(vfront_sump)) / (2 * pi * real(frequency))
    let const.front_code_n[index] = imag(i(vfront_sumn)) / (2 * pi * real(frequency))
  end
  alter vfront_u{$unit}h dc = $high
  alter vfront_u{$unit}hb dc = 0
  alter vfront_u{$unit}l dc = $high
  alter vfront_u{$unit}lb dc = 0
end
alter vvr2 acmag = 0

* Front offset DAC, from the taps
* A clear bit (OX high) puts the positive sub-unit on its tap and the negative one on VREFN.
foreach tap vs2 vs4 vs8 vs16 vs32 vs64
  alter $tap acmag = 1
end
foreach bit 0 1 2 3 4 5
  alter vox$bit dc = 0
  alter voxb$bit dc = $high
end
ac lin 1 $frequency $frequency
let const.front_offset_base[0] = imag(i(vfront_sump)) / (2 * pi * real(frequency))
let const.front_offset_base[1] = imag(i(vfront_sumn)) / (2 * pi * real(frequency))
foreach bit 0 1 2 3 4 5
  alter vox$bit dc = $high
  alter voxb$bit dc = 0
  ac lin 1 $frequency $frequency
  let const.front_offset_p[$bit] = imag(i(vfront_sump)) / (2 * pi * real(frequency)) - const.front_offset_base[0]
  let const.front_offset_n[$bit] = const.front_offset_base[1] - imag(i(vfront_sumn)) / (2 * pi * real(frequency))
  alter vox$bit dc = 0
  alter voxb$bit dc = $high
end
foreach tap vs2 vs4 vs8 vs16 vs32 vs64
  alter $tap acmag = 0
end

* RSD sets in turn, the other set's top plates held at VTR
foreach set 0 1
  if $set = 0
    alter vaa dc = $high
    alter vat dc = 0
    alter vba dc = 0
    alter vbt dc = $high
    set dac = rsd_a
  else
    alter vaa dc = 0
    alter vat dc = $high
    alter vba dc = $high
    alter vbt dc = 0
    set dac = rsd_b
  end

  alter voutp acmag = 1
  alter voutn acmag = 1
  ac lin 1 $frequency $frequency
  let const.rsd_feedback[2 * $set] = imag(i(vrsd_sump)) / (2 * pi * real(frequency))
  let const.rsd_feedback[2 * $set + 1] = imag(i(vrsd_sumn)) / (2 * pi * real(frequency))
  alter voutp acmag = 0
  alter voutn acmag = 0

  alter vvr2 acmag = 1
  foreach code 0 1 2 3
    let level_high = const.code_high[$code] * $high
    let level_low = const.code_low[$code] * $high
    let level_high_bar = $high - level_high
    let level_low_bar = $high - level_low
    alter v{$dac}h dc = $&level_high
    alter v{$dac}hb dc = $&level_high_bar
    alter v{$dac}l dc = $&level_low
    alter v{$dac}lb dc = $&level_low_bar
    ac lin 1 $frequency $frequency
    let index = 4 * $set + $code
    let const.rsd_code_p[index] = imag(i(vrsd_sump)) / (2 * pi * real(frequency))
    let const.rsd_code_n[index] = imag(i(vrsd_sumn)) / (2 * pi * real(frequency))
  end
  alter vvr2 acmag = 0
end

* Ratio errors in percent
setplot const
let units = 0 * vector(10)
let halves = 0 * vector(20)
let offsets = 0 * vector(12)
let checked = 0

* Front units over their feedback unit, halves over half of it
foreach unit 1 2 3
  let base = 4 * ($unit - 1)
  let unit_p = front_code_p[base] - front_code_p[base + 1]
  let unit_n = front_code_n[base + 1] - front_code_n[base]
  let half_pa = front_code_p[base + 2] - front_code_p[base + 1]
  let half_pb = front_code_p[base + 3] - front_code_p[base + 1]
  let half_na = front_code_n[base + 2] - front_code_n[base]
  let half_nb = front_code_n[base + 3] - front_code_n[base]
  let error_unit_p = 100 * (unit_p / front_feedback[0] - 1)
  let error_unit_n = 100 * (unit_n / front_feedback[1] - 1)
  let error_pa = 100 * (2 * half_pa / front_feedback[0] - 1)
  let error_pb = 100 * (2 * half_pb / front_feedback[0] - 1)
  let error_na = 100 * (2 * half_na / front_feedback[1] - 1)
  let error_nb = 100 * (2 * half_nb / front_feedback[1] - 1)
  echo "front_unit{$unit}p_ratio_pct = $&error_unit_p"
  echo "front_unit{$unit}n_ratio_pct = $&error_unit_n"
  echo "front_half{$unit}pa_ratio_pct = $&error_pa"
  echo "front_half{$unit}pb_ratio_pct = $&error_pb"
  echo "front_half{$unit}na_ratio_pct = $&error_na"
  echo "front_half{$unit}nb_ratio_pct = $&error_nb"
  let units[2 * ($unit - 1)] = error_unit_p
  let units[2 * ($unit - 1) + 1] = error_unit_n
  let halves[4 * ($unit - 1)] = error_pa
  let halves[4 * ($unit - 1) + 1] = error_pb
  let halves[4 * ($unit - 1) + 2] = error_na
  let halves[4 * ($unit - 1) + 3] = error_nb
  let checked = checked + 1
end

* Offset DAC sub-units over a twentieth of the feedback unit
foreach bit 0 1 2 3 4 5
  let error_p = 100 * (20 * front_offset_p[$bit] / front_feedback[0] - 1)
  let error_n = 100 * (20 * front_offset_n[$bit] / front_feedback[1] - 1)
  echo "front_offset{$bit}p_ratio_pct = $&error_p"
  echo "front_offset{$bit}n_ratio_pct = $&error_n"
  let offsets[2 * $bit] = error_p
  let offsets[2 * $bit + 1] = error_n
end

* RSD units and halves, sets A and B
foreach set 0 1
  if $set = 0
    set name = rsd_a
  else
    set name = rsd_b
  end
  let base = 4 * $set
  let unit_p = rsd_code_p[base] - rsd_code_p[base + 1]
  let unit_n = rsd_code_n[base + 1] - rsd_code_n[base]
  let half_pa = rsd_code_p[base + 2] - rsd_code_p[base + 1]
  let half_pb = rsd_code_p[base + 3] - rsd_code_p[base + 1]
  let half_na = rsd_code_n[base + 2] - rsd_code_n[base]
  let half_nb = rsd_code_n[base + 3] - rsd_code_n[base]
  let feedback_p = rsd_feedback[2 * $set]
  let feedback_n = rsd_feedback[2 * $set + 1]
  let error_unit_p = 100 * (unit_p / feedback_p - 1)
  let error_unit_n = 100 * (unit_n / feedback_n - 1)
  let error_pa = 100 * (2 * half_pa / feedback_p - 1)
  let error_pb = 100 * (2 * half_pb / feedback_p - 1)
  let error_na = 100 * (2 * half_na / feedback_n - 1)
  let error_nb = 100 * (2 * half_nb / feedback_n - 1)
  echo "{$name}_unitp_ratio_pct = $&error_unit_p"
  echo "{$name}_unitn_ratio_pct = $&error_unit_n"
  echo "{$name}_halfpa_ratio_pct = $&error_pa"
  echo "{$name}_halfpb_ratio_pct = $&error_pb"
  echo "{$name}_halfna_ratio_pct = $&error_na"
  echo "{$name}_halfnb_ratio_pct = $&error_nb"
  let units[6 + 2 * $set] = error_unit_p
  let units[7 + 2 * $set] = error_unit_n
  let halves[12 + 4 * $set] = error_pa
  let halves[13 + 4 * $set] = error_pb
  let halves[14 + 4 * $set] = error_na
  let halves[15 + 4 * $set] = error_nb
  let checked = checked + 1
end

* Worst magnitude of each group, with its sign
let unit_worst = units[0]
let index = 1
while index < length(units)
  if abs(units[index]) > abs(unit_worst)
    let unit_worst = units[index]
  end
  let index = index + 1
end
let half_worst = halves[0]
let index = 1
while index < length(halves)
  if abs(halves[index]) > abs(half_worst)
    let half_worst = halves[index]
  end
  let index = index + 1
end
let offset_worst = offsets[0]
let index = 1
while index < length(offsets)
  if abs(offsets[index]) > abs(offset_worst)
    let offset_worst = offsets[index]
  end
  let index = index + 1
end
echo "running cap_ratio: $&checked unit groups read"
echo "unit_ratio_pct = $&unit_worst"
echo "half_ratio_pct = $&half_worst"
echo "offset_ratio_pct = $&offset_worst"

* Absolute feedback units for the log and for kT/C
let front_unit_ff = 1e15 * (front_feedback[0] + front_feedback[1]) / 2
let rsd_unit_ff = 1e15 * mean(rsd_feedback)
echo "front_unit_ff = $&front_unit_ff"
echo "rsd_unit_ff = $&rsd_unit_ff"

let feedback_ff = front_feedback * 1e15
let rsd_feedback_ff = rsd_feedback * 1e15
print feedback_ff rsd_feedback_ff
quit
.endc
.end
