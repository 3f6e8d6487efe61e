* cc_fill_4: fill, 4 site(s). Rails, NWell and pSD only; no devices.
.SUBCKT cc_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
