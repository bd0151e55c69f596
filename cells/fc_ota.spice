* Folded-cascode OTA
.subckt fc_ota INP INN OUTP OUTN VCMREF IBIAS AMP VDDA VSSA

* Bias input
XMPD pdiode IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of every PMOS current copy
XMPDC IBIAS vbpc pdiode VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Tail
XMPT ptail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPTC tail vbpc ptail VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Input pair
XMIP foldn INP tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/Id 15, well on the tail for room at ss
XMIN foldp INN tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS loads
XMPSP topp IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPCP OUTP vbpc topp VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPSN topn IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPCN OUTN vbpc topn VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS cascodes
XMNCP OUTP vbnc2 foldp VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNCN OUTN vbnc2 foldn VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNSCP foldp vbnc1 sinkp VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNSCN foldn vbnc1 sinkn VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sinks
XMNSP sinkp ctrl VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L=1 keeps the control node light
XMNSN sinkn ctrl VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sink replica
* The stack copies sink, sink cascode and output cascode at one quarter size, so vbref is the
* control voltage that balances the PMOS currents. The preset error is multiplied by about 1.9
* at the output because the sink gates load the control node.
XMPR prep IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPRC vbref vbpc prep VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNRO vbref vbnc2 frep VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNRC frep vbnc1 srep VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR srep vbref VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cascode bias
XMPB1 vbnc1 IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB1 vbnc1 vbnc1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sinks near 0.13 V
XMPB2 pb2 IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB2C vbnc2 vbpc pb2 VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB2 vbnc2 vbnc2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=3.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fold nodes near 0.3 V
XMPB3 vbpc vbpc VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 to 0.4 V across the PMOS sources
XMNB3 vbpc vbnc1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CMFB sense
XCSP OUTP ctrl sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=8 mult=8 $ 104 fF
XCSN OUTN ctrl sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=8 mult=8

* Hold switches and preset
XINV AMP VSSA VSSA VDDA VDDA ampb sky130_fd_sc_hd__inv_1
XMSHN OUTP ampb OUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSHP OUTP AMP OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRPN OUTP ampb VCMREF VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRPP OUTP AMP VCMREF VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNN OUTN ampb VCMREF VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNP OUTN AMP VCMREF VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCTL ctrl ampb vbref VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCTD ctrl AMP ctrl VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half-size dummy
.ends fc_ota
