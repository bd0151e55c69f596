* Front MDAC
.subckt front_mdac AINP AINN OUTP OUTN VR2 VREFN VTF VCM S2 S4 S8 S16 S32 S64 IBF
+ P1 P1E P2 C0N C1P Q1 Q2 Q3 Q4 Q5 Q6 QB1 QB2 QB3 QB4 QB5 QB6
+ OFF0 OFF1 OFF2 OFF3 OFF4 OFF5 VDDA VSSA VDDD VSSD

* Track from c1 P2 until P1 (and P1E for the top plates) ends in c0
XIP1 P1 VSSD VSSD VDDD VDDD P1B sky130_fd_sc_hd__inv_1
XIP1E P1E VSSD VSSD VDDD VDDD P1EB sky130_fd_sc_hd__inv_1
XGTRK P1B C1P C0N VSSD VSSD VDDD VDDD TRK sky130_fd_sc_hd__o21ai_2
XGTOP P1EB C1P C0N VSSD VSSD VDDD VDDD TOP sky130_fd_sc_hd__o21ai_1

* Amplify in c0 P2 and hold the residue in closed loop through c1 P1
XGAMP P2 C1P C0N VSSD VSSD VDDD VDDD AMPF sky130_fd_sc_hd__o21a_2
XGDAC P2 C0N VSSD VSSD VDDD VDDD PHF sky130_fd_sc_hd__and2_2

* DAC units from flash pairs (Q4, Q3), (Q5, Q2), (Q6, Q1)
XU1H PHF Q4 VSSD VSSD VDDD VDDD U1H sky130_fd_sc_hd__and2_1
XU1HB PHF QB4 VSSD VSSD VDDD VDDD U1HB sky130_fd_sc_hd__and2_1
XU1L PHF Q3 VSSD VSSD VDDD VDDD U1L sky130_fd_sc_hd__and2_1
XU1LB PHF QB3 VSSD VSSD VDDD VDDD U1LB sky130_fd_sc_hd__and2_1
XU2H PHF Q5 VSSD VSSD VDDD VDDD U2H sky130_fd_sc_hd__and2_1
XU2HB PHF QB5 VSSD VSSD VDDD VDDD U2HB sky130_fd_sc_hd__and2_1
XU2L PHF Q2 VSSD VSSD VDDD VDDD U2L sky130_fd_sc_hd__and2_1
XU2LB PHF QB2 VSSD VSSD VDDD VDDD U2LB sky130_fd_sc_hd__and2_1
XU3H PHF Q6 VSSD VSSD VDDD VDDD U3H sky130_fd_sc_hd__and2_1
XU3HB PHF QB6 VSSD VSSD VDDD VDDD U3HB sky130_fd_sc_hd__and2_1
XU3L PHF Q1 VSSD VSSD VDDD VDDD U3L sky130_fd_sc_hd__and2_1
XU3LB PHF QB1 VSSD VSSD VDDD VDDD U3LB sky130_fd_sc_hd__and2_1

* Array controls and complements, on the analog supply as before
XITRK TRK VSSA VSSA VDDA VDDA TRKB sky130_fd_sc_hd__inv_2
XITOP TOP VSSA VSSA VDDA VDDA TOPB sky130_fd_sc_hd__inv_1
XIAMP AMPF VSSA VSSA VDDA VDDA AMPFB sky130_fd_sc_hd__inv_1

* Offset DAC bits, inverted while amplifying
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

XARRAY AINP AINN OUTP OUTN SUMP SUMN VR2 VREFN VTF S2 S4 S8 S16 S32 S64
+ TRK TRKB TOP TOPB AMPF AMPFB U1H U1HB U1L U1LB U2H U2HB U2L U2LB U3H U3HB U3L U3LB
+ OX0 OX1 OX2 OX3 OX4 OX5 OXB0 OXB1 OXB2 OXB3 OXB4 OXB5 VDDA VSSA front_array

* A rise at SUMP must pull OUTP down, so SUMP goes to INN
XOTA SUMN SUMP OUTP OUTN VCM IBF AMPF VDDA VSSA fc_ota

* Estimated wiring to the amplifier, the array's own comes from its extraction
CWOP OUTP VSSA 30f
CWON OUTN VSSA 30f
.ends front_mdac
