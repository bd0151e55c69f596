* RSD stage
.subckt rsd_stage FOUTP FOUTN OUTP OUTN VR2 VREFN VTR VCM T6 T8 T10 IBR
+ P1 P1E P2 P2E RCLK C0N RA_SMPR2 RA_AMP1 RB_SMP1 RB_AMP2 AMP_R RUN_P HI LO FQ
+ VDDA VSSA VDDD VSSD

* Set A samples the front in c0 P2 and the own output later
XGAF P2 C0N VSSD VSSD VDDD VDDD AF sky130_fd_sc_hd__and2_2
XGAR P2 RA_SMPR2 VSSD VSSD VDDD VDDD AR sky130_fd_sc_hd__and2_2
XGAT C0N RA_SMPR2 P2E VSSD VSSD VDDD VDDD AT sky130_fd_sc_hd__o21a_1
XGAA HOLDD P1 RA_AMP1 VSSD VSSD VDDD VDDD AA sky130_fd_sc_hd__and3b_2
XGACF AR AA VSSD VSSD VDDD VDDD ACF sky130_fd_sc_hd__or2_1

* Set B samples in P1 and amplifies in P2
XGBR P1 RB_SMP1 VSSD VSSD VDDD VDDD BR sky130_fd_sc_hd__and2_2
XGBT P1E RB_SMP1 VSSD VSSD VDDD VDDD BT sky130_fd_sc_hd__and2_1
XGBA HOLDD P2 RB_AMP2 VSSD VSSD VDDD VDDD BA sky130_fd_sc_hd__and3b_2
XGBCF BR BA VSSD VSSD VDDD VDDD BCF sky130_fd_sc_hd__or2_1

* Decisions for each set, held while that set amplifies
* A decision strobed in a window belongs to the other set, so it must not reach the DAC of
* the set that is still amplifying.
XLAH HI P1 VSSD VSSD VDDD VDDD HA HAN sky130_fd_sc_hd__dlxbn_1
XLAL LO P1 VSSD VSSD VDDD VDDD LA LAN sky130_fd_sc_hd__dlxbn_1
XLBH HI P2 VSSD VSSD VDDD VDDD HB HBN sky130_fd_sc_hd__dlxbn_1
XLBL LO P2 VSSD VSSD VDDD VDDD LB LBN sky130_fd_sc_hd__dlxbn_1

* DAC halves
XAH AA HA VSSD VSSD VDDD VDDD AH sky130_fd_sc_hd__and2_1
XAHB AA HAN VSSD VSSD VDDD VDDD AHB sky130_fd_sc_hd__and2_1
XAL AA LA VSSD VSSD VDDD VDDD AL sky130_fd_sc_hd__and2_1
XALB AA LAN VSSD VSSD VDDD VDDD ALB sky130_fd_sc_hd__and2_1
XBH BA HB VSSD VSSD VDDD VDDD BH sky130_fd_sc_hd__and2_1
XBHB BA HBN VSSD VSSD VDDD VDDD BHB sky130_fd_sc_hd__and2_1
XBL BA LB VSSD VSSD VDDD VDDD BL sky130_fd_sc_hd__and2_1
XBLB BA LBN VSSD VSSD VDDD VDDD BLB sky130_fd_sc_hd__and2_1

* Summing nodes held while idle and reset in every non-overlap
* The reset clears the kick that a strobe leaves through the amplifying set's feedback unit.
* HOLD and the amplify switches share their phase edges, so each waits for the other. AA and BA
* close only after HOLD has let go, and HOLD returns only after both have opened. The falls of
* AA and BA still follow P1 and P2 alone and end the RSD windows.
XGHOLDQ P1 P2 RUN_P VSSD VSSD VDDD VDDD HOLDQ sky130_fd_sc_hd__o21ai_1
XGAB AA BA VSSD VSSD VDDD VDDD AB sky130_fd_sc_hd__or2_1
* 9.4 kohm into 200 fF: about 1.3 ns at the fast corner. Three kit delay cells in each path
* gave the same gap but cost a sixth of a conversion's time steps with their slow inner nodes.
XDAB AB ABD VDDD VSSD rcdelay l=20
XGHOLD ABD HOLDQ VSSD VSSD VDDD VDDD HOLD sky130_fd_sc_hd__nor2b_1
XDHOLD HOLD HOLDD VDDD VSSD rcdelay l=20

XARRAY FOUTP FOUTN OUTP OUTN SUMP SUMN VR2 VREFN VTR
+ AF AR ACF AT AA AH AHB AL ALB BR BCF BT BA BH BHB BL BLB HOLD VDDA VSSA rsd_array
XOTA SUMN SUMP OUTP OUTN VCM IBR AMP_R VDDA VSSA fc_ota

* Comparators read the front residue until c1 P1 begins, then the own output
* Behind tgate, the strobe's kick shrank the comparators' input difference by up to 0.14 V, so
* the own-output pair is wide. The front pair, which D1 reads, conducts from the start of c0 P2
* and is medium: tgate_wide there slowed the front's settling past its row.
XIP1 P1 VSSD VSSD VDDD VDDD P1B sky130_fd_sc_hd__inv_1
XGSF C0N P1B VSSD VSSD VDDD VDDD SRCF sky130_fd_sc_hd__and2_1
XISF SRCF VSSD VSSD VDDD VDDD SRCR sky130_fd_sc_hd__inv_1
XSCFP FOUTP CINP SRCF SRCR VDDA VSSA tgate_medium
XSCFN FOUTN CINN SRCF SRCR VDDA VSSA tgate_medium
XSCRP OUTP CINP SRCR SRCF VDDA VSSA tgate_wide
XSCRN OUTN CINN SRCR SRCF VDDA VSSA tgate_wide

* Thresholds at +0.2 and -0.2 V, final bit at zero
XCHI CINP CINN T10 T6 RCLK HI HIB VDDA VSSA comparator
XCLO CINP CINN T6 T10 RCLK LO LOB VDDA VSSA comparator
XCFIN OUTP OUTN T8 T8 RCLK FQ FQB VDDA VSSA comparator

* Estimated wiring
CWSP SUMP VSSA 10f
CWSN SUMN VSSA 10f
CWOP OUTP VSSA 40f
CWON OUTN VSSA 40f
.ends rsd_stage
