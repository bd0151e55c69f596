* Comparator strobes
.subckt strobes P1 P2 P1E P2E C0P FCLK RCLK VDDD VSSD

* The window opens when an early phase falls and its top plates open
XGWIN P1E P2E VSSD VSSD VDDD VDDD WIN sky130_fd_sc_hd__nor2_1

* The flash strobes about 4 ns into the window and the RSD comparators about 4.5 ns, each
* at least 1 ns from the top plates' opening and from the bottom plates' release at every
* corner. The RSD strobe comes later, so the sampling set's top plates are fully open.
XDF WIN WIND VDDD VSSD rcdelay l=45
XDR WIN WINR VDDD VSSD rcdelay l=48
XGRCLK WINR VSSD VSSD VDDD VDDD RCLK sky130_fd_sc_hd__buf_2

* flash only in the P1 window of c0
XGL1 P2 L1B VSSD VSSD VDDD VDDD L1 sky130_fd_sc_hd__nor2_1
XGL1B P1 L1 VSSD VSSD VDDD VDDD L1B sky130_fd_sc_hd__nor2_1
XGFCLK WIND L1 C0P VSSD VSSD VDDD VDDD FCLK sky130_fd_sc_hd__and3_2
.ends strobes
