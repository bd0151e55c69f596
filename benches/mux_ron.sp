* Input multiplexer on-resistance
.option num_threads=1

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}

* one swept level on every input
VSWEEP level 0 0.9
RVINP level vinp 50
RVINN level vinn 50
RT8 level t8 1
RT14 level t14 1
RT2 level t2 1

* selects from standard-cell drivers on the logic supply
VSELIN selin_source 0 0
VSELMID selmid_source 0 0
VSELGAIN selgain_source 0 0
XDIN selin_source 0 0 vddd vddd selin sky130_fd_sc_hd__buf_2
XDMID selmid_source 0 0 vddd vddd selmid sky130_fd_sc_hd__buf_2
XDGAIN selgain_source 0 0 vddd vddd selgain sky130_fd_sc_hd__buf_2

XDUT vinp vinn t8 t14 t2 selin selmid selgain ainp ainn vdda 0 input_mux

* six comparator inputs and the sampling array a side
CLOADP ainp 0 1.4p
CLOADN ainn 0 1.4p

* test current out of each output
ITESTP ainp 0 10u
ITESTN ainn 0 10u

.control
set num_threads=1
foreach name supply drop_p drop_n ron ron_worst
  let $name = 0
end
op
let supply = v(vdda)
destroy all

foreach path 1 2 3
  alter VSELIN dc = 0
  alter VSELMID dc = 0
  alter VSELGAIN dc = 0
  if $path = 1
    alter VSELIN dc = $&supply
    set figure = ron_in_ohm
    set source_p = vinp
    set source_n = vinn
  end
  if $path = 2
    alter VSELMID dc = $&supply
    set figure = ron_mid_ohm
    set source_p = t8
    set source_n = t8
  end
  if $path = 3
    alter VSELGAIN dc = $&supply
    set figure = ron_gain_ohm
    set source_p = t14
    set source_n = t2
  end

  * sweep with the test current in both directions
  alter ITESTP dc = 10u
  alter ITESTN dc = 10u
  dc VSWEEP 0.5 1.3 0.01
  let drop_p = v($source_p) - v(ainp)
  let drop_n = v($source_n) - v(ainn)
  destroy all
  alter ITESTP dc = -10u
  alter ITESTN dc = -10u
  dc VSWEEP 0.5 1.3 0.01
  let resistance_p = (drop_p - v($source_p) + v(ainp)) / 20u
  let resistance_n = (drop_n - v($source_n) + v(ainn)) / 20u
  let ron = max(vecmax(resistance_p), vecmax(resistance_n))
  echo "$figure = $&ron"
  if ron > ron_worst
    let ron_worst = ron
  end
  destroy all
end

echo "running mux_ron: three paths swept"
echo "ron_ohm = $&ron_worst"
.endc
.end
