* Bias and OTA start-up
.option num_threads=1
.param tramp=1u
.param tstart=10n
.param tamp={tstart + tramp + 2u}
.param vcmnom={vrefn + 7*(vrefp - vrefn)/16}

* Supplies and references
vddb vddb 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart + tramp} {vdd})
vddf vddf 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart + tramp} {vdd})
vddr vddr 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart + tramp} {vdd})
vrefp vrefp 0 dc {vrefp} pwl(0 0 {tstart} 0 {tstart + tramp} {vrefp})
vrefn vrefn 0 dc {vrefn} pwl(0 0 {tstart} 0 {tstart + tramp} {vrefn})
vsum vsum 0 dc 0.45 pwl(0 0 {tstart} 0 {tstart + tramp} 0.45)
vdac dac 0 dc {(vrefp - vrefn)/2} pwl(0 0 {tstart} 0 {tstart + tramp} {(vrefp - vrefn)/2})

* Common-mode reference divider
xrtop vrefp vcmref 0 sky130_fd_pr__res_high_po_0p35 l=96.7
xrbot vcmref vrefn 0 sky130_fd_pr__res_high_po_0p35 l=75.1

* Reset, then one amplify phase
vamp ampsrc 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart + tramp} 0 {tamp} 0 {tamp + 1n} {vdd})
ramp ampsrc amp 50
vhold holdsrc 0 dc 0 pwl(0 0 {tstart} 0 {tstart + tramp} {vdd} {tamp - 1n} {vdd} {tamp} 0)
rhold holdsrc hold 50

* Bias
xbias ibf ibr ibref vddb 0 bias
xrefload ibref ibref vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Front stage
xfront finp finn foutp foutn vcmref ibf amp vddf 0 fc_ota
xfcfp foutp finn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
xfcfn foutn finp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
xfcdp finp fdacp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=60 mult=60
xfcdn finn fdacn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=60 mult=60
xfcop finp dac sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
xfcon finn dac sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
cfwp finp 0 50f
cfwn finn 0 50f
xflp foutp dac sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
xfln foutn dac sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
cflp foutp 0 60f
cfln foutn 0 60f
xfsp finp hold vsum 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfsn finn hold vsum 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Front residue step
vfdp fdacsp dac dc 0 pwl(0 0 {tamp} 0 {tamp + 1n} {-0.8/6})
vfdn fdacsn dac dc 0 pwl(0 0 {tamp} 0 {tamp + 1n} {0.8/6})
rfdp fdacsp fdacp 50
rfdn fdacsn fdacn 50

* RSD stage
xrsd rinp rinn routp routn vcmref ibr amp vddr 0 fc_ota
xrcfp routp rinn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
xrcfn routn rinp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
xrcsp rinp rdacp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
xrcsn rinn rdacn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
crwp rinp 0 50f
crwn rinn 0 50f
xrlp routp dac sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
xrln routn dac sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
crlp routp 0 60f
crln routn 0 60f
xrsp rinp hold vsum 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsn rinn hold vsum 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RSD residue step
vrdp rdacsp dac dc 0 pwl(0 0 {tamp} 0 {tamp + 1n} 0.4)
vrdn rdacsn dac dc 0 pwl(0 0 {tamp} 0 {tamp + 1n} -0.4)
rrdp rdacsp rdacp 50
rrdn rdacsn rdacn 50

.control
set num_threads=1

* Operating point
op
let ibop = -i(vddb)
echo "bias supply current at the operating point $&ibop A"
set opplot = $curplot

* Fast ramp
tran 0.5n 3.6u
let frontcm = (v(foutp) + v(foutn))/2
let rsdcm = (v(routp) + v(routn))/2
let frontdiff = v(foutp) - v(foutn)
let rsddiff = v(routp) - v(routn)
meas tran ibfast find i(vddb) at=3.4u
meas tran frontcmend find frontcm at=3.41u
meas tran rsdcmend find rsdcm at=3.41u
meas tran frontdiffend find frontdiff at=3.41u
meas tran rsddiffend find rsddiff at=3.41u
meas tran frontcmhold find frontcm at=3u
meas tran rsdcmhold find rsdcm at=3u
meas tran vcmrefhold find v(vcmref) at=3u
let ratio = -ibfast/{$opplot}.ibop
echo "ibias_ratio = $&ratio"
let cm_error_mv = 1000*abs(frontcmend - 0.85)
let errrsd = 1000*abs(rsdcmend - 0.85)
if errrsd > cm_error_mv
  let cm_error_mv = errrsd
end
echo "front residue $&frontdiffend V, RSD residue $&rsddiffend V"
echo "common mode in reset: front $&frontcmhold V, RSD $&rsdcmhold V, reference $&vcmrefhold V"
echo "front residue $&frontdiff V, RSD residue $&rsddiff V"
echo "cm_error_mv = $&cm_error_mv"

* Residue error, to tell a running OTA from one that only holds its reset charge
let residue_error_mv = 1000*abs(frontdiffend + 0.8)
let errrsdres = 1000*abs(rsddiffend - 0.8)
if errrsdres > residue_error_mv
  let residue_error_mv = errrsdres
end
echo "residue_error_mv = $&residue_error_mv"

* Slow ramp
alterparam tramp=1m
reset
tran 1u 1.003m 0 2u
meas tran ibslow find i(vddb) at=1.0029m
let ratio = -ibslow/{$opplot}.ibop
echo "ibias_ratio = $&ratio"
.endc
.end
