* RSD stage capacitor sets
.subckt rsd_array FOUTP FOUTN OUTP OUTN SUMP SUMN VR2 VREFN VTR
+ AF AR ACF AT AA AH AHB AL ALB BR BCF BT BA BH BHB BL BLB HOLD VDDA VSSA

* Control complements
XIAF AF VSSA VSSA VDDA VDDA AFB sky130_fd_sc_hd__inv_1
XIAR AR VSSA VSSA VDDA VDDA ARB sky130_fd_sc_hd__inv_1
XIACF ACF VSSA VSSA VDDA VDDA ACFB sky130_fd_sc_hd__inv_1
XIAT AT VSSA VSSA VDDA VDDA ATB sky130_fd_sc_hd__inv_1
XIBR BR VSSA VSSA VDDA VDDA BRB sky130_fd_sc_hd__inv_1
XIBCF BCF VSSA VSSA VDDA VDDA BCFB sky130_fd_sc_hd__inv_1
XIBT BT VSSA VSSA VDDA VDDA BTB sky130_fd_sc_hd__inv_1

* Set A feedback units, the same 20 sub-units as the front
XCAFP SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
XCAFN SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
XSAFPF FOUTP BAFP AF AFB VDDA VSSA tgate
XSAFNF FOUTN BAFN AF AFB VDDA VSSA tgate
XSAFPO OUTP BAFP ACF ACFB VDDA VSSA tgate
XSAFNO OUTN BAFN ACF ACFB VDDA VSSA tgate

* Set A DAC halves
XCAPA SAP BAPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=10 mult=10
XCAPB SAP BAPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=10 mult=10
XCANA SAN BANA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=10 mult=10
XCANB SAN BANB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=10 mult=10
XSAPAF FOUTP BAPA AF AFB VDDA VSSA tgate
XSAPBF FOUTP BAPB AF AFB VDDA VSSA tgate
XSANAF FOUTN BANA AF AFB VDDA VSSA tgate
XSANBF FOUTN BANB AF AFB VDDA VSSA tgate
XSAPAO OUTP BAPA AR ARB VDDA VSSA tgate
XSAPBO OUTP BAPB AR ARB VDDA VSSA tgate
XSANAO OUTN BANA AR ARB VDDA VSSA tgate
XSANBO OUTN BANB AR ARB VDDA VSSA tgate
XMAPAR BAPA AL VR2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAPAG BAPA ALB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAPBR BAPB AH VR2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAPBG BAPB AHB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMANAR BANA AHB VR2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMANAG BANA AH VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMANBR BANB ALB VR2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMANBG BANB AL VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Set A top plates, sampled at T3 level
XSATP SAP VTR AT ATB VDDA VSSA tgate
XSATN SAN VTR AT ATB VDDA VSSA tgate
XMAAP SAP AA SUMP VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAAN SAN AA SUMN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Set B feedback units
XCBFP SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
XCBFN SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
XSBFPO OUTP BBFP BCF BCFB VDDA VSSA tgate
XSBFNO OUTN BBFN BCF BCFB VDDA VSSA tgate

* Set B DAC halves
XCBPA SBP BBPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=10 mult=10
XCBPB SBP BBPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=10 mult=10
XCBNA SBN BBNA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=10 mult=10
XCBNB SBN BBNB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=10 mult=10
XSBPAO OUTP BBPA BR BRB VDDA VSSA tgate
XSBPBO OUTP BBPB BR BRB VDDA VSSA tgate
XSBNAO OUTN BBNA BR BRB VDDA VSSA tgate
XSBNBO OUTN BBNB BR BRB VDDA VSSA tgate
XMBPAR BBPA BL VR2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBPAG BBPA BLB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBPBR BBPB BH VR2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBPBG BBPB BHB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNAR BBNA BHB VR2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBNAG BBNA BH VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNBR BBNB BLB VR2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBNBG BBNB BL VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Set B top plates
XSBTP SBP VTR BT BTB VDDA VSSA tgate
XSBTN SBN VTR BT BTB VDDA VSSA tgate
XMBAP SBP BA SUMP VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBAN SBN BA SUMN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Amplifier inputs held at VREFN while idle
XMHP SUMP HOLD VREFN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN SUMN HOLD VREFN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rsd_array
