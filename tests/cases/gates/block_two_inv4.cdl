* Gate test input (tests/gates_checks.py): a block CDL in OpenROAD write_cdl's form with two
* cc_inv_4 calls, so that tests/block_damage.py damaged_reference has a driver to move.
.SUBCKT cc_mult4s a b y1 y2 VDD VSS
X1 a y1 VDD VSS cc_inv_4
X2 b y2 VDD VSS cc_inv_4
.ENDS
