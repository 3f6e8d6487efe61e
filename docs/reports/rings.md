# Ring oscillators (issue 8)

Written by `flow/ring/ring.py` (`make rings`): one ring per library full adder, each stage the adder's carry path CI->CO (A = 1, B = tie-low; stage 0's A = EN) and a `cc_inv_1` (a reset adder: a `cc_xnor2_1` with B = R, the other stages' A = ~R; R high with EN low, then R low, then EN high); placed and routed by OpenROAD (`flow/block.tcl`), merged with our cell GDS, extracted flat by Magic (coupling caps, cthresh 0), simulated in ngspice at tt 1.20 V 25 C, EN rising after 1 ns. Period: mean over 6 cycles of OUT after 3. Predicted: Liberty `views/cc_cells_typ_1p20V_25C.lib`, adder CI->CO (when A&!B) and inverter A->Y (xnor A->Y when !B), rise and fall, at each stage's iterated input slew and its load (fanout pin capacitance + extracted wire capacitance).

## Checks

| check | result | detail |
|---|---|---|
| cc_ro_fa_mirror_1_11: oscillates, period within 10% of the Liberty prediction | PASS | loop of 22 cells through OUT, 11 inverting: odd, an oscillator; simulated 6.2949 ns, predicted 5.8781 ns, ratio 1.071, OUT -0.023..1.233 V |
| cc_ro_fa_pt10r_1_11: oscillates, period within 10% of the Liberty prediction | PASS | loop of 22 cells through OUT, 11 inverting: odd, an oscillator; simulated 5.6458 ns, predicted 5.3610 ns, ratio 1.053, OUT -0.023..1.234 V |
| cc_ro_fa_cpl_1_11: oscillates, period within 10% of the Liberty prediction | PASS | loop of 22 cells through OUT, 11 inverting: odd, an oscillator; simulated 7.6721 ns, predicted 7.1342 ns, ratio 1.075, OUT -0.017..1.229 V |
| cc_ro_fa_mxc_1_11: oscillates, period within 10% of the Liberty prediction | PASS | loop of 22 cells through OUT, 11 inverting: odd, an oscillator; simulated 13.4270 ns, predicted 12.6782 ns, ratio 1.059, OUT -0.025..1.238 V |
| cc_ro_fa_maj16_1_11: oscillates, period within 10% of the Liberty prediction | PASS | loop of 22 cells through OUT, 11 inverting: odd, an oscillator; simulated 14.2833 ns, predicted 13.9903 ns, ratio 1.021, OUT -0.008..1.220 V |
| cc_ro_fa_mirror_1_10 (even, damaged): static loop check refuses it | PASS | loop of 20 cells through OUT, 10 inverting: even, a latch, not an oscillator |
| cc_ro_fa_mirror_1_10 (even, damaged): simulation shows no oscillation | PASS | 0 rising VDD/2 crossings of OUT after EN in 81.2 ns, OUT -0.000..-0.000 V after 3 predicted periods, -0.000 V at the end: not an oscillator |
| bad input stops the ring flow: cell missing from the LEF | PASS | cell cc_inv_1 (instances: u_inv0, u_inv1, u_inv2 ...) is not a MACRO in the LEF build/flow/ring/bad/no_inv.lef |
| bad input stops the ring flow: cell missing from the GDS | PASS | cell cc_fa_mirror_1 (instances: u_fa0, u_fa1, u_fa2 ...) has no structure in the GDS build/flow/ring/bad/no_adder.gds |
| bad input stops the ring flow: ngspice missing from PATH | PASS | ring flow: openroad, magic, ngspice not on PATH |

## Rings

| ring | stages (static loop) | predicted ns | simulated ns | ratio | OUT min..max V | die um | wall s (OpenROAD / merge / pex / ngspice / total) |
|---|---|---|---|---|---|---|---|
| cc_ro_fa_mirror_1_11 | 11 (11 adders in the loop, odd) | 5.8781 | 6.2949 | 1.071 | -0.023..1.233 | 79.68 x 37.80 (core 70.08 x 22.68, 24 cells) | 17.5 / 1.6 / 0.5 / 20.7 / 40.3 |
| cc_ro_fa_pt10r_1_11 | 11 (11 adders in the loop, odd) | 5.3610 | 5.6458 | 1.053 | -0.023..1.234 | 79.68 x 37.80 (core 70.08 x 22.68, 24 cells) | 18.0 / 1.6 / 0.5 / 23.7 / 43.8 |
| cc_ro_fa_cpl_1_11 | 11 (11 adders in the loop, odd) | 7.1342 | 7.6721 | 1.075 | -0.017..1.229 | 79.68 x 37.80 (core 70.08 x 22.68, 24 cells) | 23.3 / 1.6 / 0.5 / 26.4 / 51.9 |
| cc_ro_fa_mxc_1_11 | 11 (11 adders in the loop, odd) | 12.6782 | 13.4270 | 1.059 | -0.025..1.238 | 114.24 x 52.92 (core 104.64 x 37.80, 24 cells) | 38.4 / 1.7 / 0.6 / 56.7 / 97.3 |
| cc_ro_fa_maj16_1_11 | 11 (11 adders in the loop, odd) | 13.9903 | 14.2833 | 1.021 | -0.008..1.220 | 114.24 x 52.92 (core 104.64 x 37.80, 24 cells) | 76.4 / 1.6 / 0.5 / 67.6 / 146.1 |
| cc_ro_fa_mirror_1_10 | 10 (10 adders in the loop, NOT an oscillator) | 5.4286 | none | - | -0.000..-0.000 | 79.68 x 37.80 (core 70.08 x 22.68, 22 cells) | 10.4 / 1.9 / 0.5 / 9.7 / 22.5 |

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

### cc_ro_fa_cpl_1_11: prediction per stage (last period)

cc_fa_cpl_1 CI->CO when "A&!B", cc_inv_1 A->Y (no when); slews iterated 8 laps (period of laps 3-4 7.1342 ns, laps 7-8 7.1342 ns).

| stage | edge at CO | adder CI->CO ns | load co pF | inverter ns | load n pF | slew out ns |
|---|---|---|---|---|---|---|
| 0 | rise | 0.2798 | 0.00678 | 0.0784 | 0.01498 | 0.0644 |
| 1 | fall | 0.2028 | 0.00578 | 0.0703 | 0.01006 | 0.0639 |
| 2 | rise | 0.2636 | 0.00464 | 0.0671 | 0.01261 | 0.0560 |
| 3 | fall | 0.1921 | 0.00433 | 0.0739 | 0.01172 | 0.0701 |
| 4 | rise | 0.2745 | 0.00632 | 0.0786 | 0.01537 | 0.0654 |
| 5 | fall | 0.2009 | 0.00530 | 0.0788 | 0.01268 | 0.0747 |
| 6 | rise | 0.2859 | 0.00824 | 0.0828 | 0.01543 | 0.0663 |
| 7 | fall | 0.2150 | 0.00811 | 0.0998 | 0.01728 | 0.0947 |
| 8 | rise | 0.3255 | 0.01458 | 0.0931 | 0.01460 | 0.0676 |
| 9 | fall | 0.2090 | 0.00676 | 0.0863 | 0.01413 | 0.0813 |
| 10 | rise | 0.2721 | 0.00474 | 0.0762 | 0.01574 | 0.0659 |
| 0 | fall | 0.2083 | 0.00678 | 0.0805 | 0.01249 | 0.0745 |
| 1 | rise | 0.2740 | 0.00577 | 0.0692 | 0.01255 | 0.0565 |
| 2 | fall | 0.1938 | 0.00465 | 0.0688 | 0.01012 | 0.0636 |
| 3 | rise | 0.2619 | 0.00433 | 0.0710 | 0.01421 | 0.0609 |
| 4 | fall | 0.2039 | 0.00632 | 0.0812 | 0.01288 | 0.0760 |
| 5 | rise | 0.2723 | 0.00530 | 0.0758 | 0.01517 | 0.0643 |
| 6 | fall | 0.2147 | 0.00824 | 0.0845 | 0.01294 | 0.0771 |
| 7 | rise | 0.2863 | 0.00811 | 0.0954 | 0.01977 | 0.0792 |
| 8 | fall | 0.2520 | 0.01458 | 0.0911 | 0.01211 | 0.0770 |
| 9 | rise | 0.2798 | 0.00676 | 0.0832 | 0.01662 | 0.0693 |
| 10 | fall | 0.1999 | 0.00474 | 0.0799 | 0.01325 | 0.0768 |

Wire capacitance (extracted, less the cells' own pin parasitics), fF: co[0] 2.63, n[0] 3.26, co[1] 1.63, n[1] 0.83, co[2] 0.50, n[2] 0.89, co[3] 0.18, n[3] 2.49, co[4] 2.17, n[4] 3.65, co[5] 1.15, n[5] 3.46, co[6] 4.10, n[6] 3.71, co[7] 3.96, n[7] 8.06, co[8] 10.44, n[8] 2.88, co[9] 2.62, n[9] 4.91, co[10] 0.59, n[10] 4.02.

Simulated cycles (ns): 7.6723, 7.6719, 7.6718, 7.6724, 7.6717, 7.6723.

Per stage in the ring (one period after cycle 8), predicted / simulated, ns (edge = the adder's CI and CO edge):

| stage | edge | CI slew | adder CI->CO | inverter A->Y |
|---|---|---|---|---|
| 0 | rise | 0.0768 / 0.0815 | 0.2798 / 0.2909 | 0.0784 / 0.0733 |
| 0 | fall | 0.0659 / 0.0649 | 0.2083 / 0.2403 | 0.0805 / 0.0886 |
| 1 | rise | 0.0745 / 0.0776 | 0.2740 / 0.2868 | 0.0692 / 0.0650 |
| 1 | fall | 0.0644 / 0.0652 | 0.2028 / 0.2367 | 0.0703 / 0.0799 |
| 2 | rise | 0.0639 / 0.0683 | 0.2636 / 0.2739 | 0.0671 / 0.0608 |
| 2 | fall | 0.0565 / 0.0544 | 0.1938 / 0.2230 | 0.0688 / 0.0759 |
| 3 | rise | 0.0636 / 0.0674 | 0.2619 / 0.2718 | 0.0710 / 0.0652 |
| 3 | fall | 0.0560 / 0.0532 | 0.1921 / 0.2226 | 0.0739 / 0.0817 |
| 4 | rise | 0.0701 / 0.0748 | 0.2745 / 0.2858 | 0.0786 / 0.0737 |
| 4 | fall | 0.0609 / 0.0572 | 0.2039 / 0.2363 | 0.0812 / 0.0895 |
| 5 | rise | 0.0760 / 0.0800 | 0.2723 / 0.2844 | 0.0758 / 0.0716 |
| 5 | fall | 0.0654 / 0.0656 | 0.2009 / 0.2342 | 0.0788 / 0.0879 |
| 6 | rise | 0.0747 / 0.0791 | 0.2859 / 0.3012 | 0.0828 / 0.0782 |
| 6 | fall | 0.0643 / 0.0634 | 0.2147 / 0.2507 | 0.0845 / 0.0930 |
| 7 | rise | 0.0771 / 0.0819 | 0.2863 / 0.2959 | 0.0954 / 0.0933 |
| 7 | fall | 0.0663 / 0.0694 | 0.2150 / 0.2491 | 0.0998 / 0.1100 |
| 8 | rise | 0.0947 / 0.1015 | 0.3255 / 0.3339 | 0.0931 / 0.0900 |
| 8 | fall | 0.0792 / 0.0853 | 0.2520 / 0.2895 | 0.0911 / 0.1004 |
| 9 | rise | 0.0770 / 0.0828 | 0.2798 / 0.2900 | 0.0832 / 0.0817 |
| 9 | fall | 0.0676 / 0.0748 | 0.2090 / 0.2449 | 0.0863 / 0.0976 |
| 10 | rise | 0.0813 / 0.0864 | 0.2721 / 0.2828 | 0.0762 / 0.0702 |
| 10 | fall | 0.0693 / 0.0719 | 0.1999 / 0.2321 | 0.0799 / 0.0873 |

Sums over the ring: adders predicted 5.3683 ns, simulated 5.8568 ns (+9.1%); inverters predicted 1.7659 ns, simulated 1.8148 ns (+2.8%).

cc_fa_cpl_1 CI->CO (A = 1, B = 0) outside the ring, standalone extracted cells, no wires (`stage_bench`): driven by an extracted cc_inv_1 and loaded by one; the same slew as an ideal ramp into its Liberty input capacitance (the characterisation's condition); the Liberty table there:

| CI edge | slew ns | cell-driven ns | ideal ramp ns | Liberty ns | driven / ramp | ramp / Liberty |
|---|---|---|---|---|---|---|
| rise | 0.0607 | 0.2652 | 0.2660 | 0.2597 | 0.997 | 1.024 |
| fall | 0.0461 | 0.2152 | 0.1933 | 0.1869 | 1.113 | 1.035 |

### cc_ro_fa_mxc_1_11: prediction per stage (last period)

cc_fa_mxc_1 CI->CO when "A&!B", cc_xnor2_1 A->Y when "!B"; slews iterated 8 laps (period of laps 3-4 12.6782 ns, laps 7-8 12.6782 ns).

| stage | edge at CO | adder CI->CO ns | load co pF | inverter ns | load n pF | slew out ns |
|---|---|---|---|---|---|---|
| 0 | rise | 0.4910 | 0.01446 | 0.1073 | 0.00903 | 0.0661 |
| 1 | fall | 0.4297 | 0.01295 | 0.1390 | 0.01105 | 0.1251 |
| 2 | rise | 0.4959 | 0.01476 | 0.1151 | 0.01093 | 0.0745 |
| 3 | fall | 0.4307 | 0.01241 | 0.1158 | 0.00684 | 0.0962 |
| 4 | rise | 0.4688 | 0.01178 | 0.0986 | 0.00759 | 0.0588 |
| 5 | fall | 0.4320 | 0.01408 | 0.1118 | 0.00576 | 0.0899 |
| 6 | rise | 0.4739 | 0.01341 | 0.1081 | 0.00954 | 0.0680 |
| 7 | fall | 0.4181 | 0.01033 | 0.1150 | 0.00712 | 0.0969 |
| 8 | rise | 0.4717 | 0.01232 | 0.1275 | 0.01492 | 0.0913 |
| 9 | fall | 0.4356 | 0.01194 | 0.1478 | 0.01291 | 0.1374 |
| 10 | rise | 0.4998 | 0.01446 | 0.1102 | 0.00976 | 0.0693 |
| 0 | fall | 0.4377 | 0.01436 | 0.1297 | 0.00902 | 0.1121 |
| 1 | rise | 0.4820 | 0.01306 | 0.1135 | 0.01105 | 0.0745 |
| 2 | fall | 0.4413 | 0.01465 | 0.1403 | 0.01093 | 0.1251 |
| 3 | rise | 0.4850 | 0.01252 | 0.0966 | 0.00685 | 0.0558 |
| 4 | fall | 0.4193 | 0.01167 | 0.1189 | 0.00758 | 0.1008 |
| 5 | rise | 0.4826 | 0.01419 | 0.0943 | 0.00576 | 0.0517 |
| 6 | fall | 0.4253 | 0.01330 | 0.1312 | 0.00953 | 0.1150 |
| 7 | rise | 0.4704 | 0.01044 | 0.0953 | 0.00712 | 0.0562 |
| 8 | fall | 0.4221 | 0.01222 | 0.1589 | 0.01492 | 0.1512 |
| 9 | rise | 0.4941 | 0.01205 | 0.1194 | 0.01291 | 0.0824 |
| 10 | fall | 0.4432 | 0.01436 | 0.1337 | 0.00976 | 0.1171 |

Wire capacitance (extracted, less the cells' own pin parasitics), fF: co[0] 6.17, n[0] 4.89, co[1] 4.77, n[1] 6.91, co[2] 6.47, n[2] 6.79, co[3] 4.23, n[3] 2.71, co[4] 3.49, n[4] 3.45, co[5] 5.90, n[5] 1.63, co[6] 5.12, n[6] 5.40, co[7] 2.15, n[7] 2.99, co[8] 4.03, n[8] 10.78, co[9] 3.76, n[9] 8.77, co[10] 6.17, n[10] 5.63.

Simulated cycles (ns): 13.4275, 13.4271, 13.4272, 13.4269, 13.4267, 13.4268.

Per stage in the ring (one period after cycle 8), predicted / simulated, ns (edge = the adder's CI and CO edge):

| stage | edge | CI slew | adder CI->CO | inverter A->Y |
|---|---|---|---|---|
| 0 | rise | 0.1171 / 0.1168 | 0.4910 / 0.5287 | 0.1073 / 0.1080 |
| 0 | fall | 0.0693 / 0.0713 | 0.4377 / 0.4565 | 0.1297 / 0.1308 |
| 1 | rise | 0.1121 / 0.1118 | 0.4820 / 0.5196 | 0.1135 / 0.1126 |
| 1 | fall | 0.0661 / 0.0684 | 0.4297 / 0.4626 | 0.1390 / 0.1396 |
| 2 | rise | 0.1251 / 0.1257 | 0.4959 / 0.5236 | 0.1151 / 0.1150 |
| 2 | fall | 0.0745 / 0.0750 | 0.4413 / 0.4604 | 0.1403 / 0.1411 |
| 3 | rise | 0.1251 / 0.1249 | 0.4850 / 0.5217 | 0.0966 / 0.0968 |
| 3 | fall | 0.0745 / 0.0760 | 0.4307 / 0.4638 | 0.1158 / 0.1177 |
| 4 | rise | 0.0962 / 0.0960 | 0.4688 / 0.5064 | 0.0986 / 0.1006 |
| 4 | fall | 0.0558 / 0.0585 | 0.4193 / 0.4516 | 0.1189 / 0.1233 |
| 5 | rise | 0.1008 / 0.1012 | 0.4826 / 0.5192 | 0.0943 / 0.0924 |
| 5 | fall | 0.0588 / 0.0605 | 0.4320 / 0.4632 | 0.1118 / 0.1114 |
| 6 | rise | 0.0899 / 0.0904 | 0.4739 / 0.4996 | 0.1081 / 0.1089 |
| 6 | fall | 0.0517 / 0.0537 | 0.4253 / 0.4408 | 0.1312 / 0.1335 |
| 7 | rise | 0.1150 / 0.1143 | 0.4704 / 0.5187 | 0.0953 / 0.0943 |
| 7 | fall | 0.0680 / 0.0700 | 0.4181 / 0.4480 | 0.1150 / 0.1139 |
| 8 | rise | 0.0969 / 0.0966 | 0.4717 / 0.5105 | 0.1275 / 0.1373 |
| 8 | fall | 0.0562 / 0.0580 | 0.4221 / 0.4550 | 0.1589 / 0.1738 |
| 9 | rise | 0.1512 / 0.1523 | 0.4941 / 0.5364 | 0.1194 / 0.1176 |
| 9 | fall | 0.0913 / 0.0938 | 0.4356 / 0.4729 | 0.1478 / 0.1466 |
| 10 | rise | 0.1374 / 0.1364 | 0.4998 / 0.5474 | 0.1102 / 0.1107 |
| 10 | fall | 0.0824 / 0.0825 | 0.4432 / 0.4607 | 0.1337 / 0.1335 |

Sums over the ring: adders predicted 10.0503 ns, simulated 10.7674 ns (+7.1%); inverters predicted 2.6279 ns, simulated 2.6594 ns (+1.2%).

cc_fa_mxc_1 CI->CO (A = 1, B = 0) outside the ring, standalone extracted cells, no wires (`stage_bench`, after a reset): driven by an extracted cc_xnor2_1 and loaded by one; the same slew as an ideal ramp into its Liberty input capacitance (the characterisation's condition); the Liberty table there:

| CI edge | slew ns | cell-driven ns | ideal ramp ns | Liberty ns | driven / ramp | ramp / Liberty |
|---|---|---|---|---|---|---|
| rise | 0.0730 | 0.4604 | 0.4524 | 0.4415 | 1.018 | 1.025 |
| fall | 0.0410 | 0.4100 | 0.4082 | 0.3971 | 1.004 | 1.028 |

### cc_ro_fa_maj16_1_11: prediction per stage (last period)

cc_fa_maj16_1 CI->CO when "A&!B", cc_xnor2_1 A->Y when "!B"; slews iterated 8 laps (period of laps 3-4 13.9903 ns, laps 7-8 13.9903 ns).

| stage | edge at CO | adder CI->CO ns | load co pF | inverter ns | load n pF | slew out ns |
|---|---|---|---|---|---|---|
| 0 | rise | 0.4360 | 0.01071 | 0.1498 | 0.01551 | 0.0983 |
| 1 | fall | 0.4702 | 0.00946 | 0.1931 | 0.01560 | 0.1652 |
| 2 | rise | 0.4277 | 0.00940 | 0.1515 | 0.01629 | 0.1010 |
| 3 | fall | 0.4806 | 0.01146 | 0.2049 | 0.01727 | 0.1765 |
| 4 | rise | 0.4521 | 0.01385 | 0.1534 | 0.01554 | 0.0999 |
| 5 | fall | 0.4834 | 0.01207 | 0.2205 | 0.01980 | 0.1923 |
| 6 | rise | 0.4445 | 0.01085 | 0.1545 | 0.01660 | 0.1030 |
| 7 | fall | 0.4912 | 0.01354 | 0.2090 | 0.01759 | 0.1794 |
| 8 | rise | 0.4398 | 0.01093 | 0.1486 | 0.01518 | 0.0970 |
| 9 | fall | 0.4761 | 0.01070 | 0.1947 | 0.01567 | 0.1662 |
| 10 | rise | 0.4279 | 0.00936 | 0.1528 | 0.01660 | 0.1023 |
| 0 | fall | 0.4765 | 0.01061 | 0.1942 | 0.01560 | 0.1658 |
| 1 | rise | 0.4287 | 0.00957 | 0.1485 | 0.01551 | 0.0978 |
| 2 | fall | 0.4693 | 0.00929 | 0.1974 | 0.01637 | 0.1699 |
| 3 | rise | 0.4393 | 0.01157 | 0.1578 | 0.01718 | 0.1057 |
| 4 | fall | 0.4927 | 0.01374 | 0.1975 | 0.01562 | 0.1673 |
| 5 | rise | 0.4412 | 0.01218 | 0.1693 | 0.01971 | 0.1166 |
| 6 | fall | 0.4795 | 0.01074 | 0.2008 | 0.01669 | 0.1725 |
| 7 | rise | 0.4497 | 0.01364 | 0.1617 | 0.01750 | 0.1080 |
| 8 | fall | 0.4785 | 0.01083 | 0.1925 | 0.01526 | 0.1638 |
| 9 | rise | 0.4337 | 0.01081 | 0.1502 | 0.01559 | 0.0987 |
| 10 | fall | 0.4692 | 0.00925 | 0.1992 | 0.01669 | 0.1719 |

Wire capacitance (extracted, less the cells' own pin parasitics), fF: co[0] 2.43, n[0] 1.28, co[1] 1.28, n[1] 1.28, co[2] 1.11, n[2] 2.06, co[3] 3.28, n[3] 2.95, co[4] 5.56, n[4] 1.31, co[5] 3.89, n[5] 5.48, co[6] 2.56, n[6] 2.37, co[7] 5.35, n[7] 3.27, co[8] 2.64, n[8] 0.95, co[9] 2.52, n[9] 1.36, co[10] 1.07, n[10] 2.37.

Simulated cycles (ns): 14.2872, 14.2858, 14.2846, 14.2825, 14.2807, 14.2791.

Per stage in the ring (one period after cycle 8), predicted / simulated, ns (edge = the adder's CI and CO edge):

| stage | edge | CI slew | adder CI->CO | inverter A->Y |
|---|---|---|---|---|
| 0 | rise | 0.1719 / 0.1712 | 0.4360 / 0.4741 | 0.1498 / 0.1628 |
| 0 | fall | 0.1023 / 0.1067 | 0.4765 / 0.4712 | 0.1942 / 0.1967 |
| 1 | rise | 0.1658 / 0.1650 | 0.4287 / 0.4518 | 0.1485 / 0.1606 |
| 1 | fall | 0.0983 / 0.1033 | 0.4702 / 0.4507 | 0.1931 / 0.1955 |
| 2 | rise | 0.1652 / 0.1644 | 0.4277 / 0.4588 | 0.1515 / 0.1625 |
| 2 | fall | 0.0978 / 0.1028 | 0.4693 / 0.4582 | 0.1974 / 0.1982 |
| 3 | rise | 0.1699 / 0.1691 | 0.4393 / 0.4711 | 0.1578 / 0.1690 |
| 3 | fall | 0.1010 / 0.1051 | 0.4806 / 0.4590 | 0.2049 / 0.2045 |
| 4 | rise | 0.1765 / 0.1750 | 0.4521 / 0.4733 | 0.1534 / 0.1638 |
| 4 | fall | 0.1057 / 0.1105 | 0.4927 / 0.4849 | 0.1975 / 0.1988 |
| 5 | rise | 0.1673 / 0.1670 | 0.4412 / 0.4635 | 0.1693 / 0.1796 |
| 5 | fall | 0.0999 / 0.1036 | 0.4834 / 0.4693 | 0.2205 / 0.2204 |
| 6 | rise | 0.1923 / 0.1919 | 0.4445 / 0.4717 | 0.1545 / 0.1651 |
| 6 | fall | 0.1166 / 0.1220 | 0.4795 / 0.4730 | 0.2008 / 0.2020 |
| 7 | rise | 0.1725 / 0.1719 | 0.4497 / 0.4741 | 0.1617 / 0.1723 |
| 7 | fall | 0.1030 / 0.1075 | 0.4912 / 0.4746 | 0.2090 / 0.2090 |
| 8 | rise | 0.1794 / 0.1787 | 0.4398 / 0.4630 | 0.1486 / 0.1594 |
| 8 | fall | 0.1080 / 0.1129 | 0.4785 / 0.4678 | 0.1925 / 0.1944 |
| 9 | rise | 0.1638 / 0.1633 | 0.4337 / 0.4561 | 0.1502 / 0.1607 |
| 9 | fall | 0.0970 / 0.1016 | 0.4761 / 0.4710 | 0.1947 / 0.1968 |
| 10 | rise | 0.1662 / 0.1660 | 0.4279 / 0.4503 | 0.1528 / 0.1633 |
| 10 | fall | 0.0987 / 0.1028 | 0.4692 / 0.4576 | 0.1992 / 0.2000 |

Sums over the ring: adders predicted 10.0882 ns, simulated 10.2454 ns (+1.6%); inverters predicted 3.9021 ns, simulated 4.0353 ns (+3.4%).

cc_fa_maj16_1 CI->CO (A = 1, B = 0) outside the ring, standalone extracted cells, no wires (`stage_bench`, after a reset): driven by an extracted cc_xnor2_1 and loaded by one; the same slew as an ideal ramp into its Liberty input capacitance (the characterisation's condition); the Liberty table there:

| CI edge | slew ns | cell-driven ns | ideal ramp ns | Liberty ns | driven / ramp | ramp / Liberty |
|---|---|---|---|---|---|---|
| rise | 0.1556 | 0.4476 | 0.4242 | 0.4194 | 1.055 | 1.012 |
| fall | 0.0943 | 0.4712 | 0.4704 | 0.4639 | 1.002 | 1.014 |

Wall time of the whole ring run: 236.6 s.
