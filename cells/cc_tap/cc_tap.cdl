* cc_tap: well tap. NWell tied to VDD and substrate to VSS; no devices.
.SUBCKT cc_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
