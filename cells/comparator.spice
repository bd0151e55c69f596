* StrongARM comparator

.subckt comparator INP INN REFP REFN CLK Q QB VDDA VSSA

* clock inverter
XCLKINV CLK VSSA VSSA VDDA VDDA CLKB sky130_fd_sc_hd__inv_2

* pair tails, on while CLK is high
XTA SA CLKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTB SB CLKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pairs, signal and reference
* Each pair takes two gates of like source impedance, so its kickback stays common mode.
* 10 um2 low-threshold PMOS: 6.4 mV offset sigma, still on at 1.15 V at the slow corner
XIP DX INP SA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XIN DY INN SA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRP DY REFP SB VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRN DX REFN SB VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* regenerative latch
XLPX OUTX OUTY DX VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLPY OUTY OUTX DY VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLNX OUTX OUTY VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNY OUTY OUTX VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset to ground while CLK is low
XRDX DX CLKB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRDY DY CLKB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XROX OUTX CLKB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XROY OUTY CLKB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output latch
* Its inputs are gated by CLK, which falls before the reset devices turn on. Ungated, the losing
* side of the latch rose while the winner was reset and flipped the held decision.
XGX OUTX CLK VSSA VSSA VDDA VDDA RESETB sky130_fd_sc_hd__nand2_1
XGY OUTY CLK VSSA VSSA VDDA VDDA SETB sky130_fd_sc_hd__nand2_1
XSRQ SETB QB VSSA VSSA VDDA VDDA Q sky130_fd_sc_hd__nand2_1
XSRQB RESETB Q VSSA VSSA VDDA VDDA QB sky130_fd_sc_hd__nand2_1

.ends comparator
