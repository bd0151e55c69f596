* Comparator strobes
.subckt strobes P1 P2 P1E P2E C0P FCLK RCLK VDDD VSSD

* Each window runs from the fall of an early phase to the fall of its late phase
XGW1 P1E P1 VSSD VSSD VDDD VDDD W1 sky130_fd_sc_hd__and2b_1
XGW2 P2E P2 VSSD VSSD VDDD VDDD W2 sky130_fd_sc_hd__and2b_1
XGWIN W1 W2 VSSD VSSD VDDD VDDD WIN sky130_fd_sc_hd__or2_1

* The flash strobes about 4 ns into the window and the RSD comparators about 4.5 ns, each
* at least 1 ns from the top plates' opening and from the bottom plates' release at every
* corner. Both strobes end with the window: a comparator still strobed when the late phase
* falls and its inputs switch can lose the decision it holds.
XDF WIN WIND VDDD VSSD rcdelay l=45
XDR WIN WINR VDDD VSSD rcdelay l=48
XGRCLK WINR WIN VSSD VSSD VDDD VDDD RCLK sky130_fd_sc_hd__and2_2

* flash only in the P1 window of c0
XGFCLK WIND W1 C0P VSSD VSSD VDDD VDDD FCLK sky130_fd_sc_hd__and3_2
.ends strobes
