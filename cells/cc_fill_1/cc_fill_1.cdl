* cc_fill_1: fill, 1 site(s). Rails, NWell and pSD only; no devices.
.SUBCKT cc_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
