* Two-phase clock generator

.subckt clockgen CLK P1 P2 P1E P2E VDDD VSSD

* clock input
XCLKBUF CLK VSSD VSSD VDDD VDDD CLKI sky130_fd_sc_hd__buf_2
XCLKINV CLKI VSSD VSSD VDDD VDDD CLKIB sky130_fd_sc_hd__inv_1

* phase latch
XNOR1 CLKIB P2D VSSD VSSD VDDD VDDD X1 sky130_fd_sc_hd__nor2_1
XNOR2 CLKI P1D VSSD VSSD VDDD VDDD X2 sky130_fd_sc_hd__nor2_1

* Each late phase falls 63 kohm into 200 fF after its early copy: a window of about 10 ns at
* typical and 8 ns at the fast corner, where the comparators strobe between the two falls.
XE1 X1 X1D VDDD VSSD rcdelay l=135
XE2 X2 X2D VDDD VSSD rcdelay l=135

* phase drivers
* Both go through an OR gate so that each early phase rises with its late phase.
XORE1 X1 X1 VSSD VSSD VDDD VDDD P1E_I sky130_fd_sc_hd__or2_1
XOR1 X1 X1D VSSD VSSD VDDD VDDD P1_I sky130_fd_sc_hd__or2_1
XDRE1 P1E_I VSSD VSSD VDDD VDDD P1E sky130_fd_sc_hd__buf_4
XDR1 P1_I VSSD VSSD VDDD VDDD P1 sky130_fd_sc_hd__buf_4
XORE2 X2 X2 VSSD VSSD VDDD VDDD P2E_I sky130_fd_sc_hd__or2_1
XOR2 X2 X2D VSSD VSSD VDDD VDDD P2_I sky130_fd_sc_hd__or2_1
XDRE2 P2E_I VSSD VSSD VDDD VDDD P2E sky130_fd_sc_hd__buf_4
XDR2 P2_I VSSD VSSD VDDD VDDD P2 sky130_fd_sc_hd__buf_4

* non-overlap
* 38 kohm and 200 fF: a 6 ns gap at typical and 4.7 ns at the fast corner
XG1 P1 P1D VDDD VSSD rcdelay l=80
XG2 P2 P2D VDDD VSSD rcdelay l=80

.ends clockgen
