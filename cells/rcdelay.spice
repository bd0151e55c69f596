* RC delay between inverters
.subckt rcdelay A Y VDDD VSSD l=15

* 200 fF load through res_high_po 0.69 um wide, 470 ohm per um of length
XIN A VSSD VSSD VDDD VDDD NEAR sky130_fd_sc_hd__inv_1
XR NEAR FAR VSSD sky130_fd_pr__res_high_po_0p69 l={l}
XC FAR VSSD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XOUT FAR VSSD VSSD VDDD VDDD Y sky130_fd_sc_hd__inv_1
.ends rcdelay
