* Two-phase clock generator

.subckt clockgen CLK P1 P2 P1E P2E VDDD VSSD

* clock input
XCLKBUF CLK VSSD VSSD VDDD VDDD CLKI sky130_fd_sc_hd__buf_2
XCLKINV CLKI VSSD VSSD VDDD VDDD CLKIB sky130_fd_sc_hd__inv_1

* phase latch
XNOR1 CLKIB P2D VSSD VSSD VDDD VDDD X1 sky130_fd_sc_hd__nor2_1
XNOR2 CLKI P1D VSSD VSSD VDDD VDDD X2 sky130_fd_sc_hd__nor2_1

* early fall of phase 1, about 1.5 ns
XED1_0 X1 VSSD VSSD VDDD VDDD E1_1 sky130_fd_sc_hd__dlygate4sd3_1
XED1_1 E1_1 VSSD VSSD VDDD VDDD E1_2 sky130_fd_sc_hd__dlygate4sd3_1
XED1_2 E1_2 VSSD VSSD VDDD VDDD E1_3 sky130_fd_sc_hd__dlygate4sd3_1
XED1_3 E1_3 VSSD VSSD VDDD VDDD X1D sky130_fd_sc_hd__dlygate4sd3_1

* phase 1 drivers
* Both go through an OR gate so that P1E rises with P1.
XORE1 X1 X1 VSSD VSSD VDDD VDDD P1E_I sky130_fd_sc_hd__or2_1
XOR1 X1 X1D VSSD VSSD VDDD VDDD P1_I sky130_fd_sc_hd__or2_1
XDRE1 P1E_I VSSD VSSD VDDD VDDD P1E sky130_fd_sc_hd__buf_4
XDR1 P1_I VSSD VSSD VDDD VDDD P1 sky130_fd_sc_hd__buf_4

* non-overlap delay after P1 falls, 3.5 ns at the fast corner
XGD1_0 P1 VSSD VSSD VDDD VDDD G1_1 sky130_fd_sc_hd__dlygate4sd3_1
XGD1_1 G1_1 VSSD VSSD VDDD VDDD G1_2 sky130_fd_sc_hd__dlygate4sd3_1
XGD1_2 G1_2 VSSD VSSD VDDD VDDD G1_3 sky130_fd_sc_hd__dlygate4sd3_1
XGD1_3 G1_3 VSSD VSSD VDDD VDDD G1_4 sky130_fd_sc_hd__dlygate4sd3_1
XGD1_4 G1_4 VSSD VSSD VDDD VDDD G1_5 sky130_fd_sc_hd__dlygate4sd3_1
XGD1_5 G1_5 VSSD VSSD VDDD VDDD G1_6 sky130_fd_sc_hd__dlygate4sd3_1
XGD1_6 G1_6 VSSD VSSD VDDD VDDD G1_7 sky130_fd_sc_hd__dlygate4sd3_1
XGD1_7 G1_7 VSSD VSSD VDDD VDDD G1_8 sky130_fd_sc_hd__dlygate4sd3_1
XGD1_8 G1_8 VSSD VSSD VDDD VDDD G1_9 sky130_fd_sc_hd__dlygate4sd3_1
XGD1_9 G1_9 VSSD VSSD VDDD VDDD G1_10 sky130_fd_sc_hd__dlygate4sd3_1
XGD1_10 G1_10 VSSD VSSD VDDD VDDD G1_11 sky130_fd_sc_hd__dlygate4sd3_1
XGD1_11 G1_11 VSSD VSSD VDDD VDDD P1D sky130_fd_sc_hd__dlygate4sd3_1

* early fall of phase 2, about 1.5 ns
XED2_0 X2 VSSD VSSD VDDD VDDD E2_1 sky130_fd_sc_hd__dlygate4sd3_1
XED2_1 E2_1 VSSD VSSD VDDD VDDD E2_2 sky130_fd_sc_hd__dlygate4sd3_1
XED2_2 E2_2 VSSD VSSD VDDD VDDD E2_3 sky130_fd_sc_hd__dlygate4sd3_1
XED2_3 E2_3 VSSD VSSD VDDD VDDD X2D sky130_fd_sc_hd__dlygate4sd3_1

* phase 2 drivers
* Both go through an OR gate so that P2E rises with P2.
XORE2 X2 X2 VSSD VSSD VDDD VDDD P2E_I sky130_fd_sc_hd__or2_1
XOR2 X2 X2D VSSD VSSD VDDD VDDD P2_I sky130_fd_sc_hd__or2_1
XDRE2 P2E_I VSSD VSSD VDDD VDDD P2E sky130_fd_sc_hd__buf_4
XDR2 P2_I VSSD VSSD VDDD VDDD P2 sky130_fd_sc_hd__buf_4

* non-overlap delay after P2 falls, 3.5 ns at the fast corner
XGD2_0 P2 VSSD VSSD VDDD VDDD G2_1 sky130_fd_sc_hd__dlygate4sd3_1
XGD2_1 G2_1 VSSD VSSD VDDD VDDD G2_2 sky130_fd_sc_hd__dlygate4sd3_1
XGD2_2 G2_2 VSSD VSSD VDDD VDDD G2_3 sky130_fd_sc_hd__dlygate4sd3_1
XGD2_3 G2_3 VSSD VSSD VDDD VDDD G2_4 sky130_fd_sc_hd__dlygate4sd3_1
XGD2_4 G2_4 VSSD VSSD VDDD VDDD G2_5 sky130_fd_sc_hd__dlygate4sd3_1
XGD2_5 G2_5 VSSD VSSD VDDD VDDD G2_6 sky130_fd_sc_hd__dlygate4sd3_1
XGD2_6 G2_6 VSSD VSSD VDDD VDDD G2_7 sky130_fd_sc_hd__dlygate4sd3_1
XGD2_7 G2_7 VSSD VSSD VDDD VDDD G2_8 sky130_fd_sc_hd__dlygate4sd3_1
XGD2_8 G2_8 VSSD VSSD VDDD VDDD G2_9 sky130_fd_sc_hd__dlygate4sd3_1
XGD2_9 G2_9 VSSD VSSD VDDD VDDD G2_10 sky130_fd_sc_hd__dlygate4sd3_1
XGD2_10 G2_10 VSSD VSSD VDDD VDDD G2_11 sky130_fd_sc_hd__dlygate4sd3_1
XGD2_11 G2_11 VSSD VSSD VDDD VDDD P2D sky130_fd_sc_hd__dlygate4sd3_1

.ends clockgen
