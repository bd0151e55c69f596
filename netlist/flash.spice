* Flash of six comparators
.subckt flash AINP AINN T3 T5 T7 T9 T11 T13 FCLK Q1 Q2 Q3 Q4 Q5 Q6 QB1 QB2 QB3 QB4 QB5 QB6 VDDA VSSA

* Thresholds at -0.5, -0.3, -0.1, +0.1, +0.3, +0.5 V
XC1 AINP AINN T3 T13 FCLK Q1 QB1 VDDA VSSA comparator
XC2 AINP AINN T5 T11 FCLK Q2 QB2 VDDA VSSA comparator
XC3 AINP AINN T7 T9 FCLK Q3 QB3 VDDA VSSA comparator
XC4 AINP AINN T9 T7 FCLK Q4 QB4 VDDA VSSA comparator
XC5 AINP AINN T11 T5 FCLK Q5 QB5 VDDA VSSA comparator
XC6 AINP AINN T13 T3 FCLK Q6 QB6 VDDA VSSA comparator

* Estimated wiring
CWQ1 Q1 VSSA 5f
CWQ2 Q2 VSSA 5f
CWQ3 Q3 VSSA 5f
CWQ4 Q4 VSSA 5f
CWQ5 Q5 VSSA 5f
CWQ6 Q6 VSSA 5f
.ends flash
