* Converter input multiplexer

.subckt input_mux VINP VINN T8 T14 T2 SELIN SELMID SELGAIN AINP AINN VDDA VSSA

* select complements and gate drivers
XINVIN SELIN VSSA VSSA VDDA VDDA SELIN_B sky130_fd_sc_hd__inv_2
XBUFIN SELIN_B VSSA VSSA VDDA VDDA SELIN_N sky130_fd_sc_hd__inv_2
XINVMID SELMID VSSA VSSA VDDA VDDA SELMID_B sky130_fd_sc_hd__inv_2
XBUFMID SELMID_B VSSA VSSA VDDA VDDA SELMID_N sky130_fd_sc_hd__inv_2
XINVGAIN SELGAIN VSSA VSSA VDDA VDDA SELGAIN_B sky130_fd_sc_hd__inv_2
XBUFGAIN SELGAIN_B VSSA VSSA VDDA VDDA SELGAIN_N sky130_fd_sc_hd__inv_2

* input path
* low-threshold devices: 610 ohm worst, slow corner near mid-supply
XNINP AINP SELIN_N VINP VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPINP AINP SELIN_B VINP VDDA sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
XNINN AINN SELIN_N VINN VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPINN AINN SELIN_B VINN VDDA sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58

* mid-tap path
XNMIDP AINP SELMID_N T8 VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPMIDP AINP SELMID_B T8 VDDA sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
XNMIDN AINN SELMID_N T8 VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPMIDN AINN SELMID_B T8 VDDA sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58

* gain tap path
XNGAINP AINP SELGAIN_N T14 VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPGAINP AINP SELGAIN_B T14 VDDA sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
XNGAINN AINN SELGAIN_N T2 VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPGAINN AINN SELGAIN_B T2 VDDA sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58

* output hold capacitors
* Six flash comparators kick each output at once, and the five that decide first kick it again
* while the sixth is still deciding. 4.5 pF keeps those kicks small against the thresholds.
XCHP AINP VSSA sky130_fd_pr__cap_mim_m3_1 w=47 l=47
XCHN AINN VSSA sky130_fd_pr__cap_mim_m3_1 w=47 l=47

.ends input_mux
