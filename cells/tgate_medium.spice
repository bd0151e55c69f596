* Medium transmission gate
.subckt tgate_medium A B EN ENB VDDA VSSA
* 4 times tgate: stiff enough for D1's strobe kick at tt and fast, light enough for the front's
* settling. At 8 times the error at slow grew, because the reference taps' kick then dominates.
XMN A EN B VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP A ENB B VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends tgate_medium
