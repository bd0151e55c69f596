* kunpipe top level
.model kunpipe_controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"]
.model kunpipe_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model kunpipe_to_cells dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.subckt kunpipe VDDA VSSA VDDD VSSD VINP VINN VREFP VREFN CLK RESET_N START CAL CAL_SEL1 CAL_SEL0
+ TRIM_OFFSET5 TRIM_OFFSET4 TRIM_OFFSET3 TRIM_OFFSET2 TRIM_OFFSET1 TRIM_OFFSET0
+ TRIM_REF5 TRIM_REF4 TRIM_REF3 TRIM_REF2 TRIM_REF1 TRIM_REF0 TRIM_LOAD
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FINE2 FINE1 FINE0 DONE CAL_DONE
+ TRIM_OFFSET_Q5 TRIM_OFFSET_Q4 TRIM_OFFSET_Q3 TRIM_OFFSET_Q2 TRIM_OFFSET_Q1 TRIM_OFFSET_Q0
+ TRIM_REF_Q5 TRIM_REF_Q4 TRIM_REF_Q3 TRIM_REF_Q2 TRIM_REF_Q1 TRIM_REF_Q0

* References, input selection and bias
XLADDER VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VTR VTF VCM
+ S2 S4 S8 S16 S32 S64 VSSA ladder
XMUX VINP VINN T8 T14 T2 SELIN SELMID SELGAIN AINP AINN VDDA VSSA input_mux
XREF2 VREFP VREFN VR2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBREF VDDA VSSA ref2
XBIAS IBF IBR IBREF VDDA VSSA bias

* Clocks and comparator strobes
XCLOCKS CLK P1 P2 P1E P2E VDDD VSSD clockgen
XSTROBES P1 P2 P1E P2E C0P FCLK RCLK VDDD VSSD strobes

* Converter core
XFLASH AINP AINN T3 T5 T7 T9 T11 T13 FCLK Q1 Q2 Q3 Q4 Q5 Q6 QB1 QB2 QB3 QB4 QB5 QB6 VDDA VSSA flash
XFRONT AINP AINN FOUTP FOUTN VR2 VREFN VTF VCM S2 S4 S8 S16 S32 S64 IBF
+ P1 P1E P2 C0N C1P Q1 Q2 Q3 Q4 Q5 Q6 QB1 QB2 QB3 QB4 QB5 QB6
+ OFF0 OFF1 OFF2 OFF3 OFF4 OFF5 VDDA VSSA VDDD VSSD front_mdac
XRSD FOUTP FOUTN ROUTP ROUTN VR2 VREFN VTR VCM T6 T8 T10 IBR
+ P1 P1E P2 P2E RCLK C0N RA_SMPR2 RA_AMP1 RB_SMP1 RB_AMP2 AMP_R RUN_P HI LO FQ
+ VDDA VSSA VDDD VSSD rsd_stage

* Controller, one input vector and one output vector, most significant bit first
ABRIN [CLK RESET_N START CAL CAL_SEL1 CAL_SEL0
+ TRIM_OFFSET5 TRIM_OFFSET4 TRIM_OFFSET3 TRIM_OFFSET2 TRIM_OFFSET1 TRIM_OFFSET0
+ TRIM_REF5 TRIM_REF4 TRIM_REF3 TRIM_REF2 TRIM_REF1 TRIM_REF0 TRIM_LOAD
+ Q6 Q5 Q4 Q3 Q2 Q1 HI LO FQ]
+ [DCLK DRESET_N DSTART DCAL DSEL1 DSEL0 DTO5 DTO4 DTO3 DTO2 DTO1 DTO0
+ DTR5 DTR4 DTR3 DTR2 DTR1 DTR0 DLOAD DQ6 DQ5 DQ4 DQ3 DQ2 DQ1 DHI DLO DFQ] kunpipe_to_logic
ACONTROL [DCLK DRESET_N DSTART DCAL DSEL1 DSEL0 DTO5 DTO4 DTO3 DTO2 DTO1 DTO0
+ DTR5 DTR4 DTR3 DTR2 DTR1 DTR0 DLOAD DQ6 DQ5 DQ4 DQ3 DQ2 DQ1 DHI DLO DFQ]
+ [DC9 DC8 DC7 DC6 DC5 DC4 DC3 DC2 DC1 DC0 DF2 DF1 DF0 DDONE DCALD
+ DOX5 DOX4 DOX3 DOX2 DOX1 DOX0 DRX5 DRX4 DRX3 DRX2 DRX1 DRX0 DSELINN DSELMID DSELGAIN
+ DC0P DC1P DC0N DRAAMP1 DRBSMP1 DRASMPR2 DRBAMP2 DAMPR DRUNP] kunpipe_controller
ABROUT [DC9 DC8 DC7 DC6 DC5 DC4 DC3 DC2 DC1 DC0 DF2 DF1 DF0 DDONE DCALD
+ DOX5 DOX4 DOX3 DOX2 DOX1 DOX0 DRX5 DRX4 DRX3 DRX2 DRX1 DRX0 DSELINN DSELMID DSELGAIN
+ DC0P DC1P DC0N DRAAMP1 DRBSMP1 DRASMPR2 DRBAMP2 DAMPR DRUNP]
+ [CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FINE2 FINE1 FINE0 DONE CAL_DONE
+ OX5 OFF4 OFF3 OFF2 OFF1 OFF0 RX5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SELINN SELMID SELGAIN
+ C0P C1P C0N RA_AMP1 RB_SMP1 RA_SMPR2 RB_AMP2 AMP_R RUN_P] kunpipe_to_cells

* Trim codes are held exclusive-or 32, so restore the top bit
XIOX5 OX5 VSSD VSSD VDDD VDDD OFF5 sky130_fd_sc_hd__inv_1
XIRX5 RX5 VSSD VSSD VDDD VDDD TRIM5 sky130_fd_sc_hd__inv_1
XISEL SELINN VSSD VSSD VDDD VDDD SELIN sky130_fd_sc_hd__inv_1

* Trim code read-back
XBTO5 OFF5 VSSD VSSD VDDD VDDD TRIM_OFFSET_Q5 sky130_fd_sc_hd__buf_1
XBTO4 OFF4 VSSD VSSD VDDD VDDD TRIM_OFFSET_Q4 sky130_fd_sc_hd__buf_1
XBTO3 OFF3 VSSD VSSD VDDD VDDD TRIM_OFFSET_Q3 sky130_fd_sc_hd__buf_1
XBTO2 OFF2 VSSD VSSD VDDD VDDD TRIM_OFFSET_Q2 sky130_fd_sc_hd__buf_1
XBTO1 OFF1 VSSD VSSD VDDD VDDD TRIM_OFFSET_Q1 sky130_fd_sc_hd__buf_1
XBTO0 OFF0 VSSD VSSD VDDD VDDD TRIM_OFFSET_Q0 sky130_fd_sc_hd__buf_1
XBTR5 TRIM5 VSSD VSSD VDDD VDDD TRIM_REF_Q5 sky130_fd_sc_hd__buf_1
XBTR4 TRIM4 VSSD VSSD VDDD VDDD TRIM_REF_Q4 sky130_fd_sc_hd__buf_1
XBTR3 TRIM3 VSSD VSSD VDDD VDDD TRIM_REF_Q3 sky130_fd_sc_hd__buf_1
XBTR2 TRIM2 VSSD VSSD VDDD VDDD TRIM_REF_Q2 sky130_fd_sc_hd__buf_1
XBTR1 TRIM1 VSSD VSSD VDDD VDDD TRIM_REF_Q1 sky130_fd_sc_hd__buf_1
XBTR0 TRIM0 VSSD VSSD VDDD VDDD TRIM_REF_Q0 sky130_fd_sc_hd__buf_1

* Estimated wiring
CWAP AINP VSSA 50f
CWAN AINN VSSA 50f
CWVR2 VR2 VSSA 100f
CWFP FOUTP VSSA 20f
CWFN FOUTN VSSA 20f
CWP1 P1 VSSD 30f
CWP2 P2 VSSD 30f
CWP1E P1E VSSD 20f
CWP2E P2E VSSD 20f
.ends kunpipe
