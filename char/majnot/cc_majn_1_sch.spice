* cc_majn_1 -- capacitive 3-input majority-not (schematic for the ngspice study in char/majnot)
* Y = not MAJ(A,B,C). Protocol: R=1 while A=B=C=0 (X held at 0 V), then R=0, then inputs change.
* Three PMOS MOS capacitors: gate on X, source=drain=bulk on the input (each in its own NWell).
* CW: assumed wiring capacitance on X (removed once the layout is extracted).
.subckt cc_majn_1 A B C R Y VDD VSS
XCA A X A A sg13_lv_pmos w=1.0u l=1.0u
XCB B X B B sg13_lv_pmos w=1.0u l=1.0u
XCC C X C C sg13_lv_pmos w=1.0u l=1.0u
XMN Y X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP Y X VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMR X R VSS VSS sg13_lv_nmos w=0.15u l=0.13u
CW X VSS 0.5f
.ends cc_majn_1
