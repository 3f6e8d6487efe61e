* cc_tielo: tie-low. NMOS pulls L to VSS, gated by p; PMOS holds p at VDD, gated by L.
.SUBCKT cc_tielo L VDD VSS
*.PININFO L:O VDD:B VSS:B
MN0 L p VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP0 p L VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ENDS
