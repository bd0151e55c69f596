* Front OTA output noise while amplifying
.option num_threads=1

* Supplies and references
vdda vdda 0 {vdd}
vcmref vcmref 0 {vrefn + 7*(vrefp - vrefn)/16}
vamp amp 0 {vdd}
vdac dac 0 {(vrefp - vrefn)/2} ac 1

* Bias and its other consumers
xbias ibf ibr ibref vdda 0 bias
xrsdload ibr ibr vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefload ibref ibref vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Amplifier
xota inp inn outp outn vcmref ibf amp vdda 0 fc_ota

* Feedback network, gain 4
xcfp outp inn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
xcfn outn inp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
xcdp inp dac sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=60 mult=60
xcdn inn dac sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=60 mult=60
xcop inp dac sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xcon inn dac sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
cwip inp 0 50f
cwin inn 0 50f

* Next-stage load
xclp outp dac sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
xcln outn dac sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
ccmp outp 0 30f
ccmn outn 0 30f
cwop outp 0 30f
cwon outn 0 30f

* DC paths
* The summing nodes and the CMFB control node have no DC path while amplifying. The 1 Gohm
* and 100 Mohm paths that set them are noiseless, because the circuit has no such resistors
* and their thermal noise would swamp the amplifier's below 10 kHz.
rfp outp inn 1g noisy=0
rfn outn inp 1g noisy=0
rgp inp setp 1g noisy=0
rgn inn setn 1g noisy=0
vsetp setp 0 {2*0.45 - (vrefn + 7*(vrefp - vrefn)/16)}
vsetd setn setp 0
ectl ctlset 0 vol='(v(outp) + v(outn))/2 - v(vcmref) + v(xota.vbref)'
rctl ctlset xota.ctrl 100meg noisy=0

.control
set num_threads=1

* Output noise from 1 kHz, far below the amplify phase's bandwidth, to 10 GHz
noise v(outp, outn) vdac dec 20 1k 10g
setplot noise2
let output_noise_uv = onoise_total * 1e6
echo "output_noise_uv = $&output_noise_uv"
.endc
.end
