* Front OTA gain alone
.option num_threads=1

* Supplies and references
vdda vdda 0 {vdd}
vcmref vcmref 0 {vrefn + 7*(vrefp - vrefn)/16}
vamp amp 0 {vdd}
vdac dac 0 {(vrefp - vrefn)/2}
ibias ibias 0 4u

* Amplifier
xota inp inn outp outn vcmref ibias amp vdda 0 fc_ota

* Output probes
vprp outpx outp dc 0 ac 0.5
vprn outnx outn dc 0 ac 0.5 180

* Feedback and next-stage load of the front MDAC
xcfp outpx inn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
xcfn outnx inp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
xcdp inp dac sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=60 mult=60
xcdn inn dac sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=60 mult=60
xclp outpx dac sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
xcln outnx dac sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
ccmp outpx 0 60f
ccmn outnx 0 60f

* DC paths
* Unity feedback through 1 Gohm holds the summing nodes at 0.45 V. The CMFB control node
* has no DC path while amplifying, so a source through 100 Mohm holds it where the output
* common mode is right.
rfp outpx inn 1g
rfn outnx inp 1g
rgp inp setp 1g
rgn inn setp 1g
vsetp setp 0 {2*0.45 - (vrefn + 7*(vrefp - vrefn)/16)}
ectl ctlset 0 vol='(v(outpx) + v(outnx))/2 - v(vcmref) + v(xota.vbref)'
rctl ctlset xota.ctrl 100meg

.control
set num_threads=1

* Gain at 10 Hz
op
ac lin 1 10 10
let gain = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
let dc_gain_db = 20*log10(gain)
echo "dc_gain_db = $&dc_gain_db"
quit
.endc
.end
