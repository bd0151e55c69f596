* Wide transmission gate
.subckt tgate_wide A B EN ENB VDDA VSSA
* 16 times tgate, so a strobe's kick on the comparator inputs drains before the decision forms
XMN A EN B VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP A ENB B VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends tgate_wide
