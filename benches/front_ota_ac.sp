* Front OTA loop gain
.option num_threads=1

* Supplies and references
vdda vdda 0 {vdd}
vcmref vcmref 0 {vrefn + 7*(vrefp - vrefn)/16}
vamp amp 0 {vdd}
vdac dac 0 {(vrefp - vrefn)/2}

* Bias and its other consumers
xbias ibf ibr ibref vdda 0 bias
xrsdload ibr ibr vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefload ibref ibref vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Amplifier
xota inp inn outp outn vcmref ibf amp vdda 0 fc_ota

* Loop probes
vprp outpx outp dc 0 ac 0
vprn outnx outn dc 0 ac 0
iprp 0 outpx dc 0 ac 0
iprn 0 outnx dc 0 ac 0

* Feedback network
xcfp outpx inn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
xcfn outnx inp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
xcdp inp dac sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=60 mult=60
xcdn inn dac sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=60 mult=60
xcop inp dac sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xcon inn dac sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
cwip inp 0 50f
cwin inn 0 50f

* Next-stage load
xclp outpx dac sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
xcln outnx dac sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
ccmp outpx 0 30f
ccmn outnx 0 30f
cwop outpx 0 30f
cwon outnx 0 30f

* DC paths
* The summing nodes and the CMFB control node have no DC path while amplifying. 1 Gohm
* feedback resistors set the summing nodes, and a source through 100 Mohm holds the control
* node where the sense capacitors' stored charge puts it. Both act only below 10 kHz.
rfp outpx inn 1g
rfn outnx inp 1g
rgp inp setp 1g
rgn inn setn 1g
vsetp setp 0 {2*0.45 - (vrefn + 7*(vrefp - vrefn)/16)}
vsetd setn setp 0
ectl ctlset 0 vol='(v(outpx) + v(outnx))/2 - v(vcmref) + v(xota.vbref)'
rctl ctlset xota.ctrl 100meg

* Control node clamp
* The common-mode loop closes inside the cell through the sense capacitors, so it is not broken
* at the pins. Its return ratio is taken as Zol/Zcl - 1 from the output common-mode impedance
* with the control node free and with it clamped to its DC level.
vfrc frc 0 0.6
rfrc frc xota.ctrl 1e15

.control
set num_threads=1
set units=degrees

* Operating point
op
let vctl = v(xota.ctrl)
let vsum = (v(inp) + v(inn))/2
let vout = (v(outp) + v(outn))/2
echo "summing node $&vsum V, output common mode $&vout V"
set opplot = $curplot

* Gain across the swing
alter @vprp[acmag] = 0.5
alter @vprn[acmag] = 0.5
alter @vprn[acphase] = 180
let gainlow = 1e12
foreach offset -0.3 0 0.3
  alter vsetd dc = $offset
  op
  let vod = v(outp) - v(outn)
  echo "output difference $&vod V"
  ac lin 1 10 10
  let gainhere = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
  set gainvalue = $&gainhere
  setplot $opplot
  let gainnew = $gainvalue
  if gainnew < gainlow
    let gainlow = gainnew
  end
  echo "gain $&gainnew"

end
alter vsetd dc = 0
let dc_gain_db = 20*log10(gainlow)

* Differential loop, voltage injection
ac dec 20 10 1g
let tv = -(v(outp) - v(outn))/(v(outpx) - v(outnx))
set tvplot = $curplot

* Differential loop, current injection
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 0.5
alter @iprn[acmag] = 0.5
alter @iprn[acphase] = 180
ac dec 20 10 1g
let idrv = i(vprp) - i(vprn)
let ti = idrv/(1 - idrv)
let loop = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let loopdb = db(loop)
let loopph = cph(loop)
meas ac fcross when loopdb=0
meas ac phcross find loopph at=fcross
let pm_deg = 180 + phcross
echo "differential crossover $&fcross Hz"
echo "pm_deg = $&pm_deg"

* Feedback factor, from the closed loop's outputs to the OTA inputs
* The probes pass no voltage here, so the outputs move as one node and the coupling inside the
* extracted OTA counts. 100 kHz lies far above the 1 Gohm paths and far below the crossover.
let betaw = (v(inn) - v(inp))/(v(outp) - v(outn))
let betamag = mag(betaw)
let betare = real(betaw)
meas ac beta_mid find betamag at=100k
meas ac beta_real find betare at=100k
meas ac beta_low find betamag at=10k
meas ac beta_high find betamag at=1meg
echo "feedback factor $&beta_low at 10 kHz, $&beta_high at 1 MHz"
set betaplot = $curplot

* Common-mode current injection
alter @iprn[acphase] = 0
ac dec 20 10 1g
let zcl = (v(outp) + v(outn))/2
set zclplot = $curplot

* Repeat with the control node clamped
alter vfrc dc = {$opplot}.vctl
alter rfrc = 1e-3
ac dec 20 10 1g
let cmloop = (v(outp) + v(outn))/2/{$zclplot}.zcl - 1
let cmdb = db(cmloop)
let cmph = cph(cmloop)
meas ac fcm when cmdb=0
meas ac phcm find cmph at=fcm
let cm_pm_deg = 180 + phcm
echo "common-mode crossover $&fcm Hz"
echo "cm_pm_deg = $&cm_pm_deg"

* Figures
setplot $opplot
echo "dc_gain_db = $&dc_gain_db"

* A feedback factor out of phase with the outputs means a swapped probe, so print none
let front_beta = {$betaplot}.beta_mid
let beta_sign = {$betaplot}.beta_real
let front_loop_gain = gainlow * front_beta
if beta_sign > 0
  echo "front_beta = $&front_beta"
  echo "front_loop_gain = $&front_loop_gain"
else
  echo "feedback factor has the wrong sign, no figure"
end
.endc
.end
