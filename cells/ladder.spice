* Reference ladder

.subckt ladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VTR VTF VCM S2 S4 S8 S16 S32 S64 VSSA

* main string, one device a segment
* 5.73 x 144 um: the four 35 um units of the layout in series, 0.13% segment sigma, 8.2 kohm
XRM0 VREFN T1 VSSA sky130_fd_pr__res_high_po_5p73 l=143.85
XRM1 T1 T2 VSSA sky130_fd_pr__res_high_po_5p73 l=143.85
XRM2 T2 T3 VSSA sky130_fd_pr__res_high_po_5p73 l=143.85
XRM3 T3 T4 VSSA sky130_fd_pr__res_high_po_5p73 l=143.85
XRM4 T4 T5 VSSA sky130_fd_pr__res_high_po_5p73 l=143.85
XRM5 T5 T6 VSSA sky130_fd_pr__res_high_po_5p73 l=143.85
XRM6 T6 T7 VSSA sky130_fd_pr__res_high_po_5p73 l=143.85
XRM7 T7 T8 VSSA sky130_fd_pr__res_high_po_5p73 l=143.85
XRM8 T8 T9 VSSA sky130_fd_pr__res_high_po_5p73 l=143.85
XRM9 T9 T10 VSSA sky130_fd_pr__res_high_po_5p73 l=143.85
XRM10 T10 T11 VSSA sky130_fd_pr__res_high_po_5p73 l=143.85
XRM11 T11 T12 VSSA sky130_fd_pr__res_high_po_5p73 l=143.85
XRM12 T12 T13 VSSA sky130_fd_pr__res_high_po_5p73 l=143.85
XRM13 T13 T14 VSSA sky130_fd_pr__res_high_po_5p73 l=143.85
XRM14 T14 T15 VSSA sky130_fd_pr__res_high_po_5p73 l=143.85
XRM15 T15 VREFP VSSA sky130_fd_pr__res_high_po_5p73 l=143.85

* main string dummies
XRMD0 VREFN VREFN VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRMD1 VREFP VREFP VSSA sky130_fd_pr__res_high_po_5p73 l=35

* tap decoupling, two units (0.52 pF) a tap, six (1.56 pF) on the flash taps
* Comparator kickback must see about the same capacitance on the taps as on the signal inputs.
* With 0.52 pF the low tap of the outer flash pair took the larger kick and its threshold missed by 45 mV at fast.
XCT1 T1 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT2 T2 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT3 T3 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=120 mult=120
XCT4 T4 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT5 T5 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=120 mult=120
XCT6 T6 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT7 T7 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=120 mult=120
XCT8 T8 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT9 T9 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=120 mult=120
XCT10 T10 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT11 T11 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=120 mult=120
XCT12 T12 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT13 T13 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=120 mult=120
XCT14 T14 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT15 T15 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40

* fine string, 10 mV a unit
* 249 ohm units: 20 kohm string, 40 uA from VREFP
* Each run of units between two used taps is one device, lengthened for the one contact head it saves.
XRF0 VREFN S2 VSSA sky130_fd_pr__res_high_po_5p73 l=7.68 $ 2 units
XRF2 S2 S4 VSSA sky130_fd_pr__res_high_po_5p73 l=7.68 $ 2 units
XRF4 S4 S8 VSSA sky130_fd_pr__res_high_po_5p73 l=16.65 $ 4 units
XRF8 S8 VTR VSSA sky130_fd_pr__res_high_po_5p73 l=30.10 $ 7 units
XRF15 VTR S16 VSSA sky130_fd_pr__res_high_po_5p73 l=3.20 $ 1 unit
XRF16 S16 VTF VSSA sky130_fd_pr__res_high_po_5p73 l=61.48 $ 14 units
XRF30 VTF S32 VSSA sky130_fd_pr__res_high_po_5p73 l=7.68 $ 2 units
XRF32 S32 VCM VSSA sky130_fd_pr__res_high_po_5p73 l=12.17 $ 3 units
XRF35 VCM S64 VSSA sky130_fd_pr__res_high_po_5p73 l=128.72 $ 29 units
XRF64 S64 VREFP VSSA sky130_fd_pr__res_high_po_5p73 l=70.44 $ 16 units

* fine string dummies
XRFD0 VREFN VREFN VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRFD1 VREFP VREFP VSSA sky130_fd_pr__res_high_po_5p73 l=3.2

.ends ladder
