* Constant-gm bias
.subckt bias IBF IBR IBREF VDDA VSSA

* PMOS mirror
XMP1 ngate pgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 pgate pgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS pair
XMN1 ngate ngate VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 pgate ngate ndeg VSSA sky130_fd_pr__nfet_01v8 w=2 l=4 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 8
XR1 ndeg VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=45 $ 2 uA a branch at typical

* Start-up
* The kick device pulls the PMOS gate line to ground, not into the NMOS diode, because at ss the
* PMOS gate sits below the NMOS gate and a device between them conducts backwards.
XMS3 kick VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.4 to 0.7 uA pull-up
XMS2 kick ngate VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outruns the pull-up once running
XMS1 pgate kick VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Outputs
XMOF IBF ngate VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA, front OTA
XMOR IBR ngate VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA, RSD OTA
XMOREF IBREF ngate VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=4 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, Ref2
.ends bias
