* Front MDAC capacitor array
.subckt front_array AINP AINN OUTP OUTN SUMP SUMN VR2 VREFN VTF S2 S4 S8 S16 S32 S64
+ TRK TOP AMPF U1H U1HB U1L U1LB U2H U2HB U2L U2LB U3H U3HB U3L U3LB
+ OFF0 OFF1 OFF2 OFF3 OFF4 OFF5 VDDA VSSA

* Control complements
XITRK TRK VSSA VSSA VDDA VDDA TRKB sky130_fd_sc_hd__inv_2
XITOP TOP VSSA VSSA VDDA VDDA TOPB sky130_fd_sc_hd__inv_1
XIAMP AMPF VSSA VSSA VDDA VDDA AMPFB sky130_fd_sc_hd__inv_1

* Feedback unit, 20 sub-units of 13 fF so every ratio here is an integer
XCFP SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
XCFN SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=20 mult=20
XSFPT AINP BFP TRK TRKB VDDA VSSA tgate
XSFNT AINN BFN TRK TRKB VDDA VSSA tgate
XSFPO BFP OUTP AMPF AMPFB VDDA VSSA tgate
XSFNO BFN OUTN AMPF AMPFB VDDA VSSA tgate

* Top plates sampled at T6 level
XSTP SUMP VTF TOP TOPB VDDA VSSA tgate
XSTN SUMN VTF TOP TOPB VDDA VSSA tgate

* DAC unit 1, halves a and b
XC1PA SUMP B1PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=10 mult=10
XC1PB SUMP B1PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=10 mult=10
XC1NA SUMN B1NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=10 mult=10
XC1NB SUMN B1NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=10 mult=10
XS1PAT AINP B1PA TRK TRKB VDDA VSSA tgate
XS1PBT AINP B1PB TRK TRKB VDDA VSSA tgate
XS1NAT AINN B1NA TRK TRKB VDDA VSSA tgate
XS1NBT AINN B1NB TRK TRKB VDDA VSSA tgate
* 2 um lvt: 0.8 V reference at ss, 1.7 V
XM1PAR B1PA U1L VR2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1PAG B1PA U1LB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1PBR B1PB U1H VR2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1PBG B1PB U1HB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1NAR B1NA U1HB VR2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1NAG B1NA U1H VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1NBR B1NB U1LB VR2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1NBG B1NB U1L VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC unit 2
XC2PA SUMP B2PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=10 mult=10
XC2PB SUMP B2PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=10 mult=10
XC2NA SUMN B2NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=10 mult=10
XC2NB SUMN B2NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=10 mult=10
XS2PAT AINP B2PA TRK TRKB VDDA VSSA tgate
XS2PBT AINP B2PB TRK TRKB VDDA VSSA tgate
XS2NAT AINN B2NA TRK TRKB VDDA VSSA tgate
XS2NBT AINN B2NB TRK TRKB VDDA VSSA tgate
XM2PAR B2PA U2L VR2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2PAG B2PA U2LB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2PBR B2PB U2H VR2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2PBG B2PB U2HB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2NAR B2NA U2HB VR2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2NAG B2NA U2H VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2NBR B2NB U2LB VR2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2NBG B2NB U2L VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC unit 3
XC3PA SUMP B3PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=10 mult=10
XC3PB SUMP B3PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=10 mult=10
XC3NA SUMN B3NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=10 mult=10
XC3NB SUMN B3NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=10 mult=10
XS3PAT AINP B3PA TRK TRKB VDDA VSSA tgate
XS3PBT AINP B3PB TRK TRKB VDDA VSSA tgate
XS3NAT AINN B3NA TRK TRKB VDDA VSSA tgate
XS3NBT AINN B3NB TRK TRKB VDDA VSSA tgate
XM3PAR B3PA U3L VR2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3PAG B3PA U3LB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3PBR B3PB U3H VR2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3PBG B3PB U3HB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3NAR B3NA U3HB VR2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3NAG B3NA U3H VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3NBR B3NB U3LB VR2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3NBG B3NB U3L VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Offset DAC: one sub-unit per bit over a doubling tap span, 1 mV per code at the input.
* The positive side moves from its tap to VREFN for a set bit, the negative side the other way.
XX0 AMPF OFF0 VSSA VSSA VDDA VDDA OX0 sky130_fd_sc_hd__xor2_1
XX1 AMPF OFF1 VSSA VSSA VDDA VDDA OX1 sky130_fd_sc_hd__xor2_1
XX2 AMPF OFF2 VSSA VSSA VDDA VDDA OX2 sky130_fd_sc_hd__xor2_1
XX3 AMPF OFF3 VSSA VSSA VDDA VDDA OX3 sky130_fd_sc_hd__xor2_1
XX4 AMPF OFF4 VSSA VSSA VDDA VDDA OX4 sky130_fd_sc_hd__xor2_1
XX5 AMPF OFF5 VSSA VSSA VDDA VDDA OX5 sky130_fd_sc_hd__xor2_1
XIX0 OX0 VSSA VSSA VDDA VDDA OXB0 sky130_fd_sc_hd__inv_1
XIX1 OX1 VSSA VSSA VDDA VDDA OXB1 sky130_fd_sc_hd__inv_1
XIX2 OX2 VSSA VSSA VDDA VDDA OXB2 sky130_fd_sc_hd__inv_1
XIX3 OX3 VSSA VSSA VDDA VDDA OXB3 sky130_fd_sc_hd__inv_1
XIX4 OX4 VSSA VSSA VDDA VDDA OXB4 sky130_fd_sc_hd__inv_1
XIX5 OX5 VSSA VSSA VDDA VDDA OXB5 sky130_fd_sc_hd__inv_1

XCO0P SUMP BO0P sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCO0N SUMN BO0N sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XSO0PT S2 BO0P OX0 OXB0 VDDA VSSA tgate
XSO0PR VREFN BO0P OXB0 OX0 VDDA VSSA tgate
XSO0NT S2 BO0N OXB0 OX0 VDDA VSSA tgate
XSO0NR VREFN BO0N OX0 OXB0 VDDA VSSA tgate

XCO1P SUMP BO1P sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCO1N SUMN BO1N sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XSO1PT S4 BO1P OX1 OXB1 VDDA VSSA tgate
XSO1PR VREFN BO1P OXB1 OX1 VDDA VSSA tgate
XSO1NT S4 BO1N OXB1 OX1 VDDA VSSA tgate
XSO1NR VREFN BO1N OX1 OXB1 VDDA VSSA tgate

XCO2P SUMP BO2P sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCO2N SUMN BO2N sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XSO2PT S8 BO2P OX2 OXB2 VDDA VSSA tgate
XSO2PR VREFN BO2P OXB2 OX2 VDDA VSSA tgate
XSO2NT S8 BO2N OXB2 OX2 VDDA VSSA tgate
XSO2NR VREFN BO2N OX2 OXB2 VDDA VSSA tgate

XCO3P SUMP BO3P sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCO3N SUMN BO3N sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XSO3PT S16 BO3P OX3 OXB3 VDDA VSSA tgate
XSO3PR VREFN BO3P OXB3 OX3 VDDA VSSA tgate
XSO3NT S16 BO3N OXB3 OX3 VDDA VSSA tgate
XSO3NR VREFN BO3N OX3 OXB3 VDDA VSSA tgate

XCO4P SUMP BO4P sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCO4N SUMN BO4N sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XSO4PT S32 BO4P OX4 OXB4 VDDA VSSA tgate
XSO4PR VREFN BO4P OXB4 OX4 VDDA VSSA tgate
XSO4NT S32 BO4N OXB4 OX4 VDDA VSSA tgate
XSO4NR VREFN BO4N OX4 OXB4 VDDA VSSA tgate

XCO5P SUMP BO5P sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCO5N SUMN BO5N sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XSO5PT S64 BO5P OX5 OXB5 VDDA VSSA tgate
XSO5PR VREFN BO5P OXB5 OX5 VDDA VSSA tgate
XSO5NT S64 BO5N OXB5 OX5 VDDA VSSA tgate
XSO5NR VREFN BO5N OX5 OXB5 VDDA VSSA tgate
.ends front_array
