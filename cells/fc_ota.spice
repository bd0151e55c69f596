* Folded-cascode OTA
.subckt fc_ota INP INN OUTP OUTN VCMREF IBIAS AMP VDDA VSSA

* Bias input
* Every PMOS current copy is built from the 2 uA unit w=6 l=3, which keeps the loads' gm at
* half the input pair's. Larger units load IBIAS so much that the RSD OTA starts too late.
XMPD1 pdiode IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPD2 pdiode IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPDC IBIAS vbpc pdiode VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Tail, 10 units
XMPT ptail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=3 m=10 mult=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPTC tail vbpc ptail VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Input pair
* Four separate devices a side, so their threshold mismatch averages. 160 um2 a side puts the
* pair's input capacitance near the summing node's own, where its offset is least.
XMIP1 foldn INP tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMIP2 foldn INP tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMIP3 foldn INP tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMIP4 foldn INP tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMIN1 foldp INN tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMIN2 foldp INN tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMIN3 foldp INN tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMIN4 foldp INN tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS loads, 3 units a side
XMPSP1 topp IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPSP2 topp IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPSP3 topp IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPSN1 topn IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPSN2 topn IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPSN3 topn IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPCP OUTP vbpc topp VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPCN OUTN vbpc topn VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* NMOS cascodes
XMNCP OUTP vbnc2 foldp VSSA sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNCN OUTN vbnc2 foldn VSSA sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Sinks, 4 units a side
* No sink cascode, so the sinks get the whole fold voltage and run at a low gm/Id. Three units
* sit on the replica's diode and one on the CMFB control node, which keeps the control node light.
XMNSP1 foldp vbref VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNSP2 foldp vbref VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNSP3 foldp vbref VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNSP4 foldp ctrl VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNSN1 foldn vbref VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNSN2 foldn vbref VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNSN3 foldn vbref VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNSN4 foldn ctrl VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Sink replica
* Two sink units under a copy of the output cascode, fed by four PMOS units, so vbref is the
* gate voltage that balances the PMOS currents at the main sinks. The replica runs at 8 uA so
* that vbref charges the sink gates as fast as the loads start after a supply ramp.
XMPR1 prep IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPR2 prep IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPR3 prep IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPR4 prep IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPRC vbref vbpc prep VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNRO vbref vbnc2 frep VSSA sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNR1 frep vbref VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNR2 frep vbref VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Cascode bias
* XMPB2 has no cascode on purpose. Every other PMOS branch is cascoded from vbpc, and vbpc is
* pulled down from vbnc2, so a cascoded XMPB2 let the OTA stay off after a supply ramp.
XMPB2 vbnc2 IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNB2 vbnc2 vbnc2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fold nodes near 0.35 V
XMPB3 vbpc vbpc VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 to 0.4 V across the PMOS sources
XMNB3 vbpc vbnc2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=7.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 uA in triode

* Start-up
* While vbpc sits near the supply, every cascode is off and the bias sink alone would have to pull
* IBIAS off its 3 pF of gates. XMSTART pulls IBIAS down until vbpc falls, then stays off.
XMSTART IBIAS vbpc VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CMFB sense
XCSP OUTP ctrl sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=8 mult=8 $ 104 fF
XCSN OUTN ctrl sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=8 mult=8

* Hold switches and preset
XMINVN ampb AMP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMINVP ampb AMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSHN OUTP ampb OUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSHP OUTP AMP OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRPN OUTP ampb VCMREF VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRPP OUTP AMP VCMREF VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNN OUTN ampb VCMREF VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNP OUTN AMP VCMREF VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCTL ctrl ampb vbref VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCTD ctrl AMP ctrl VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half-size dummy
.ends fc_ota
