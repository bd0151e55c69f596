* Ref2 output noise
.option num_threads=1

* Supplies and references
vdda vdda 0 {vdd}
vrefp_source vrefp_ideal 0 {vrefp} ac 1
vrefn_source vrefn_ideal 0 {vrefn}
rrefp vrefp_ideal vrefp 1
rrefn vrefn_ideal vrefn 1
crefp vrefp 0 100n
crefn vrefn 0 100n

* Bias
xbias ibias_front ibias_rsd ibias vdda 0 bias
xfront_bias ibias_front ibias_front vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsd_bias ibias_rsd ibias_rsd vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Ref2 at code 32
xdut vrefp vrefn vr2 0 0 0 0 0 vdda ibias vdda 0 ref2

* DAC load in the amplify phase
vsum summing 0 0.45
xfront summing front_plate sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=60 mult=60
xfront_n front_plate vdda vr2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfront_p front_plate 0 vr2 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xset summing set_plate sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
xset_n set_plate vdda vr2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_p set_plate 0 vr2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* VR2 noise from 1 kHz to 10 GHz
noise v(vr2) vrefp_source dec 20 1k 10g
setplot noise2
let output_noise_uv = onoise_total * 1e6
echo "output_noise_uv = $&output_noise_uv"
.endc
.end
