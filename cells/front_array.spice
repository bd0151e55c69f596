* Front MDAC capacitor array
.subckt front_array AINP AINN OUTP OUTN SUMP SUMN VR2 VREFN VTF S2 S4 S8 S16 S32 S64
+ TRK TRKB TOP TOPB AMPF AMPFB U1H U1HB U1L U1LB U2H U2HB U2L U2LB U3H U3HB U3L U3LB
+ OX0 OX1 OX2 OX3 OX4 OX5 OXB0 OXB1 OXB2 OXB3 OXB4 OXB5 VDDA VSSA

* Feedback unit, 20 sub-units of 13 fF so every ratio here is an integer.
* Sub-units are separate instances so that their mismatch averages.
XCFP0 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFP1 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFP2 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFP3 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFP4 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFP5 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFP6 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFP7 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFP8 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFP9 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFP10 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFP11 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFP12 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFP13 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFP14 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFP15 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFP16 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFP17 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFP18 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFP19 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFN0 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFN1 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFN2 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFN3 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFN4 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFN5 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFN6 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFN7 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFN8 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFN9 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFN10 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFN11 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFN12 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFN13 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFN14 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFN15 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFN16 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFN17 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFN18 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCFN19 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XSFPT AINP BFP TRK TRKB VDDA VSSA tgate
XSFNT AINN BFN TRK TRKB VDDA VSSA tgate
XSFPO BFP OUTP AMPF AMPFB VDDA VSSA tgate
XSFNO BFN OUTN AMPF AMPFB VDDA VSSA tgate

* Top plates sampled at T6 level
XSTP SUMP VTF TOP TOPB VDDA VSSA tgate
XSTN SUMN VTF TOP TOPB VDDA VSSA tgate

* DAC unit 1, halves a and b
XC1PA0 SUMP B1PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1PA1 SUMP B1PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1PA2 SUMP B1PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1PA3 SUMP B1PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1PA4 SUMP B1PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1PA5 SUMP B1PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1PA6 SUMP B1PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1PA7 SUMP B1PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1PA8 SUMP B1PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1PA9 SUMP B1PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1PB0 SUMP B1PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1PB1 SUMP B1PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1PB2 SUMP B1PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1PB3 SUMP B1PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1PB4 SUMP B1PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1PB5 SUMP B1PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1PB6 SUMP B1PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1PB7 SUMP B1PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1PB8 SUMP B1PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1PB9 SUMP B1PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1NA0 SUMN B1NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1NA1 SUMN B1NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1NA2 SUMN B1NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1NA3 SUMN B1NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1NA4 SUMN B1NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1NA5 SUMN B1NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1NA6 SUMN B1NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1NA7 SUMN B1NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1NA8 SUMN B1NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1NA9 SUMN B1NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1NB0 SUMN B1NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1NB1 SUMN B1NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1NB2 SUMN B1NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1NB3 SUMN B1NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1NB4 SUMN B1NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1NB5 SUMN B1NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1NB6 SUMN B1NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1NB7 SUMN B1NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1NB8 SUMN B1NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1NB9 SUMN B1NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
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
XC2PA0 SUMP B2PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2PA1 SUMP B2PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2PA2 SUMP B2PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2PA3 SUMP B2PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2PA4 SUMP B2PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2PA5 SUMP B2PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2PA6 SUMP B2PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2PA7 SUMP B2PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2PA8 SUMP B2PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2PA9 SUMP B2PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2PB0 SUMP B2PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2PB1 SUMP B2PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2PB2 SUMP B2PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2PB3 SUMP B2PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2PB4 SUMP B2PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2PB5 SUMP B2PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2PB6 SUMP B2PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2PB7 SUMP B2PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2PB8 SUMP B2PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2PB9 SUMP B2PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2NA0 SUMN B2NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2NA1 SUMN B2NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2NA2 SUMN B2NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2NA3 SUMN B2NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2NA4 SUMN B2NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2NA5 SUMN B2NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2NA6 SUMN B2NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2NA7 SUMN B2NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2NA8 SUMN B2NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2NA9 SUMN B2NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2NB0 SUMN B2NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2NB1 SUMN B2NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2NB2 SUMN B2NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2NB3 SUMN B2NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2NB4 SUMN B2NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2NB5 SUMN B2NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2NB6 SUMN B2NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2NB7 SUMN B2NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2NB8 SUMN B2NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2NB9 SUMN B2NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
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
XC3PA0 SUMP B3PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3PA1 SUMP B3PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3PA2 SUMP B3PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3PA3 SUMP B3PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3PA4 SUMP B3PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3PA5 SUMP B3PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3PA6 SUMP B3PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3PA7 SUMP B3PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3PA8 SUMP B3PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3PA9 SUMP B3PA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3PB0 SUMP B3PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3PB1 SUMP B3PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3PB2 SUMP B3PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3PB3 SUMP B3PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3PB4 SUMP B3PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3PB5 SUMP B3PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3PB6 SUMP B3PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3PB7 SUMP B3PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3PB8 SUMP B3PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3PB9 SUMP B3PB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3NA0 SUMN B3NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3NA1 SUMN B3NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3NA2 SUMN B3NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3NA3 SUMN B3NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3NA4 SUMN B3NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3NA5 SUMN B3NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3NA6 SUMN B3NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3NA7 SUMN B3NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3NA8 SUMN B3NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3NA9 SUMN B3NA sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3NB0 SUMN B3NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3NB1 SUMN B3NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3NB2 SUMN B3NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3NB3 SUMN B3NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3NB4 SUMN B3NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3NB5 SUMN B3NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3NB6 SUMN B3NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3NB7 SUMN B3NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3NB8 SUMN B3NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3NB9 SUMN B3NB sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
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
* OX is AMPF xor the bit, and OXB its complement, both made outside the array.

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
