# Ring oscillators (issue 8)

Written by `flow/ring/ring.py` (`make rings`): one ring per library full adder, each stage the adder's carry path CI->CO (A = 1, B = tie-low; stage 0's A = EN) and a `cc_inv_1`; placed and routed by OpenROAD (`flow/block.tcl`), merged with our cell GDS, extracted flat by Magic (coupling caps, cthresh 0), simulated in ngspice at tt 1.20 V 25 C, EN rising after 1 ns. Period: mean over 6 cycles of OUT after 3. Predicted: Liberty `views/cc_cells_typ_1p20V_25C.lib`, adder CI->CO (when A&!B) and inverter A->Y, rise and fall, at each stage's iterated input slew and its load (fanout pin capacitance + extracted wire capacitance).

## Checks

| check | result | detail |
|---|---|---|
| cc_ro_fa_mirror_1_11: oscillates, period within 10% of the Liberty prediction | PASS | loop of 22 cells through OUT, 11 inverting: odd, an oscillator; simulated 6.2949 ns, predicted 5.8781 ns, ratio 1.071, OUT -0.023..1.233 V |
| cc_ro_fa_pt10r_1_11: oscillates, period within 10% of the Liberty prediction | FAIL | loop of 22 cells through OUT, 11 inverting: odd, an oscillator; simulated 6.2090 ns, predicted 5.5842 ns, ratio 1.112, OUT -0.020..1.227 V |
| cc_ro_fa_mirror_1_10 (even, damaged): static loop check refuses it | PASS | loop of 20 cells through OUT, 10 inverting: even, a latch, not an oscillator |
| cc_ro_fa_mirror_1_10 (even, damaged): simulation shows no oscillation | PASS | 0 rising VDD/2 crossings of OUT after EN in 81.2 ns, OUT -0.000..-0.000 V after 3 predicted periods, -0.000 V at the end: not an oscillator |
| bad input stops the ring flow: cell missing from the LEF | PASS | cell cc_inv_1 (instances: u_inv0, u_inv1, u_inv2 ...) is not a MACRO in the LEF build/flow/ring/bad/no_inv.lef |
| bad input stops the ring flow: cell missing from the GDS | PASS | cell cc_fa_mirror_1 (instances: u_fa0, u_fa1, u_fa2 ...) has no structure in the GDS build/flow/ring/bad/no_adder.gds |
| bad input stops the ring flow: ngspice missing from PATH | PASS | ring flow: openroad, magic, ngspice not on PATH |

## Rings

| ring | stages (static loop) | predicted ns | simulated ns | ratio | OUT min..max V | die um | wall s (OpenROAD / merge / pex / ngspice / total) |
|---|---|---|---|---|---|---|---|
| cc_ro_fa_mirror_1_11 | 11 (11 adders in the loop, odd) | 5.8781 | 6.2949 | 1.071 | -0.023..1.233 | 79.68 x 37.80 (core 70.08 x 22.68, 24 cells) | 43.3 / 9.5 / 1.2 / 195.1 / 249.1 |
| cc_ro_fa_pt10r_1_11 | 11 (11 adders in the loop, odd) | 5.5842 | 6.2090 | 1.112 | -0.020..1.227 | 79.68 x 37.80 (core 70.08 x 22.68, 24 cells) | 50.2 / 9.4 / 1.1 / 189.5 / 250.2 |
| cc_ro_fa_mirror_1_10 | 10 (10 adders in the loop, NOT an oscillator) | 5.4286 | none | - | -0.000..-0.000 | 79.68 x 37.80 (core 70.08 x 22.68, 22 cells) | 22.3 / 7.3 / 0.8 / 97.9 / 128.3 |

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

cc_fa_mirror_1 CI->CO (A = 1, B = 0) outside the ring, standalone extracted cells, no wires (`stage_bench`): driven by an extracted cc_inv_1 and loaded by one; the same slew as an ideal ramp into the inverter's Liberty capacitance (the characterisation's condition); the Liberty table there:

| CI edge | slew ns | inverter-driven ns | ideal ramp ns | Liberty ns | driven / ramp | ramp / Liberty |
|---|---|---|---|---|---|---|
| rise | 0.0726 | 0.1853 | 0.1762 | 0.1726 | 1.051 | 1.021 |
| fall | 0.0565 | 0.2059 | 0.2038 | 0.1983 | 1.010 | 1.028 |

### cc_ro_fa_pt10r_1_11: prediction per stage (last period)

cc_fa_pt10r_1 CI->CO when "A&!B", cc_inv_1 A->Y (no when); slews iterated 8 laps (period of laps 3-4 5.5842 ns, laps 7-8 5.5842 ns).

| stage | edge at CO | adder CI->CO ns | load co pF | inverter ns | load n pF | slew out ns |
|---|---|---|---|---|---|---|
| 0 | rise | 0.1720 | 0.00536 | 0.0732 | 0.01596 | 0.0659 |
| 1 | fall | 0.1844 | 0.00560 | 0.0780 | 0.01417 | 0.0795 |
| 2 | rise | 0.1673 | 0.00516 | 0.0680 | 0.01420 | 0.0602 |
| 3 | fall | 0.1799 | 0.00497 | 0.0804 | 0.01510 | 0.0834 |
| 4 | rise | 0.1657 | 0.00429 | 0.0749 | 0.01724 | 0.0697 |
| 5 | fall | 0.1842 | 0.00513 | 0.0843 | 0.01617 | 0.0880 |
| 6 | rise | 0.1732 | 0.00575 | 0.0711 | 0.01494 | 0.0628 |
| 7 | fall | 0.1825 | 0.00540 | 0.0801 | 0.01485 | 0.0824 |
| 8 | rise | 0.1652 | 0.00426 | 0.0743 | 0.01706 | 0.0691 |
| 9 | fall | 0.1880 | 0.00623 | 0.0821 | 0.01511 | 0.0837 |
| 10 | rise | 0.1733 | 0.00625 | 0.0756 | 0.01625 | 0.0671 |
| 0 | fall | 0.1841 | 0.00537 | 0.0838 | 0.01596 | 0.0872 |
| 1 | rise | 0.1723 | 0.00559 | 0.0686 | 0.01417 | 0.0603 |
| 2 | fall | 0.1806 | 0.00516 | 0.0776 | 0.01420 | 0.0795 |
| 3 | rise | 0.1666 | 0.00497 | 0.0702 | 0.01510 | 0.0630 |
| 4 | fall | 0.1785 | 0.00430 | 0.0868 | 0.01724 | 0.0925 |
| 5 | rise | 0.1728 | 0.00513 | 0.0734 | 0.01617 | 0.0665 |
| 6 | fall | 0.1852 | 0.00575 | 0.0808 | 0.01494 | 0.0828 |
| 7 | rise | 0.1697 | 0.00540 | 0.0702 | 0.01485 | 0.0624 |
| 8 | fall | 0.1781 | 0.00426 | 0.0862 | 0.01705 | 0.0917 |
| 9 | rise | 0.1766 | 0.00623 | 0.0724 | 0.01512 | 0.0635 |
| 10 | fall | 0.1858 | 0.00625 | 0.0860 | 0.01625 | 0.0887 |

Wire capacitance (extracted, less the cells' own pin parasitics), fF: co[0] 1.22, n[0] 2.30, co[1] 1.45, n[1] 0.51, co[2] 1.01, n[2] 0.54, co[3] 0.83, n[3] 1.44, co[4] 0.15, n[4] 3.58, co[5] 0.98, n[5] 2.51, co[6] 1.60, n[6] 1.28, co[7] 1.26, n[7] 1.19, co[8] 0.12, n[8] 3.39, co[9] 2.08, n[9] 1.45, co[10] 2.10, n[10] 2.59.

Simulated cycles (ns): 6.2087, 6.2092, 6.2088, 6.2092, 6.2088, 6.2091.

Per stage in the ring (one period after cycle 8), predicted / simulated, ns (edge = the adder's CI and CO edge):

| stage | edge | CI slew | adder CI->CO | inverter A->Y |
|---|---|---|---|---|
| 0 | rise | 0.0887 / 0.0983 | 0.1720 / 0.2042 | 0.0732 / 0.0723 |
| 0 | fall | 0.0671 / 0.0697 | 0.1841 / 0.2099 | 0.0838 / 0.0812 |
| 1 | rise | 0.0872 / 0.0977 | 0.1723 / 0.2045 | 0.0686 / 0.0682 |
| 1 | fall | 0.0659 / 0.0687 | 0.1844 / 0.2103 | 0.0780 / 0.0755 |
| 2 | rise | 0.0795 / 0.0861 | 0.1673 / 0.1976 | 0.0680 / 0.0667 |
| 2 | fall | 0.0603 / 0.0615 | 0.1806 / 0.2042 | 0.0776 / 0.0748 |
| 3 | rise | 0.0795 / 0.0869 | 0.1666 / 0.2015 | 0.0702 / 0.0695 |
| 3 | fall | 0.0602 / 0.0638 | 0.1799 / 0.2087 | 0.0804 / 0.0776 |
| 4 | rise | 0.0834 / 0.0909 | 0.1657 / 0.2015 | 0.0749 / 0.0740 |
| 4 | fall | 0.0630 / 0.0666 | 0.1785 / 0.2078 | 0.0868 / 0.0840 |
| 5 | rise | 0.0925 / 0.1032 | 0.1728 / 0.2037 | 0.0734 / 0.0722 |
| 5 | fall | 0.0697 / 0.0727 | 0.1842 / 0.2092 | 0.0843 / 0.0811 |
| 6 | rise | 0.0880 / 0.0973 | 0.1732 / 0.2055 | 0.0711 / 0.0697 |
| 6 | fall | 0.0665 / 0.0684 | 0.1852 / 0.2116 | 0.0808 / 0.0777 |
| 7 | rise | 0.0828 / 0.0904 | 0.1697 / 0.2043 | 0.0702 / 0.0694 |
| 7 | fall | 0.0628 / 0.0652 | 0.1825 / 0.2113 | 0.0801 / 0.0776 |
| 8 | rise | 0.0824 / 0.0910 | 0.1652 / 0.2021 | 0.0743 / 0.0734 |
| 8 | fall | 0.0624 / 0.0640 | 0.1781 / 0.2085 | 0.0862 / 0.0835 |
| 9 | rise | 0.0917 / 0.1018 | 0.1766 / 0.2088 | 0.0724 / 0.0720 |
| 9 | fall | 0.0691 / 0.0732 | 0.1880 / 0.2141 | 0.0821 / 0.0792 |
| 10 | rise | 0.0837 / 0.0911 | 0.1733 / 0.2077 | 0.0756 / 0.0751 |
| 10 | fall | 0.0635 / 0.0666 | 0.1858 / 0.2137 | 0.0860 / 0.0834 |

Sums over the ring: adders predicted 3.8862 ns, simulated 4.5509 ns (+17.1%); inverters predicted 1.6980 ns, simulated 1.6580 ns (-2.4%).

cc_fa_pt10r_1 CI->CO (A = 1, B = 0) outside the ring, standalone extracted cells, no wires (`stage_bench`): driven by an extracted cc_inv_1 and loaded by one; the same slew as an ideal ramp into the inverter's Liberty capacitance (the characterisation's condition); the Liberty table there:

| CI edge | slew ns | inverter-driven ns | ideal ramp ns | Liberty ns | driven / ramp | ramp / Liberty |
|---|---|---|---|---|---|---|
| rise | 0.0819 | 0.1910 | 0.1681 | 0.1645 | 1.136 | 1.022 |
| fall | 0.0571 | 0.1974 | 0.1802 | 0.1756 | 1.095 | 1.026 |

Wall time of the whole ring run: 284.0 s.
