* Transmission gate
.subckt tgate A B EN ENB VDDA VSSA
* lvt pair: passes 0.45 to 1.3 V at ss, 1.7 V, -40 C
XMN A EN B VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP A ENB B VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tgate
