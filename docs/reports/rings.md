# Ring oscillators (issue 8)

Written by `flow/ring/ring.py` (`make rings`): one ring per library full adder, each stage the adder's carry path CI->CO (A = 1, B = tie-low; stage 0's A = EN) and a `cc_inv_1` (a reset adder: a `cc_xnor2_1` with B = R, the other stages' A = ~R; R high with EN low, then R low, then EN high); placed and routed by OpenROAD (`flow/block.tcl`), merged with our cell GDS, extracted flat by Magic (coupling caps, cthresh 0), simulated in ngspice at tt 1.20 V 25 C, EN rising after 1 ns. Period: mean over 6 cycles of OUT after 3. Predicted: Liberty `views/cc_cells_typ_1p20V_25C.lib`, adder CI->CO (when A&!B) and inverter A->Y (xnor A->Y when !B), rise and fall, at each stage's iterated input slew and its load (fanout pin capacitance + extracted wire capacitance).

## Checks

| check | result | detail |
|---|---|---|
| cc_ro_fa_mirror_1_11: oscillates, period within 10% of the Liberty prediction | PASS | loop of 22 cells through OUT, 11 inverting: odd, an oscillator; simulated 6.2949 ns, predicted 5.8781 ns, ratio 1.071, OUT -0.023..1.233 V |
| cc_ro_fa_pt10r_1_11: oscillates, period within 10% of the Liberty prediction | PASS | loop of 22 cells through OUT, 11 inverting: odd, an oscillator; simulated 5.6458 ns, predicted 5.3610 ns, ratio 1.053, OUT -0.023..1.234 V |
| cc_ro_fa_maj16_1_11: oscillates, period within 10% of the Liberty prediction | PASS | loop of 22 cells through OUT, 11 inverting: odd, an oscillator; simulated 20.4801 ns, predicted 18.6774 ns, ratio 1.097, OUT -0.005..1.213 V |
| cc_ro_fa_mirror_1_10 (even, damaged): static loop check refuses it | PASS | loop of 20 cells through OUT, 10 inverting: even, a latch, not an oscillator |
| cc_ro_fa_mirror_1_10 (even, damaged): simulation shows no oscillation | PASS | 0 rising VDD/2 crossings of OUT after EN in 81.2 ns, OUT -0.000..-0.000 V after 3 predicted periods, -0.000 V at the end: not an oscillator |
| bad input stops the ring flow: cell missing from the LEF | PASS | cell cc_inv_1 (instances: u_inv0, u_inv1, u_inv2 ...) is not a MACRO in the LEF build/flow/ring/bad/no_inv.lef |
| bad input stops the ring flow: cell missing from the GDS | PASS | cell cc_fa_mirror_1 (instances: u_fa0, u_fa1, u_fa2 ...) has no structure in the GDS build/flow/ring/bad/no_adder.gds |
| bad input stops the ring flow: ngspice missing from PATH | PASS | ring flow: openroad, magic, ngspice not on PATH |

## Rings

| ring | stages (static loop) | predicted ns | simulated ns | ratio | OUT min..max V | die um | wall s (OpenROAD / merge / pex / ngspice / total) |
|---|---|---|---|---|---|---|---|
| cc_ro_fa_mirror_1_11 | 11 (11 adders in the loop, odd) | 5.8781 | 6.2949 | 1.071 | -0.023..1.233 | 79.68 x 37.80 (core 70.08 x 22.68, 24 cells) | 25.3 / 3.1 / 0.8 / 37.4 / 66.7 |
| cc_ro_fa_pt10r_1_11 | 11 (11 adders in the loop, odd) | 5.3610 | 5.6458 | 1.053 | -0.023..1.234 | 79.68 x 37.80 (core 70.08 x 22.68, 24 cells) | 28.5 / 3.3 / 1.0 / 40.4 / 73.2 |
| cc_ro_fa_maj16_1_11 | 11 (11 adders in the loop, odd) | 18.6774 | 20.4801 | 1.097 | -0.005..1.213 | 114.24 x 52.92 (core 104.64 x 37.80, 24 cells) | 83.2 / 3.2 / 1.1 / 175.8 / 263.3 |
| cc_ro_fa_mirror_1_10 | 10 (10 adders in the loop, NOT an oscillator) | 5.4286 | none | - | -0.000..-0.000 | 79.68 x 37.80 (core 70.08 x 22.68, 22 cells) | 15.8 / 3.0 / 0.7 / 16.8 / 36.4 |

### cc_ro_fa_mirror_1_11: prediction per stage (last period)

cc_fa_mirror_1 CI->CO when "A&!B", cc_inv_1 A->Y (no when); slews iterated 8 laps (period of laps 3-4 5.8781 ns, laps 7-8 5.8781 ns).

| stage | edge at CO | adder CI->CO ns | load co pF | inverter ns | load n pF | slew out ns |
|---|---|---|---|---|---|---|
| 0 | rise | 0.1817 | 0.00513 | 0.0692 | 0.01358 | 0.0589 |
| 1 | fall | 0.2023 | 0.00490 | 0.0837 | 0.01448 | 0.0819 |
| 2 | rise | 0.1833 | 0.00591 | 0.0693 | 0.01311 | 0.0578 |
| 3 | fall | 0.2033 | 0.00519 | 0.0793 | 0.01309 | 0.0761 |
| 4 | rise | 0.1781 | 0.00517 | 0.0691 | 0.01353 | 0.0588 |
| 5 | fall | 0.2028 | 0.00501 | 0.0797 | 0.01329 | 0.0769 |
| 6 | rise | 0.1786 | 0.00522 | 0.0678 | 0.01302 | 0.0572 |
| 7 | fall | 0.2015 | 0.00483 | 0.0812 | 0.01380 | 0.0790 |
| 8 | rise | 0.1776 | 0.00477 | 0.0686 | 0.01358 | 0.0588 |
| 9 | fall | 0.2077 | 0.00614 | 0.0814 | 0.01333 | 0.0775 |
| 10 | rise | 0.1803 | 0.00558 | 0.0753 | 0.01542 | 0.0648 |
| 0 | fall | 0.2053 | 0.00513 | 0.0809 | 0.01358 | 0.0782 |
| 1 | rise | 0.1778 | 0.00490 | 0.0713 | 0.01447 | 0.0616 |
| 2 | fall | 0.2076 | 0.00591 | 0.0803 | 0.01311 | 0.0765 |
| 3 | rise | 0.1783 | 0.00519 | 0.0679 | 0.01309 | 0.0574 |
| 4 | fall | 0.2030 | 0.00517 | 0.0808 | 0.01354 | 0.0780 |
| 5 | rise | 0.1781 | 0.00501 | 0.0682 | 0.01329 | 0.0579 |
| 6 | fall | 0.2034 | 0.00522 | 0.0791 | 0.01303 | 0.0759 |
| 7 | rise | 0.1766 | 0.00483 | 0.0693 | 0.01379 | 0.0595 |
| 8 | fall | 0.2020 | 0.00477 | 0.0804 | 0.01359 | 0.0781 |
| 9 | rise | 0.1828 | 0.00614 | 0.0703 | 0.01333 | 0.0586 |
| 10 | fall | 0.2052 | 0.00558 | 0.0879 | 0.01542 | 0.0860 |

Wire capacitance (extracted, less the cells' own pin parasitics), fF: co[0] 0.99, n[0] 1.11, co[1] 0.75, n[1] 2.00, co[2] 1.77, n[2] 0.64, co[3] 1.05, n[3] 0.62, co[4] 1.02, n[4] 1.07, co[5] 0.86, n[5] 0.82, co[6] 1.08, n[6] 0.56, co[7] 0.68, n[7] 1.33, co[8] 0.62, n[8] 1.11, co[9] 2.00, n[9] 0.86, co[10] 1.43, n[10] 2.95.

Simulated cycles (ns): 6.2947, 6.2951, 6.2949, 6.2946, 6.2947, 6.2951.

Per stage in the ring (one period after cycle 8), predicted / simulated, ns (edge = the adder's CI and CO edge):

| stage | edge | CI slew | adder CI->CO | inverter A->Y |
|---|---|---|---|---|
| 0 | rise | 0.0860 / 0.0902 | 0.1817 / 0.1993 | 0.0692 / 0.0736 |
| 0 | fall | 0.0648 / 0.0707 | 0.2053 / 0.2173 | 0.0809 / 0.0831 |
| 1 | rise | 0.0782 / 0.0812 | 0.1778 / 0.1942 | 0.0713 / 0.0760 |
| 1 | fall | 0.0589 / 0.0639 | 0.2023 / 0.2131 | 0.0837 / 0.0858 |
| 2 | rise | 0.0819 / 0.0847 | 0.1833 / 0.1993 | 0.0693 / 0.0751 |
| 2 | fall | 0.0616 / 0.0657 | 0.2076 / 0.2187 | 0.0803 / 0.0839 |
| 3 | rise | 0.0765 / 0.0801 | 0.1783 / 0.1948 | 0.0679 / 0.0736 |
| 3 | fall | 0.0578 / 0.0626 | 0.2033 / 0.2152 | 0.0793 / 0.0831 |
| 4 | rise | 0.0761 / 0.0798 | 0.1781 / 0.1949 | 0.0691 / 0.0750 |
| 4 | fall | 0.0574 / 0.0628 | 0.2030 / 0.2152 | 0.0808 / 0.0845 |
| 5 | rise | 0.0780 / 0.0814 | 0.1781 / 0.1962 | 0.0682 / 0.0728 |
| 5 | fall | 0.0588 / 0.0642 | 0.2028 / 0.2165 | 0.0797 / 0.0820 |
| 6 | rise | 0.0769 / 0.0796 | 0.1786 / 0.1989 | 0.0678 / 0.0740 |
| 6 | fall | 0.0579 / 0.0613 | 0.2034 / 0.2192 | 0.0791 / 0.0831 |
| 7 | rise | 0.0759 / 0.0794 | 0.1766 / 0.1921 | 0.0693 / 0.0744 |
| 7 | fall | 0.0572 / 0.0614 | 0.2015 / 0.2121 | 0.0812 / 0.0841 |
| 8 | rise | 0.0790 / 0.0828 | 0.1776 / 0.1979 | 0.0686 / 0.0730 |
| 8 | fall | 0.0595 / 0.0645 | 0.2020 / 0.2177 | 0.0804 / 0.0827 |
| 9 | rise | 0.0781 / 0.0806 | 0.1828 / 0.1980 | 0.0703 / 0.0765 |
| 9 | fall | 0.0588 / 0.0635 | 0.2077 / 0.2178 | 0.0814 / 0.0850 |
| 10 | rise | 0.0775 / 0.0818 | 0.1803 / 0.1958 | 0.0753 / 0.0816 |
| 10 | fall | 0.0586 / 0.0646 | 0.2052 / 0.2159 | 0.0879 / 0.0917 |

Sums over the ring: adders predicted 4.2172 ns, simulated 4.5402 ns (+7.7%); inverters predicted 1.6609 ns, simulated 1.7545 ns (+5.6%).

cc_fa_mirror_1 CI->CO (A = 1, B = 0) outside the ring, standalone extracted cells, no wires (`stage_bench`): driven by an extracted cc_inv_1 and loaded by one; the same slew as an ideal ramp into its Liberty input capacitance (the characterisation's condition); the Liberty table there:

| CI edge | slew ns | cell-driven ns | ideal ramp ns | Liberty ns | driven / ramp | ramp / Liberty |
|---|---|---|---|---|---|---|
| rise | 0.0726 | 0.1853 | 0.1762 | 0.1726 | 1.051 | 1.021 |
| fall | 0.0565 | 0.2059 | 0.2038 | 0.1983 | 1.010 | 1.028 |

### cc_ro_fa_pt10r_1_11: prediction per stage (last period)

cc_fa_pt10r_1 CI->CO when "A&!B", cc_inv_1 A->Y (no when); slews iterated 8 laps (period of laps 3-4 5.3610 ns, laps 7-8 5.3610 ns).

| stage | edge at CO | adder CI->CO ns | load co pF | inverter ns | load n pF | slew out ns |
|---|---|---|---|---|---|---|
| 0 | rise | 0.1786 | 0.00539 | 0.0506 | 0.00733 | 0.0389 |
| 1 | fall | 0.1921 | 0.00634 | 0.0562 | 0.00669 | 0.0488 |
| 2 | rise | 0.1709 | 0.00513 | 0.0503 | 0.00736 | 0.0389 |
| 3 | fall | 0.2026 | 0.00885 | 0.0582 | 0.00641 | 0.0491 |
| 4 | rise | 0.1817 | 0.00777 | 0.0590 | 0.00896 | 0.0455 |
| 5 | fall | 0.1979 | 0.00706 | 0.0587 | 0.00719 | 0.0513 |
| 6 | rise | 0.1772 | 0.00641 | 0.0535 | 0.00777 | 0.0410 |
| 7 | fall | 0.1958 | 0.00701 | 0.0619 | 0.00811 | 0.0551 |
| 8 | rise | 0.1898 | 0.00912 | 0.0552 | 0.00691 | 0.0401 |
| 9 | fall | 0.1899 | 0.00570 | 0.0591 | 0.00776 | 0.0530 |
| 10 | rise | 0.1709 | 0.00466 | 0.0581 | 0.01040 | 0.0483 |
| 0 | fall | 0.1921 | 0.00540 | 0.0572 | 0.00732 | 0.0509 |
| 1 | rise | 0.1767 | 0.00634 | 0.0503 | 0.00670 | 0.0376 |
| 2 | fall | 0.1865 | 0.00513 | 0.0570 | 0.00736 | 0.0509 |
| 3 | rise | 0.1869 | 0.00885 | 0.0533 | 0.00642 | 0.0384 |
| 4 | fall | 0.1979 | 0.00777 | 0.0658 | 0.00895 | 0.0591 |
| 5 | rise | 0.1832 | 0.00706 | 0.0528 | 0.00719 | 0.0396 |
| 6 | fall | 0.1927 | 0.00641 | 0.0600 | 0.00777 | 0.0534 |
| 7 | rise | 0.1805 | 0.00701 | 0.0554 | 0.00811 | 0.0424 |
| 8 | fall | 0.2052 | 0.00912 | 0.0602 | 0.00690 | 0.0513 |
| 9 | rise | 0.1743 | 0.00569 | 0.0523 | 0.00776 | 0.0405 |
| 10 | fall | 0.1858 | 0.00467 | 0.0670 | 0.01040 | 0.0637 |

Wire capacitance (extracted, less the cells' own pin parasitics), fF: co[0] 1.25, n[0] 2.01, co[1] 2.19, n[1] 1.38, co[2] 0.98, n[2] 2.04, co[3] 4.71, n[3] 1.10, co[4] 3.63, n[4] 3.64, co[5] 2.91, n[5] 1.88, co[6] 2.27, n[6] 2.46, co[7] 2.86, n[7] 2.79, co[8] 4.98, n[8] 1.59, co[9] 1.55, n[9] 2.45, co[10] 0.52, n[10] 5.08.

Simulated cycles (ns): 5.6462, 5.6457, 5.6455, 5.6464, 5.6459, 5.6454.

Per stage in the ring (one period after cycle 8), predicted / simulated, ns (edge = the adder's CI and CO edge):

| stage | edge | CI slew | adder CI->CO | inverter A->Y |
|---|---|---|---|---|
| 0 | rise | 0.0637 / 0.0597 | 0.1786 / 0.1910 | 0.0506 / 0.0539 |
| 0 | fall | 0.0483 / 0.0498 | 0.1921 / 0.2018 | 0.0572 / 0.0586 |
| 1 | rise | 0.0509 / 0.0494 | 0.1767 / 0.1884 | 0.0503 / 0.0539 |
| 1 | fall | 0.0389 / 0.0420 | 0.1921 / 0.2019 | 0.0562 / 0.0586 |
| 2 | rise | 0.0488 / 0.0476 | 0.1709 / 0.1803 | 0.0503 / 0.0530 |
| 2 | fall | 0.0376 / 0.0396 | 0.1865 / 0.1938 | 0.0570 / 0.0582 |
| 3 | rise | 0.0509 / 0.0484 | 0.1869 / 0.1955 | 0.0533 / 0.0569 |
| 3 | fall | 0.0389 / 0.0413 | 0.2026 / 0.2097 | 0.0582 / 0.0603 |
| 4 | rise | 0.0491 / 0.0478 | 0.1817 / 0.1920 | 0.0590 / 0.0634 |
| 4 | fall | 0.0384 / 0.0429 | 0.1979 / 0.2072 | 0.0658 / 0.0682 |
| 5 | rise | 0.0591 / 0.0577 | 0.1832 / 0.1934 | 0.0528 / 0.0562 |
| 5 | fall | 0.0455 / 0.0485 | 0.1979 / 0.2059 | 0.0587 / 0.0608 |
| 6 | rise | 0.0513 / 0.0502 | 0.1772 / 0.1873 | 0.0535 / 0.0592 |
| 6 | fall | 0.0396 / 0.0431 | 0.1927 / 0.2013 | 0.0600 / 0.0642 |
| 7 | rise | 0.0534 / 0.0525 | 0.1805 / 0.1907 | 0.0554 / 0.0645 |
| 7 | fall | 0.0410 / 0.0440 | 0.1958 / 0.2042 | 0.0619 / 0.0695 |
| 8 | rise | 0.0551 / 0.0550 | 0.1898 / 0.2005 | 0.0552 / 0.0588 |
| 8 | fall | 0.0424 / 0.0464 | 0.2052 / 0.2147 | 0.0602 / 0.0627 |
| 9 | rise | 0.0513 / 0.0504 | 0.1743 / 0.1842 | 0.0523 / 0.0563 |
| 9 | fall | 0.0401 / 0.0431 | 0.1899 / 0.1986 | 0.0591 / 0.0614 |
| 10 | rise | 0.0530 / 0.0516 | 0.1709 / 0.1817 | 0.0581 / 0.0611 |
| 10 | fall | 0.0405 / 0.0436 | 0.1858 / 0.1943 | 0.0670 / 0.0680 |

Sums over the ring: adders predicted 4.1091 ns, simulated 4.3183 ns (+5.1%); inverters predicted 1.2519 ns, simulated 1.3277 ns (+6.0%).

cc_fa_pt10r_1 CI->CO (A = 1, B = 0) outside the ring, standalone extracted cells, no wires (`stage_bench`): driven by an extracted cc_inv_1 and loaded by one; the same slew as an ideal ramp into its Liberty input capacitance (the characterisation's condition); the Liberty table there:

| CI edge | slew ns | cell-driven ns | ideal ramp ns | Liberty ns | driven / ramp | ramp / Liberty |
|---|---|---|---|---|---|---|
| rise | 0.0364 | 0.1700 | 0.1656 | 0.1615 | 1.027 | 1.025 |
| fall | 0.0300 | 0.1841 | 0.1850 | 0.1792 | 0.995 | 1.033 |

### cc_ro_fa_maj16_1_11: prediction per stage (last period)

cc_fa_maj16_1 CI->CO when "A&!B", cc_xnor2_1 A->Y when "!B"; slews iterated 8 laps (period of laps 3-4 18.6774 ns, laps 7-8 18.6774 ns).

| stage | edge at CO | adder CI->CO ns | load co pF | inverter ns | load n pF | slew out ns |
|---|---|---|---|---|---|---|
| 0 | rise | 0.6174 | 0.00868 | 0.1923 | 0.01780 | 0.1325 |
| 1 | fall | 0.6029 | 0.00841 | 0.2527 | 0.01942 | 0.2264 |
| 2 | rise | 0.6415 | 0.01256 | 0.2154 | 0.02111 | 0.1512 |
| 3 | fall | 0.6228 | 0.01192 | 0.2392 | 0.01705 | 0.2092 |
| 4 | rise | 0.6404 | 0.01370 | 0.2014 | 0.01831 | 0.1372 |
| 5 | fall | 0.6056 | 0.00886 | 0.2377 | 0.01728 | 0.2099 |
| 6 | rise | 0.6211 | 0.01030 | 0.2200 | 0.02251 | 0.1576 |
| 7 | fall | 0.6111 | 0.00974 | 0.2477 | 0.01852 | 0.2199 |
| 8 | rise | 0.6280 | 0.01073 | 0.2104 | 0.02064 | 0.1481 |
| 9 | fall | 0.6101 | 0.00962 | 0.2354 | 0.01685 | 0.2069 |
| 10 | rise | 0.6367 | 0.01324 | 0.2027 | 0.01866 | 0.1388 |
| 0 | fall | 0.6042 | 0.00860 | 0.2418 | 0.01789 | 0.2145 |
| 1 | rise | 0.6127 | 0.00850 | 0.2003 | 0.01933 | 0.1404 |
| 2 | fall | 0.6255 | 0.01248 | 0.2702 | 0.02119 | 0.2414 |
| 3 | rise | 0.6450 | 0.01201 | 0.1918 | 0.01696 | 0.1295 |
| 4 | fall | 0.6314 | 0.01361 | 0.2509 | 0.01840 | 0.2202 |
| 5 | rise | 0.6178 | 0.00895 | 0.1893 | 0.01719 | 0.1295 |
| 6 | fall | 0.6127 | 0.01022 | 0.2778 | 0.02259 | 0.2516 |
| 7 | rise | 0.6369 | 0.00983 | 0.1972 | 0.01844 | 0.1363 |
| 8 | fall | 0.6153 | 0.01065 | 0.2647 | 0.02073 | 0.2373 |
| 9 | rise | 0.6298 | 0.00970 | 0.1879 | 0.01676 | 0.1276 |
| 10 | fall | 0.6288 | 0.01315 | 0.2529 | 0.01874 | 0.2227 |

Wire capacitance (extracted, less the cells' own pin parasitics), fF: co[0] 1.53, n[0] 2.18, co[1] 1.34, n[1] 3.71, co[2] 5.41, n[2] 5.49, co[3] 4.86, n[3] 1.35, co[4] 6.54, n[4] 2.69, co[5] 1.79, n[5] 1.57, co[6] 3.15, n[6] 6.89, co[7] 2.68, n[7] 2.82, co[8] 3.58, n[8] 5.02, co[9] 2.55, n[9] 1.15, co[10] 6.09, n[10] 3.04.

Simulated cycles (ns): 20.4802, 20.4803, 20.4802, 20.4801, 20.4801, 20.4800.

Per stage in the ring (one period after cycle 8), predicted / simulated, ns (edge = the adder's CI and CO edge):

| stage | edge | CI slew | adder CI->CO | inverter A->Y |
|---|---|---|---|---|
| 0 | rise | 0.2227 / 0.2194 | 0.6174 / 0.7056 | 0.1923 / 0.2092 |
| 0 | fall | 0.1388 / 0.1414 | 0.6042 / 0.6351 | 0.2418 / 0.2458 |
| 1 | rise | 0.2145 / 0.2094 | 0.6127 / 0.6638 | 0.2003 / 0.2105 |
| 1 | fall | 0.1325 / 0.1358 | 0.6029 / 0.6154 | 0.2527 / 0.2511 |
| 2 | rise | 0.2264 / 0.2214 | 0.6415 / 0.7436 | 0.2154 / 0.2345 |
| 2 | fall | 0.1404 / 0.1429 | 0.6255 / 0.7068 | 0.2702 / 0.2809 |
| 3 | rise | 0.2414 / 0.2381 | 0.6450 / 0.7405 | 0.1918 / 0.2075 |
| 3 | fall | 0.1512 / 0.1560 | 0.6228 / 0.6894 | 0.2392 / 0.2441 |
| 4 | rise | 0.2092 / 0.2059 | 0.6404 / 0.7004 | 0.2014 / 0.2145 |
| 4 | fall | 0.1295 / 0.1331 | 0.6314 / 0.6449 | 0.2509 / 0.2517 |
| 5 | rise | 0.2202 / 0.2155 | 0.6178 / 0.7304 | 0.1893 / 0.2070 |
| 5 | fall | 0.1372 / 0.1403 | 0.6056 / 0.6826 | 0.2377 / 0.2446 |
| 6 | rise | 0.2099 / 0.2069 | 0.6211 / 0.7327 | 0.2200 / 0.2360 |
| 6 | fall | 0.1295 / 0.1331 | 0.6127 / 0.7043 | 0.2778 / 0.2842 |
| 7 | rise | 0.2516 / 0.2487 | 0.6369 / 0.7337 | 0.1972 / 0.2122 |
| 7 | fall | 0.1576 / 0.1616 | 0.6111 / 0.6670 | 0.2477 / 0.2514 |
| 8 | rise | 0.2199 / 0.2163 | 0.6280 / 0.7238 | 0.2104 / 0.2257 |
| 8 | fall | 0.1363 / 0.1393 | 0.6153 / 0.6866 | 0.2647 / 0.2704 |
| 9 | rise | 0.2373 / 0.2342 | 0.6298 / 0.7178 | 0.1879 / 0.2021 |
| 9 | fall | 0.1481 / 0.1522 | 0.6101 / 0.6751 | 0.2354 / 0.2397 |
| 10 | rise | 0.2069 / 0.2023 | 0.6367 / 0.7111 | 0.2027 / 0.2168 |
| 10 | fall | 0.1276 / 0.1303 | 0.6288 / 0.6738 | 0.2529 / 0.2556 |

Sums over the ring: adders predicted 13.6977 ns, simulated 15.2844 ns (+11.6%); inverters predicted 4.9796 ns, simulated 5.1957 ns (+4.3%).

cc_fa_maj16_1 CI->CO (A = 1, B = 0) outside the ring, standalone extracted cells, no wires (`stage_bench`, after a reset): driven by an extracted cc_xnor2_1 and loaded by one; the same slew as an ideal ramp into its Liberty input capacitance (the characterisation's condition); the Liberty table there:

| CI edge | slew ns | cell-driven ns | ideal ramp ns | Liberty ns | driven / ramp | ramp / Liberty |
|---|---|---|---|---|---|---|
| rise | 0.1899 | 0.6453 | 0.6004 | 0.5940 | 1.075 | 1.011 |
| fall | 0.1210 | 0.6025 | 0.6025 | 0.5956 | 1.000 | 1.011 |

Wall time of the whole ring run: 312.2 s.
