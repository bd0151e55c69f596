* Reference ladder

.subckt ladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VTR VTF VCM S2 S4 S8 S16 S32 S64 VSSA

* main string, 4 units a segment
* 5.73 x 35 um units: 0.13% segment sigma, 8.2 kohm a segment
XRM0_0 VREFN M0_1 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM0_1 M0_1 M0_2 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM0_2 M0_2 M0_3 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM0_3 M0_3 T1 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM1_0 T1 M1_1 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM1_1 M1_1 M1_2 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM1_2 M1_2 M1_3 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM1_3 M1_3 T2 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM2_0 T2 M2_1 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM2_1 M2_1 M2_2 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM2_2 M2_2 M2_3 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM2_3 M2_3 T3 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM3_0 T3 M3_1 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM3_1 M3_1 M3_2 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM3_2 M3_2 M3_3 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM3_3 M3_3 T4 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM4_0 T4 M4_1 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM4_1 M4_1 M4_2 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM4_2 M4_2 M4_3 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM4_3 M4_3 T5 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM5_0 T5 M5_1 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM5_1 M5_1 M5_2 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM5_2 M5_2 M5_3 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM5_3 M5_3 T6 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM6_0 T6 M6_1 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM6_1 M6_1 M6_2 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM6_2 M6_2 M6_3 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM6_3 M6_3 T7 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM7_0 T7 M7_1 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM7_1 M7_1 M7_2 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM7_2 M7_2 M7_3 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM7_3 M7_3 T8 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM8_0 T8 M8_1 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM8_1 M8_1 M8_2 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM8_2 M8_2 M8_3 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM8_3 M8_3 T9 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM9_0 T9 M9_1 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM9_1 M9_1 M9_2 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM9_2 M9_2 M9_3 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM9_3 M9_3 T10 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM10_0 T10 M10_1 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM10_1 M10_1 M10_2 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM10_2 M10_2 M10_3 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM10_3 M10_3 T11 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM11_0 T11 M11_1 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM11_1 M11_1 M11_2 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM11_2 M11_2 M11_3 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM11_3 M11_3 T12 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM12_0 T12 M12_1 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM12_1 M12_1 M12_2 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM12_2 M12_2 M12_3 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM12_3 M12_3 T13 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM13_0 T13 M13_1 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM13_1 M13_1 M13_2 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM13_2 M13_2 M13_3 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM13_3 M13_3 T14 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM14_0 T14 M14_1 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM14_1 M14_1 M14_2 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM14_2 M14_2 M14_3 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM14_3 M14_3 T15 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM15_0 T15 M15_1 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM15_1 M15_1 M15_2 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM15_2 M15_2 M15_3 VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRM15_3 M15_3 VREFP VSSA sky130_fd_pr__res_high_po_5p73 l=35

* main string dummies
XRMD0 VREFN VREFN VSSA sky130_fd_pr__res_high_po_5p73 l=35
XRMD1 VREFP VREFP VSSA sky130_fd_pr__res_high_po_5p73 l=35

* tap decoupling, two units (0.52 pF) a tap
* Comparator kickback must see about the same capacitance on the taps as on the signal inputs.
XCT1 T1 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT2 T2 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT3 T3 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT4 T4 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT5 T5 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT6 T6 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT7 T7 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT8 T8 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT9 T9 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT10 T10 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT11 T11 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT12 T12 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT13 T13 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT14 T14 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40
XCT15 T15 VSSA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=40 mult=40

* fine string, 10 mV a unit
* 249 ohm units: 20 kohm string, 40 uA from VREFP
XRF0 VREFN F1 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF1 F1 S2 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF2 S2 F3 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF3 F3 S4 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF4 S4 F5 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF5 F5 F6 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF6 F6 F7 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF7 F7 S8 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF8 S8 F9 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF9 F9 F10 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF10 F10 F11 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF11 F11 F12 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF12 F12 F13 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF13 F13 F14 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF14 F14 VTR VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF15 VTR S16 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF16 S16 F17 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF17 F17 F18 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF18 F18 F19 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF19 F19 F20 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF20 F20 F21 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF21 F21 F22 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF22 F22 F23 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF23 F23 F24 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF24 F24 F25 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF25 F25 F26 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF26 F26 F27 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF27 F27 F28 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF28 F28 F29 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF29 F29 VTF VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF30 VTF F31 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF31 F31 S32 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF32 S32 F33 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF33 F33 F34 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF34 F34 VCM VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF35 VCM F36 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF36 F36 F37 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF37 F37 F38 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF38 F38 F39 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF39 F39 F40 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF40 F40 F41 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF41 F41 F42 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF42 F42 F43 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF43 F43 F44 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF44 F44 F45 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF45 F45 F46 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF46 F46 F47 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF47 F47 F48 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF48 F48 F49 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF49 F49 F50 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF50 F50 F51 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF51 F51 F52 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF52 F52 F53 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF53 F53 F54 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF54 F54 F55 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF55 F55 F56 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF56 F56 F57 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF57 F57 F58 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF58 F58 F59 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF59 F59 F60 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF60 F60 F61 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF61 F61 F62 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF62 F62 F63 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF63 F63 S64 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF64 S64 F65 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF65 F65 F66 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF66 F66 F67 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF67 F67 F68 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF68 F68 F69 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF69 F69 F70 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF70 F70 F71 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF71 F71 F72 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF72 F72 F73 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF73 F73 F74 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF74 F74 F75 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF75 F75 F76 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF76 F76 F77 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF77 F77 F78 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF78 F78 F79 VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRF79 F79 VREFP VSSA sky130_fd_pr__res_high_po_5p73 l=3.2

* fine string dummies
XRFD0 VREFN VREFN VSSA sky130_fd_pr__res_high_po_5p73 l=3.2
XRFD1 VREFP VREFP VSSA sky130_fd_pr__res_high_po_5p73 l=3.2

.ends ladder
