* cc_fill_2: fill, 2 site(s). Rails, NWell and pSD only; no devices.
.SUBCKT cc_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
