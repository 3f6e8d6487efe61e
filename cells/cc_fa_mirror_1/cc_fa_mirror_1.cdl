* cc_fa_mirror_1: full adder, the 28-transistor static mirror adder.
* Written from the circuit (the textbook mirror adder): carry stage COb = ~(A.B + CI.(A+B)),
* sum stage Sb = ~(A.B.CI + COb.(A+B+CI)), and an inverter on each output.
.SUBCKT cc_fa_mirror_1 A B CI CO S VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
* carry stage, pull-down
MN1 x A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN2 COb B x VSS sg13_lv_nmos w=0.64u l=0.13u
MN3 y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN4 y B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN5 COb CI y VSS sg13_lv_nmos w=0.64u l=0.13u
* carry stage, pull-up (the mirror of the pull-down)
MP1 xp A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MP2 COb B xp VDD sg13_lv_pmos w=0.96u l=0.13u
MP3 yp A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MP4 yp B VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MP5 COb CI yp VDD sg13_lv_pmos w=0.96u l=0.13u
* sum stage, pull-down: A.B.CI in series, and COb after A||B||CI
MN6 v A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN7 u B v VSS sg13_lv_nmos w=0.64u l=0.13u
MN8 Sb CI u VSS sg13_lv_nmos w=0.64u l=0.13u
MN9 z A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN10 z B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN11 z CI VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN12 Sb COb z VSS sg13_lv_nmos w=0.64u l=0.13u
* sum stage, pull-up
MP6 vp A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MP7 up B vp VDD sg13_lv_pmos w=0.96u l=0.13u
MP8 Sb CI up VDD sg13_lv_pmos w=0.96u l=0.13u
MP9 zp A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MP10 zp B VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MP11 zp CI VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MP12 Sb COb zp VDD sg13_lv_pmos w=0.96u l=0.13u
* output inverters
MN13 CO COb VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP13 CO COb VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MN14 S Sb VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP14 S Sb VDD VDD sg13_lv_pmos w=0.96u l=0.13u
.ENDS
