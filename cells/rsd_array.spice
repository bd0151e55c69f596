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
* Every sub-unit is its own instance, because copies made with m= share one mismatch draw.
XCAFP1 SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFP2 SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFP3 SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFP4 SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFP5 SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFP6 SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFP7 SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFP8 SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFP9 SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFP10 SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFP11 SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFP12 SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFP13 SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFP14 SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFP15 SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFP16 SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFP17 SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFP18 SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFP19 SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFP20 SAP BAFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFN1 SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFN2 SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFN3 SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFN4 SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFN5 SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFN6 SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFN7 SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFN8 SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFN9 SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFN10 SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFN11 SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFN12 SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFN13 SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFN14 SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFN15 SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFN16 SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFN17 SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFN18 SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFN19 SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAFN20 SAN BAFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XSAFPF FOUTP BAFP AF AFB VDDA VSSA tgate
XSAFNF FOUTN BAFN AF AFB VDDA VSSA tgate
XSAFPO OUTP BAFP ACF ACFB VDDA VSSA tgate
XSAFNO OUTN BAFN ACF ACFB VDDA VSSA tgate

* Set A DAC halves
XCAPA1 SAP BAPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAPA2 SAP BAPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAPA3 SAP BAPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAPA4 SAP BAPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAPA5 SAP BAPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAPA6 SAP BAPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAPA7 SAP BAPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAPA8 SAP BAPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAPA9 SAP BAPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAPA10 SAP BAPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAPB1 SAP BAPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAPB2 SAP BAPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAPB3 SAP BAPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAPB4 SAP BAPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAPB5 SAP BAPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAPB6 SAP BAPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAPB7 SAP BAPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAPB8 SAP BAPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAPB9 SAP BAPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCAPB10 SAP BAPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCANA1 SAN BANA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCANA2 SAN BANA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCANA3 SAN BANA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCANA4 SAN BANA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCANA5 SAN BANA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCANA6 SAN BANA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCANA7 SAN BANA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCANA8 SAN BANA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCANA9 SAN BANA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCANA10 SAN BANA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCANB1 SAN BANB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCANB2 SAN BANB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCANB3 SAN BANB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCANB4 SAN BANB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCANB5 SAN BANB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCANB6 SAN BANB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCANB7 SAN BANB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCANB8 SAN BANB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCANB9 SAN BANB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCANB10 SAN BANB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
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
XCBFP1 SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFP2 SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFP3 SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFP4 SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFP5 SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFP6 SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFP7 SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFP8 SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFP9 SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFP10 SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFP11 SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFP12 SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFP13 SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFP14 SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFP15 SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFP16 SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFP17 SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFP18 SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFP19 SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFP20 SBP BBFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFN1 SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFN2 SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFN3 SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFN4 SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFN5 SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFN6 SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFN7 SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFN8 SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFN9 SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFN10 SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFN11 SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFN12 SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFN13 SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFN14 SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFN15 SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFN16 SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFN17 SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFN18 SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFN19 SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBFN20 SBN BBFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XSBFPO OUTP BBFP BCF BCFB VDDA VSSA tgate
XSBFNO OUTN BBFN BCF BCFB VDDA VSSA tgate

* Set B DAC halves
XCBPA1 SBP BBPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBPA2 SBP BBPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBPA3 SBP BBPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBPA4 SBP BBPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBPA5 SBP BBPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBPA6 SBP BBPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBPA7 SBP BBPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBPA8 SBP BBPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBPA9 SBP BBPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBPA10 SBP BBPA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBPB1 SBP BBPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBPB2 SBP BBPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBPB3 SBP BBPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBPB4 SBP BBPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBPB5 SBP BBPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBPB6 SBP BBPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBPB7 SBP BBPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBPB8 SBP BBPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBPB9 SBP BBPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBPB10 SBP BBPB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBNA1 SBN BBNA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBNA2 SBN BBNA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBNA3 SBN BBNA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBNA4 SBN BBNA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBNA5 SBN BBNA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBNA6 SBN BBNA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBNA7 SBN BBNA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBNA8 SBN BBNA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBNA9 SBN BBNA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBNA10 SBN BBNA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBNB1 SBN BBNB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBNB2 SBN BBNB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBNB3 SBN BBNB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBNB4 SBN BBNB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBNB5 SBN BBNB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBNB6 SBN BBNB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBNB7 SBN BBNB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBNB8 SBN BBNB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBNB9 SBN BBNB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCBNB10 SBN BBNB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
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
