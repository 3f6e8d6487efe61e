* cc_fill_8: fill, 8 site(s). Rails, NWell and pSD only; no devices.
.SUBCKT cc_fill_8 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
