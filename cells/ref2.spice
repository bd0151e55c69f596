* Half-reference buffer

.subckt ref2 VREFP VREFN VR2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBIAS VDDA VSSA

* Bias mirror
xbias_diode IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 3 x IBIAS
xoutput_source VR2 IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=52 l=2 ad=15.08 as=15.08 pd=104.6 ps=104.6  $ 6.5 x IBIAS

* Input pair
* Each n-well is tied to the tail, so the lvt threshold leaves the tail in saturation at slow and cold.
* The loop-gain testbench opens the body of the gate stopper and puts its probe in series.
xgate_stopper minus minus_gate VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=2
xminus_input mirror minus_gate tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=6 ad=46.4 as=46.4 pd=320.6 ps=320.6  $ 960 um2: offset
xplus_input first plus tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=6 ad=46.4 as=46.4 pd=320.6 ps=320.6
xmirror_diode mirror mirror VSSA VSSA sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ wide: keeps the pair out of triode at fast
xmirror first mirror VSSA VSSA sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Output stage
xoutput_drive VR2 first VSSA VSSA sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcompensation VR2 first sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* Loop shaping
xfeedforward VR2 minus sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ cancels the pole of the minus node
xplus_filter plus VSSA sky130_fd_pr__cap_mim_m3_1 w=28 l=28 m=4  $ holds the plus input against tail coupling

* Decoupling
xdecoupling VR2 VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2  $ small: settles faster than a large one

* Difference network
xinput_plus1 VREFP input_plus_1 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xinput_plus2 input_plus_1 input_plus_2 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xinput_plus3 input_plus_2 input_plus_3 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xinput_plus4 input_plus_3 input_plus_4 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xinput_plus5 input_plus_4 input_plus_5 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xinput_plus6 input_plus_5 input_plus_6 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xinput_plus7 input_plus_6 input_plus_7 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xinput_plus8 input_plus_7 input_plus_8 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xinput_plus9 input_plus_8 input_plus_9 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xinput_plus10 input_plus_9 plus VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xground_plus1 plus ground_plus_1 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xground_plus2 ground_plus_1 ground_plus_2 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xground_plus3 ground_plus_2 ground_plus_3 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xground_plus4 ground_plus_3 ground_plus_4 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xground_plus5 ground_plus_4 ground_plus_5 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xground_plus6 ground_plus_5 ground_plus_6 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xground_plus7 ground_plus_6 ground_plus_7 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xground_plus8 ground_plus_7 ground_plus_8 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xground_plus9 ground_plus_8 ground_plus_9 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xground_plus10 ground_plus_9 VSSA VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xshunt_plus1 plus shunt_plus_1 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xshunt_plus2 shunt_plus_1 shunt_plus_2 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xshunt_plus3 shunt_plus_2 shunt_plus_3 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xshunt_plus4 shunt_plus_3 shunt_plus_4 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xshunt_plus5 shunt_plus_4 shunt_plus_5 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xshunt_plus6 shunt_plus_5 shunt_plus_6 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xshunt_plus7 shunt_plus_6 shunt_plus_7 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xshunt_plus8 shunt_plus_7 tap_plus VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xtap_plus1 tap_plus tap_plus_1 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xtap_plus2 tap_plus_1 VSSA VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xinput_minus1 VREFN input_minus_1 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xinput_minus2 input_minus_1 input_minus_2 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xinput_minus3 input_minus_2 input_minus_3 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xinput_minus4 input_minus_3 input_minus_4 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xinput_minus5 input_minus_4 input_minus_5 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xinput_minus6 input_minus_5 input_minus_6 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xinput_minus7 input_minus_6 input_minus_7 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xinput_minus8 input_minus_7 input_minus_8 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xinput_minus9 input_minus_8 input_minus_9 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xinput_minus10 input_minus_9 minus VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xfeedback1 VR2 feedback_1 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xfeedback2 feedback_1 feedback_2 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xfeedback3 feedback_2 feedback_3 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xfeedback4 feedback_3 feedback_4 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xfeedback5 feedback_4 feedback_5 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xfeedback6 feedback_5 feedback_6 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xfeedback7 feedback_6 feedback_7 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xfeedback8 feedback_7 feedback_8 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xfeedback9 feedback_8 feedback_9 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xfeedback10 feedback_9 minus VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xshunt_minus1 minus shunt_minus_1 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xshunt_minus2 shunt_minus_1 shunt_minus_2 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xshunt_minus3 shunt_minus_2 shunt_minus_3 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xshunt_minus4 shunt_minus_3 shunt_minus_4 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xshunt_minus5 shunt_minus_4 shunt_minus_5 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xshunt_minus6 shunt_minus_5 shunt_minus_6 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xshunt_minus7 shunt_minus_6 shunt_minus_7 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xshunt_minus8 shunt_minus_7 tap_minus VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xtap_minus1 tap_minus tap_minus_1 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xtap_minus2 tap_minus_1 VSSA VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43

* Trim reference current
* Hold VREFP - VREFN across a string of the same segments, so the trim step is a resistor ratio times Vref.
xunit1 sense unit_1 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit2 unit_1 unit_2 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit3 unit_2 unit_3 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit4 unit_3 unit_4 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit5 unit_4 unit_5 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit6 unit_5 unit_6 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit7 unit_6 unit_7 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit8 unit_7 unit_8 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit9 unit_8 unit_9 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit10 unit_9 unit_10 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit11 unit_10 unit_11 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit12 unit_11 unit_12 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit13 unit_12 unit_13 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit14 unit_13 unit_14 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit15 unit_14 unit_15 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit16 unit_15 unit_16 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit17 unit_16 unit_17 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit18 unit_17 unit_18 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit19 unit_18 unit_19 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit20 unit_19 unit_20 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit21 unit_20 unit_21 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit22 unit_21 unit_22 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit23 unit_22 unit_23 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit24 unit_23 unit_24 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit25 unit_24 unit_25 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit26 unit_25 unit_26 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit27 unit_26 unit_27 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit28 unit_27 unit_28 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit29 unit_28 unit_29 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit30 unit_29 unit_30 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit31 unit_30 unit_31 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit32 unit_31 unit_32 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit33 unit_32 unit_33 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit34 unit_33 unit_34 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit35 unit_34 unit_35 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit36 unit_35 unit_36 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit37 unit_36 unit_37 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit38 unit_37 unit_38 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit39 unit_38 unit_39 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit40 unit_39 unit_40 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit41 unit_40 unit_41 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit42 unit_41 unit_42 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit43 unit_42 unit_43 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit44 unit_43 unit_44 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit45 unit_44 unit_45 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit46 unit_45 unit_46 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit47 unit_46 unit_47 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit48 unit_47 unit_48 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit49 unit_48 unit_49 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit50 unit_49 unit_50 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit51 unit_50 unit_51 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit52 unit_51 unit_52 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit53 unit_52 unit_53 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit54 unit_53 unit_54 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit55 unit_54 unit_55 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit56 unit_55 unit_56 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit57 unit_56 unit_57 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit58 unit_57 unit_58 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit59 unit_58 unit_59 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit60 unit_59 unit_60 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit61 unit_60 unit_61 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit62 unit_61 unit_62 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit63 unit_62 unit_63 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit64 unit_63 unit_64 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit65 unit_64 unit_65 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit66 unit_65 unit_66 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit67 unit_66 unit_67 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit68 unit_67 unit_68 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit69 unit_68 unit_69 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit70 unit_69 unit_70 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit71 unit_70 unit_71 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit72 unit_71 unit_72 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit73 unit_72 unit_73 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit74 unit_73 unit_74 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit75 unit_74 unit_75 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit76 unit_75 unit_76 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit77 unit_76 unit_77 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit78 unit_77 unit_78 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit79 unit_78 unit_79 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit80 unit_79 unit_80 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit81 unit_80 unit_81 VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xunit82 unit_81 VREFN VSSA sky130_fd_pr__res_high_po_2p85 w=2.85 l=43
xsense_bias nbias IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_bias_diode nbias nbias VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_tail sense_tail nbias VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_input sense_mirror sense sense_tail VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense_reference dac_gate VREFP sense_tail VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense_load_diode sense_mirror sense_mirror VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_load dac_gate sense_mirror VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreference sense dac_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32  $ 32 cells

* Trim inputs
xinvert0 TRIM0 VSSA VSSA VDDA VDDA trim_low0 sky130_fd_sc_hd__inv_1
xbuffer0 trim_low0 VSSA VSSA VDDA VDDA trim_high0 sky130_fd_sc_hd__inv_1
xinvert1 TRIM1 VSSA VSSA VDDA VDDA trim_low1 sky130_fd_sc_hd__inv_1
xbuffer1 trim_low1 VSSA VSSA VDDA VDDA trim_high1 sky130_fd_sc_hd__inv_1
xinvert2 TRIM2 VSSA VSSA VDDA VDDA trim_low2 sky130_fd_sc_hd__inv_1
xbuffer2 trim_low2 VSSA VSSA VDDA VDDA trim_high2 sky130_fd_sc_hd__inv_1
xinvert3 TRIM3 VSSA VSSA VDDA VDDA trim_low3 sky130_fd_sc_hd__inv_1
xbuffer3 trim_low3 VSSA VSSA VDDA VDDA trim_high3 sky130_fd_sc_hd__inv_1
xinvert4 TRIM4 VSSA VSSA VDDA VDDA trim_low4 sky130_fd_sc_hd__inv_1
xbuffer4 trim_low4 VSSA VSSA VDDA VDDA trim_high4 sky130_fd_sc_hd__inv_1
xinvert5 TRIM5 VSSA VSSA VDDA VDDA trim_low5 sky130_fd_sc_hd__inv_1
xbuffer5 trim_low5 VSSA VSSA VDDA VDDA trim_high5 sky130_fd_sc_hd__inv_1

* Trim current DAC
* A set bit steers its cells into the plus tap and raises VR2, a clear bit into the minus tap.
* The extra cell always feeds the minus tap, so code 32 leaves VR2 at VREFP - VREFN.
xcell0 cell0 dac_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_plus0 tap_plus trim_low0 cell0 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_minus0 tap_minus trim_high0 cell0 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcell1 cell1 dac_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xsteer_plus1 tap_plus trim_low1 cell1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xsteer_minus1 tap_minus trim_high1 cell1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xcell2 cell2 dac_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xsteer_plus2 tap_plus trim_low2 cell2 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xsteer_minus2 tap_minus trim_high2 cell2 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xcell3 cell3 dac_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xsteer_plus3 tap_plus trim_low3 cell3 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xsteer_minus3 tap_minus trim_high3 cell3 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xcell4 cell4 dac_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xsteer_plus4 tap_plus trim_low4 cell4 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xsteer_minus4 tap_minus trim_high4 cell4 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xcell5 cell5 dac_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
xsteer_plus5 tap_plus trim_low5 cell5 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
xsteer_minus5 tap_minus trim_high5 cell5 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
xcell_extra cell_extra dac_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_extra tap_minus VSSA cell_extra VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ref2
