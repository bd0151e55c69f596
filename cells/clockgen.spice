* Two-phase clock generator

.subckt clockgen CLK P1 P2 P1E P2E VDDD VSSD

* clock input
XCLKBUF CLK VSSD VSSD VDDD VDDD CLKI sky130_fd_sc_hd__buf_2
XCLKINV CLKI VSSD VSSD VDDD VDDD CLKIB sky130_fd_sc_hd__inv_1

* phase latch
XNOR1 CLKIB P2D VSSD VSSD VDDD VDDD X1 sky130_fd_sc_hd__nor2_1
XNOR2 CLKI P1D VSSD VSSD VDDD VDDD X2 sky130_fd_sc_hd__nor2_1

* early fall of phase 1
* 7 kohm and 200 fF, about 1.5 ns to the far inverter's threshold
XIE1A X1 VSSD VSSD VDDD VDDD E1A sky130_fd_sc_hd__inv_1
XRE1 E1A E1B VSSD sky130_fd_pr__res_high_po_0p69 l=15
XCE1 E1B VSSD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XIE1B E1B VSSD VSSD VDDD VDDD X1D sky130_fd_sc_hd__inv_1

* phase 1 drivers
* Both go through an OR gate so that P1E rises with P1.
XORE1 X1 X1 VSSD VSSD VDDD VDDD P1E_I sky130_fd_sc_hd__or2_1
XOR1 X1 X1D VSSD VSSD VDDD VDDD P1_I sky130_fd_sc_hd__or2_1
XDRE1 P1E_I VSSD VSSD VDDD VDDD P1E sky130_fd_sc_hd__buf_4
XDR1 P1_I VSSD VSSD VDDD VDDD P1 sky130_fd_sc_hd__buf_4

* non-overlap delay after P1 falls
* 38 kohm and 200 fF: a 6 ns gap at typical and 4.7 ns at the fast corner
XIG1A P1 VSSD VSSD VDDD VDDD G1A sky130_fd_sc_hd__inv_1
XRG1 G1A G1B VSSD sky130_fd_pr__res_high_po_0p69 l=80
XCG1 G1B VSSD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XIG1B G1B VSSD VSSD VDDD VDDD P1D sky130_fd_sc_hd__inv_1

* early fall of phase 2
* 7 kohm and 200 fF, about 1.5 ns to the far inverter's threshold
XIE2A X2 VSSD VSSD VDDD VDDD E2A sky130_fd_sc_hd__inv_1
XRE2 E2A E2B VSSD sky130_fd_pr__res_high_po_0p69 l=15
XCE2 E2B VSSD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XIE2B E2B VSSD VSSD VDDD VDDD X2D sky130_fd_sc_hd__inv_1

* phase 2 drivers
* Both go through an OR gate so that P2E rises with P2.
XORE2 X2 X2 VSSD VSSD VDDD VDDD P2E_I sky130_fd_sc_hd__or2_1
XOR2 X2 X2D VSSD VSSD VDDD VDDD P2_I sky130_fd_sc_hd__or2_1
XDRE2 P2E_I VSSD VSSD VDDD VDDD P2E sky130_fd_sc_hd__buf_4
XDR2 P2_I VSSD VSSD VDDD VDDD P2 sky130_fd_sc_hd__buf_4

* non-overlap delay after P2 falls
* 38 kohm and 200 fF: a 6 ns gap at typical and 4.7 ns at the fast corner
XIG2A P2 VSSD VSSD VDDD VDDD G2A sky130_fd_sc_hd__inv_1
XRG2 G2A G2B VSSD sky130_fd_pr__res_high_po_0p69 l=80
XCG2 G2B VSSD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XIG2B G2B VSSD VSSD VDDD VDDD P2D sky130_fd_sc_hd__inv_1

.ends clockgen
