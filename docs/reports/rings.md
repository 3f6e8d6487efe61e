# Ring oscillators

Written by `flow/ring/ring.py` (`make rings`): one ring per library full adder, each stage the adder's carry path CI->CO (A = 1, B = tie-low; stage 0's A = EN) and a `cc_inv_1` (a reset adder: a `cc_xnor2_1` with B = R, the other stages' A = ~R; R high with EN low, then R low, then EN high); placed and routed by OpenROAD (`flow/block.tcl`), merged with our cell GDS, extracted flat by Magic (coupling caps, cthresh 0), simulated in ngspice at tt 1.20 V 25 C, EN rising after 1 ns. Period: mean over 6 cycles of OUT after 3. Predicted: Liberty `views/cc_cells_typ_1p20V_25C.lib`, adder CI->CO (when A&!B) and inverter A->Y (xnor A->Y when !B), rise and fall, at each stage's iterated input slew and its load (fanout pin capacitance + extracted wire capacitance).

## Checks

| check | result | detail |
|---|---|---|
| cc_ro_fa_mirror_1_11: oscillates, period within 10% of the Liberty prediction | PASS | loop of 22 cells through OUT, 11 inverting: odd, an oscillator; simulated 6.3158 ns, predicted 5.8734 ns, ratio 1.075, OUT -0.022..1.231 V |
| cc_ro_fa_pt10r_1_11: oscillates, period within 10% of the Liberty prediction | PASS | loop of 22 cells through OUT, 11 inverting: odd, an oscillator; simulated 5.6707 ns, predicted 5.3614 ns, ratio 1.058, OUT -0.016..1.232 V |
| cc_ro_fa_cpl_1_11: oscillates, period within 10% of the Liberty prediction | PASS | loop of 22 cells through OUT, 11 inverting: odd, an oscillator; simulated 7.6938 ns, predicted 7.1334 ns, ratio 1.079, OUT -0.016..1.227 V |
| cc_ro_fa_mxc_1_11: oscillates, period within 10% of the Liberty prediction | PASS | loop of 22 cells through OUT, 11 inverting: odd, an oscillator; simulated 13.4531 ns, predicted 12.6473 ns, ratio 1.064, OUT -0.025..1.238 V |
| cc_ro_fa_maj16_1_11: oscillates, period within 10% of the Liberty prediction | PASS | loop of 22 cells through OUT, 11 inverting: odd, an oscillator; simulated 14.2975 ns, predicted 13.9519 ns, ratio 1.025, OUT -0.007..1.220 V |

## Rings

| ring | stages (static loop) | predicted ns | simulated ns | ratio | OUT min..max V | die um | wall s (OpenROAD / merge / pex / ngspice / total) |
|---|---|---|---|---|---|---|---|
| cc_ro_fa_mirror_1_11 | 11 (11 adders in the loop, odd) | 5.8734 | 6.3158 | 1.075 | -0.022..1.231 | 79.68 x 37.80 (core 70.08 x 22.68, 24 cells) | 26.6 / 3.6 / 0.8 / 45.6 / 76.6 |
| cc_ro_fa_pt10r_1_11 | 11 (11 adders in the loop, odd) | 5.3614 | 5.6707 | 1.058 | -0.016..1.232 | 79.68 x 37.80 (core 70.08 x 22.68, 24 cells) | 28.0 / 3.9 / 1.0 / 58.5 / 91.5 |
| cc_ro_fa_cpl_1_11 | 11 (11 adders in the loop, odd) | 7.1334 | 7.6938 | 1.079 | -0.016..1.227 | 79.68 x 37.80 (core 70.08 x 22.68, 24 cells) | 28.8 / 3.6 / 1.1 / 63.9 / 97.5 |
| cc_ro_fa_mxc_1_11 | 11 (11 adders in the loop, odd) | 12.6473 | 13.4531 | 1.064 | -0.025..1.238 | 114.24 x 52.92 (core 104.64 x 37.80, 24 cells) | 55.2 / 3.1 / 1.1 / 125.6 / 185.0 |
| cc_ro_fa_maj16_1_11 | 11 (11 adders in the loop, odd) | 13.9519 | 14.2975 | 1.025 | -0.007..1.220 | 114.24 x 52.92 (core 104.64 x 37.80, 24 cells) | 105.7 / 3.2 / 0.9 / 129.7 / 239.5 |

### cc_ro_fa_mirror_1_11: prediction per stage (last period)

cc_fa_mirror_1 CI->CO when "A&!B", cc_inv_1 A->Y (no when); slews iterated 8 laps (period of laps 3-4 5.8734 ns, laps 7-8 5.8734 ns).

| stage | edge at CO | adder CI->CO ns | load co pF | inverter ns | load n pF | slew out ns |
|---|---|---|---|---|---|---|
| 0 | rise | 0.1817 | 0.00512 | 0.0692 | 0.01357 | 0.0590 |
| 1 | fall | 0.2019 | 0.00489 | 0.0837 | 0.01447 | 0.0819 |
| 2 | rise | 0.1833 | 0.00590 | 0.0692 | 0.01310 | 0.0578 |
| 3 | fall | 0.2029 | 0.00518 | 0.0792 | 0.01309 | 0.0761 |
| 4 | rise | 0.1781 | 0.00515 | 0.0691 | 0.01352 | 0.0588 |
| 5 | fall | 0.2024 | 0.00500 | 0.0797 | 0.01328 | 0.0769 |
| 6 | rise | 0.1786 | 0.00521 | 0.0678 | 0.01301 | 0.0572 |
| 7 | fall | 0.2011 | 0.00482 | 0.0812 | 0.01379 | 0.0790 |
| 8 | rise | 0.1776 | 0.00476 | 0.0686 | 0.01357 | 0.0588 |
| 9 | fall | 0.2073 | 0.00613 | 0.0814 | 0.01332 | 0.0775 |
| 10 | rise | 0.1803 | 0.00556 | 0.0752 | 0.01540 | 0.0649 |
| 0 | fall | 0.2049 | 0.00512 | 0.0809 | 0.01357 | 0.0782 |
| 1 | rise | 0.1778 | 0.00488 | 0.0713 | 0.01446 | 0.0617 |
| 2 | fall | 0.2072 | 0.00590 | 0.0803 | 0.01311 | 0.0765 |
| 3 | rise | 0.1783 | 0.00518 | 0.0679 | 0.01308 | 0.0574 |
| 4 | fall | 0.2026 | 0.00516 | 0.0808 | 0.01353 | 0.0780 |
| 5 | rise | 0.1782 | 0.00499 | 0.0681 | 0.01328 | 0.0580 |
| 6 | fall | 0.2030 | 0.00521 | 0.0791 | 0.01302 | 0.0759 |
| 7 | rise | 0.1766 | 0.00482 | 0.0693 | 0.01378 | 0.0595 |
| 8 | fall | 0.2016 | 0.00476 | 0.0804 | 0.01358 | 0.0781 |
| 9 | rise | 0.1828 | 0.00613 | 0.0703 | 0.01332 | 0.0586 |
| 10 | fall | 0.2048 | 0.00557 | 0.0879 | 0.01541 | 0.0861 |

Wire capacitance (extracted, less the cells' own pin parasitics), fF: co[0] 0.99, n[0] 1.11, co[1] 0.75, n[1] 2.00, co[2] 1.77, n[2] 0.64, co[3] 1.05, n[3] 0.62, co[4] 1.02, n[4] 1.07, co[5] 0.86, n[5] 0.82, co[6] 1.08, n[6] 0.56, co[7] 0.68, n[7] 1.33, co[8] 0.62, n[8] 1.11, co[9] 2.00, n[9] 0.86, co[10] 1.43, n[10] 2.95.

Simulated cycles (ns): 6.3167, 6.3150, 6.3167, 6.3150, 6.3166, 6.3150.

Per stage in the ring (one period after cycle 8), predicted / simulated, ns (edge = the adder's CI and CO edge):

| stage | edge | CI slew | adder CI->CO | inverter A->Y |
|---|---|---|---|---|
| 0 | rise | 0.0861 / 0.0914 | 0.1817 / 0.1992 | 0.0692 / 0.0751 |
| 0 | fall | 0.0649 / 0.0731 | 0.2049 / 0.2176 | 0.0809 / 0.0837 |
| 1 | rise | 0.0782 / 0.0841 | 0.1778 / 0.1947 | 0.0713 / 0.0762 |
| 1 | fall | 0.0590 / 0.0665 | 0.2019 / 0.2127 | 0.0837 / 0.0873 |
| 2 | rise | 0.0819 / 0.0853 | 0.1833 / 0.1990 | 0.0692 / 0.0760 |
| 2 | fall | 0.0617 / 0.0673 | 0.2072 / 0.2188 | 0.0803 / 0.0849 |
| 3 | rise | 0.0765 / 0.0813 | 0.1783 / 0.1948 | 0.0679 / 0.0747 |
| 3 | fall | 0.0578 / 0.0666 | 0.2029 / 0.2149 | 0.0792 / 0.0848 |
| 4 | rise | 0.0761 / 0.0802 | 0.1781 / 0.1946 | 0.0691 / 0.0763 |
| 4 | fall | 0.0574 / 0.0644 | 0.2026 / 0.2150 | 0.0808 / 0.0857 |
| 5 | rise | 0.0780 / 0.0826 | 0.1782 / 0.1960 | 0.0681 / 0.0737 |
| 5 | fall | 0.0588 / 0.0670 | 0.2024 / 0.2160 | 0.0797 / 0.0838 |
| 6 | rise | 0.0769 / 0.0807 | 0.1786 / 0.1989 | 0.0678 / 0.0744 |
| 6 | fall | 0.0580 / 0.0646 | 0.2030 / 0.2188 | 0.0791 / 0.0846 |
| 7 | rise | 0.0759 / 0.0804 | 0.1766 / 0.1919 | 0.0693 / 0.0756 |
| 7 | fall | 0.0572 / 0.0654 | 0.2011 / 0.2117 | 0.0812 / 0.0860 |
| 8 | rise | 0.0790 / 0.0833 | 0.1776 / 0.1979 | 0.0686 / 0.0737 |
| 8 | fall | 0.0595 / 0.0665 | 0.2016 / 0.2174 | 0.0804 / 0.0843 |
| 9 | rise | 0.0781 / 0.0821 | 0.1828 / 0.1976 | 0.0703 / 0.0775 |
| 9 | fall | 0.0588 / 0.0663 | 0.2073 / 0.2176 | 0.0814 / 0.0865 |
| 10 | rise | 0.0775 / 0.0843 | 0.1803 / 0.1961 | 0.0752 / 0.0815 |
| 10 | fall | 0.0586 / 0.0679 | 0.2048 / 0.2156 | 0.0879 / 0.0932 |

Sums over the ring: adders predicted 4.2129 ns, simulated 4.5368 ns (+7.7%); inverters predicted 1.6604 ns, simulated 1.7798 ns (+7.2%).

cc_fa_mirror_1 CI->CO (A = 1, B = 0) outside the ring, standalone extracted cells, no wires (`stage_bench`): driven by an extracted cc_inv_1 and loaded by one; the same slew as an ideal ramp into its Liberty input capacitance (the characterisation's condition); the Liberty table there:

| CI edge | slew ns | cell-driven ns | ideal ramp ns | Liberty ns | driven / ramp | ramp / Liberty |
|---|---|---|---|---|---|---|
| rise | 0.0726 | 0.1853 | 0.1762 | 0.1726 | 1.052 | 1.020 |
| fall | 0.0565 | 0.2059 | 0.2038 | 0.1979 | 1.010 | 1.030 |

### cc_ro_fa_pt10r_1_11: prediction per stage (last period)

cc_fa_pt10r_1 CI->CO when "A&!B", cc_inv_1 A->Y (no when); slews iterated 8 laps (period of laps 3-4 5.3614 ns, laps 7-8 5.3614 ns).

| stage | edge at CO | adder CI->CO ns | load co pF | inverter ns | load n pF | slew out ns |
|---|---|---|---|---|---|---|
| 0 | rise | 0.1786 | 0.00538 | 0.0506 | 0.00732 | 0.0389 |
| 1 | fall | 0.1921 | 0.00633 | 0.0562 | 0.00669 | 0.0487 |
| 2 | rise | 0.1709 | 0.00512 | 0.0503 | 0.00735 | 0.0388 |
| 3 | fall | 0.2026 | 0.00884 | 0.0582 | 0.00641 | 0.0490 |
| 4 | rise | 0.1817 | 0.00776 | 0.0590 | 0.00895 | 0.0454 |
| 5 | fall | 0.1979 | 0.00705 | 0.0588 | 0.00719 | 0.0512 |
| 6 | rise | 0.1772 | 0.00640 | 0.0535 | 0.00777 | 0.0409 |
| 7 | fall | 0.1958 | 0.00700 | 0.0619 | 0.00810 | 0.0551 |
| 8 | rise | 0.1898 | 0.00911 | 0.0552 | 0.00690 | 0.0400 |
| 9 | fall | 0.1899 | 0.00568 | 0.0591 | 0.00776 | 0.0529 |
| 10 | rise | 0.1709 | 0.00465 | 0.0581 | 0.01039 | 0.0483 |
| 0 | fall | 0.1921 | 0.00538 | 0.0573 | 0.00732 | 0.0509 |
| 1 | rise | 0.1768 | 0.00632 | 0.0503 | 0.00669 | 0.0375 |
| 2 | fall | 0.1865 | 0.00512 | 0.0571 | 0.00736 | 0.0509 |
| 3 | rise | 0.1869 | 0.00884 | 0.0533 | 0.00641 | 0.0383 |
| 4 | fall | 0.1979 | 0.00776 | 0.0659 | 0.00895 | 0.0591 |
| 5 | rise | 0.1832 | 0.00704 | 0.0528 | 0.00719 | 0.0395 |
| 6 | fall | 0.1927 | 0.00640 | 0.0601 | 0.00777 | 0.0534 |
| 7 | rise | 0.1805 | 0.00699 | 0.0553 | 0.00810 | 0.0424 |
| 8 | fall | 0.2052 | 0.00911 | 0.0603 | 0.00690 | 0.0512 |
| 9 | rise | 0.1743 | 0.00568 | 0.0523 | 0.00776 | 0.0404 |
| 10 | fall | 0.1858 | 0.00465 | 0.0670 | 0.01040 | 0.0638 |

Wire capacitance (extracted, less the cells' own pin parasitics), fF: co[0] 1.25, n[0] 2.01, co[1] 2.19, n[1] 1.38, co[2] 0.98, n[2] 2.04, co[3] 4.71, n[3] 1.10, co[4] 3.63, n[4] 3.64, co[5] 2.91, n[5] 1.88, co[6] 2.27, n[6] 2.46, co[7] 2.86, n[7] 2.79, co[8] 4.98, n[8] 1.59, co[9] 1.55, n[9] 2.45, co[10] 0.52, n[10] 5.08.

Simulated cycles (ns): 5.6711, 5.6709, 5.6707, 5.6706, 5.6705, 5.6705.

Per stage in the ring (one period after cycle 8), predicted / simulated, ns (edge = the adder's CI and CO edge):

| stage | edge | CI slew | adder CI->CO | inverter A->Y |
|---|---|---|---|---|
| 0 | rise | 0.0638 / 0.0644 | 0.1786 / 0.1913 | 0.0506 / 0.0548 |
| 0 | fall | 0.0483 / 0.0543 | 0.1921 / 0.2015 | 0.0573 / 0.0597 |
| 1 | rise | 0.0509 / 0.0513 | 0.1768 / 0.1891 | 0.0503 / 0.0544 |
| 1 | fall | 0.0389 / 0.0453 | 0.1921 / 0.2016 | 0.0562 / 0.0592 |
| 2 | rise | 0.0487 / 0.0503 | 0.1709 / 0.1814 | 0.0503 / 0.0526 |
| 2 | fall | 0.0375 / 0.0445 | 0.1865 / 0.1936 | 0.0571 / 0.0595 |
| 3 | rise | 0.0509 / 0.0547 | 0.1869 / 0.1960 | 0.0533 / 0.0571 |
| 3 | fall | 0.0388 / 0.0453 | 0.2026 / 0.2111 | 0.0582 / 0.0608 |
| 4 | rise | 0.0490 / 0.0514 | 0.1817 / 0.1935 | 0.0590 / 0.0635 |
| 4 | fall | 0.0383 / 0.0462 | 0.1979 / 0.2079 | 0.0659 / 0.0694 |
| 5 | rise | 0.0591 / 0.0622 | 0.1832 / 0.1932 | 0.0528 / 0.0566 |
| 5 | fall | 0.0454 / 0.0541 | 0.1979 / 0.2062 | 0.0588 / 0.0620 |
| 6 | rise | 0.0512 / 0.0565 | 0.1772 / 0.1871 | 0.0535 / 0.0596 |
| 6 | fall | 0.0395 / 0.0470 | 0.1927 / 0.2021 | 0.0601 / 0.0653 |
| 7 | rise | 0.0534 / 0.0579 | 0.1805 / 0.1904 | 0.0553 / 0.0656 |
| 7 | fall | 0.0409 / 0.0478 | 0.1958 / 0.2050 | 0.0619 / 0.0702 |
| 8 | rise | 0.0551 / 0.0554 | 0.1898 / 0.2016 | 0.0552 / 0.0588 |
| 8 | fall | 0.0424 / 0.0484 | 0.2052 / 0.2150 | 0.0603 / 0.0636 |
| 9 | rise | 0.0512 / 0.0566 | 0.1743 / 0.1846 | 0.0523 / 0.0569 |
| 9 | fall | 0.0400 / 0.0494 | 0.1899 / 0.1993 | 0.0591 / 0.0626 |
| 10 | rise | 0.0529 / 0.0555 | 0.1709 / 0.1818 | 0.0581 / 0.0616 |
| 10 | fall | 0.0404 / 0.0479 | 0.1858 / 0.1938 | 0.0670 / 0.0696 |

Sums over the ring: adders predicted 4.1091 ns, simulated 4.3271 ns (+5.3%); inverters predicted 1.2524 ns, simulated 1.3434 ns (+7.3%).

cc_fa_pt10r_1 CI->CO (A = 1, B = 0) outside the ring, standalone extracted cells, no wires (`stage_bench`): driven by an extracted cc_inv_1 and loaded by one; the same slew as an ideal ramp into its Liberty input capacitance (the characterisation's condition); the Liberty table there:

| CI edge | slew ns | cell-driven ns | ideal ramp ns | Liberty ns | driven / ramp | ramp / Liberty |
|---|---|---|---|---|---|---|
| rise | 0.0364 | 0.1700 | 0.1656 | 0.1616 | 1.027 | 1.025 |
| fall | 0.0300 | 0.1841 | 0.1850 | 0.1792 | 0.996 | 1.032 |

### cc_ro_fa_cpl_1_11: prediction per stage (last period)

cc_fa_cpl_1 CI->CO when "A&!B", cc_inv_1 A->Y (no when); slews iterated 8 laps (period of laps 3-4 7.1334 ns, laps 7-8 7.1334 ns).

| stage | edge at CO | adder CI->CO ns | load co pF | inverter ns | load n pF | slew out ns |
|---|---|---|---|---|---|---|
| 0 | rise | 0.2798 | 0.00677 | 0.0783 | 0.01497 | 0.0645 |
| 1 | fall | 0.2028 | 0.00576 | 0.0704 | 0.01005 | 0.0639 |
| 2 | rise | 0.2636 | 0.00463 | 0.0670 | 0.01260 | 0.0561 |
| 3 | fall | 0.1921 | 0.00432 | 0.0739 | 0.01171 | 0.0702 |
| 4 | rise | 0.2745 | 0.00631 | 0.0785 | 0.01536 | 0.0655 |
| 5 | fall | 0.2009 | 0.00529 | 0.0789 | 0.01268 | 0.0747 |
| 6 | rise | 0.2858 | 0.00823 | 0.0828 | 0.01542 | 0.0664 |
| 7 | fall | 0.2150 | 0.00810 | 0.0999 | 0.01728 | 0.0948 |
| 8 | rise | 0.3255 | 0.01457 | 0.0930 | 0.01459 | 0.0676 |
| 9 | fall | 0.2089 | 0.00675 | 0.0864 | 0.01413 | 0.0814 |
| 10 | rise | 0.2721 | 0.00472 | 0.0762 | 0.01573 | 0.0660 |
| 0 | fall | 0.2083 | 0.00677 | 0.0806 | 0.01248 | 0.0746 |
| 1 | rise | 0.2739 | 0.00576 | 0.0692 | 0.01254 | 0.0565 |
| 2 | fall | 0.1938 | 0.00463 | 0.0688 | 0.01011 | 0.0636 |
| 3 | rise | 0.2619 | 0.00431 | 0.0709 | 0.01420 | 0.0609 |
| 4 | fall | 0.2039 | 0.00631 | 0.0812 | 0.01288 | 0.0760 |
| 5 | rise | 0.2723 | 0.00529 | 0.0757 | 0.01517 | 0.0644 |
| 6 | fall | 0.2147 | 0.00823 | 0.0845 | 0.01294 | 0.0771 |
| 7 | rise | 0.2863 | 0.00809 | 0.0953 | 0.01977 | 0.0793 |
| 8 | fall | 0.2521 | 0.01457 | 0.0912 | 0.01210 | 0.0770 |
| 9 | rise | 0.2798 | 0.00675 | 0.0831 | 0.01662 | 0.0695 |
| 10 | fall | 0.1999 | 0.00473 | 0.0799 | 0.01325 | 0.0769 |

Wire capacitance (extracted, less the cells' own pin parasitics), fF: co[0] 2.63, n[0] 3.26, co[1] 1.63, n[1] 0.83, co[2] 0.50, n[2] 0.89, co[3] 0.18, n[3] 2.49, co[4] 2.17, n[4] 3.65, co[5] 1.15, n[5] 3.46, co[6] 4.10, n[6] 3.71, co[7] 3.96, n[7] 8.06, co[8] 10.44, n[8] 2.88, co[9] 2.62, n[9] 4.91, co[10] 0.59, n[10] 4.02.

Simulated cycles (ns): 7.6952, 7.6921, 7.6946, 7.6930, 7.6937, 7.6939.

Per stage in the ring (one period after cycle 8), predicted / simulated, ns (edge = the adder's CI and CO edge):

| stage | edge | CI slew | adder CI->CO | inverter A->Y |
|---|---|---|---|---|
| 0 | rise | 0.0769 / 0.0852 | 0.2798 / 0.2917 | 0.0783 / 0.0737 |
| 0 | fall | 0.0660 / 0.0657 | 0.2083 / 0.2406 | 0.0806 / 0.0894 |
| 1 | rise | 0.0746 / 0.0821 | 0.2739 / 0.2874 | 0.0692 / 0.0655 |
| 1 | fall | 0.0645 / 0.0681 | 0.2028 / 0.2368 | 0.0704 / 0.0807 |
| 2 | rise | 0.0639 / 0.0710 | 0.2636 / 0.2742 | 0.0670 / 0.0614 |
| 2 | fall | 0.0565 / 0.0615 | 0.1938 / 0.2230 | 0.0688 / 0.0766 |
| 3 | rise | 0.0636 / 0.0707 | 0.2619 / 0.2723 | 0.0709 / 0.0657 |
| 3 | fall | 0.0561 / 0.0552 | 0.1921 / 0.2233 | 0.0739 / 0.0820 |
| 4 | rise | 0.0702 / 0.0780 | 0.2745 / 0.2868 | 0.0785 / 0.0736 |
| 4 | fall | 0.0609 / 0.0585 | 0.2039 / 0.2366 | 0.0812 / 0.0904 |
| 5 | rise | 0.0760 / 0.0835 | 0.2723 / 0.2851 | 0.0757 / 0.0717 |
| 5 | fall | 0.0655 / 0.0689 | 0.2009 / 0.2345 | 0.0789 / 0.0887 |
| 6 | rise | 0.0747 / 0.0825 | 0.2858 / 0.3014 | 0.0828 / 0.0792 |
| 6 | fall | 0.0644 / 0.0669 | 0.2147 / 0.2507 | 0.0845 / 0.0938 |
| 7 | rise | 0.0771 / 0.0850 | 0.2863 / 0.2968 | 0.0953 / 0.0941 |
| 7 | fall | 0.0664 / 0.0729 | 0.2150 / 0.2486 | 0.0999 / 0.1112 |
| 8 | rise | 0.0948 / 0.1031 | 0.3255 / 0.3337 | 0.0930 / 0.0904 |
| 8 | fall | 0.0793 / 0.0866 | 0.2521 / 0.2893 | 0.0912 / 0.1012 |
| 9 | rise | 0.0770 / 0.0856 | 0.2798 / 0.2912 | 0.0831 / 0.0825 |
| 9 | fall | 0.0676 / 0.0769 | 0.2089 / 0.2448 | 0.0864 / 0.0985 |
| 10 | rise | 0.0814 / 0.0896 | 0.2721 / 0.2839 | 0.0762 / 0.0703 |
| 10 | fall | 0.0695 / 0.0730 | 0.1999 / 0.2319 | 0.0799 / 0.0885 |

Sums over the ring: adders predicted 5.3678 ns, simulated 5.8646 ns (+9.3%); inverters predicted 1.7656 ns, simulated 1.8291 ns (+3.6%).

cc_fa_cpl_1 CI->CO (A = 1, B = 0) outside the ring, standalone extracted cells, no wires (`stage_bench`): driven by an extracted cc_inv_1 and loaded by one; the same slew as an ideal ramp into its Liberty input capacitance (the characterisation's condition); the Liberty table there:

| CI edge | slew ns | cell-driven ns | ideal ramp ns | Liberty ns | driven / ramp | ramp / Liberty |
|---|---|---|---|---|---|---|
| rise | 0.0607 | 0.2652 | 0.2659 | 0.2597 | 0.997 | 1.024 |
| fall | 0.0461 | 0.2152 | 0.1932 | 0.1868 | 1.114 | 1.034 |

### cc_ro_fa_mxc_1_11: prediction per stage (last period)

cc_fa_mxc_1 CI->CO when "A&!B", cc_xnor2_1 A->Y when "!B"; slews iterated 8 laps (period of laps 3-4 12.6473 ns, laps 7-8 12.6473 ns).

| stage | edge at CO | adder CI->CO ns | load co pF | inverter ns | load n pF | slew out ns |
|---|---|---|---|---|---|---|
| 0 | rise | 0.4904 | 0.01436 | 0.1042 | 0.00902 | 0.0672 |
| 1 | fall | 0.4305 | 0.01293 | 0.1391 | 0.01105 | 0.1252 |
| 2 | rise | 0.4954 | 0.01466 | 0.1121 | 0.01092 | 0.0756 |
| 3 | fall | 0.4314 | 0.01239 | 0.1158 | 0.00684 | 0.0962 |
| 4 | rise | 0.4682 | 0.01168 | 0.0956 | 0.00758 | 0.0599 |
| 5 | fall | 0.4327 | 0.01406 | 0.1118 | 0.00576 | 0.0899 |
| 6 | rise | 0.4734 | 0.01331 | 0.1050 | 0.00953 | 0.0690 |
| 7 | fall | 0.4188 | 0.01031 | 0.1150 | 0.00712 | 0.0969 |
| 8 | rise | 0.4712 | 0.01222 | 0.1247 | 0.01491 | 0.0921 |
| 9 | fall | 0.4362 | 0.01192 | 0.1479 | 0.01291 | 0.1375 |
| 10 | rise | 0.4993 | 0.01436 | 0.1071 | 0.00976 | 0.0704 |
| 0 | fall | 0.4384 | 0.01433 | 0.1298 | 0.00902 | 0.1121 |
| 1 | rise | 0.4814 | 0.01296 | 0.1105 | 0.01104 | 0.0755 |
| 2 | fall | 0.4420 | 0.01463 | 0.1404 | 0.01093 | 0.1252 |
| 3 | rise | 0.4844 | 0.01242 | 0.0935 | 0.00684 | 0.0570 |
| 4 | fall | 0.4201 | 0.01165 | 0.1190 | 0.00758 | 0.1008 |
| 5 | rise | 0.4820 | 0.01409 | 0.0910 | 0.00576 | 0.0530 |
| 6 | fall | 0.4261 | 0.01328 | 0.1313 | 0.00953 | 0.1151 |
| 7 | rise | 0.4699 | 0.01033 | 0.0923 | 0.00712 | 0.0573 |
| 8 | fall | 0.4228 | 0.01219 | 0.1590 | 0.01491 | 0.1514 |
| 9 | rise | 0.4936 | 0.01195 | 0.1166 | 0.01290 | 0.0832 |
| 10 | fall | 0.4438 | 0.01433 | 0.1337 | 0.00976 | 0.1171 |

Wire capacitance (extracted, less the cells' own pin parasitics), fF: co[0] 6.17, n[0] 4.89, co[1] 4.77, n[1] 6.91, co[2] 6.47, n[2] 6.79, co[3] 4.23, n[3] 2.71, co[4] 3.49, n[4] 3.45, co[5] 5.90, n[5] 1.63, co[6] 5.12, n[6] 5.40, co[7] 2.15, n[7] 2.99, co[8] 4.03, n[8] 10.78, co[9] 3.76, n[9] 8.77, co[10] 6.17, n[10] 5.63.

Simulated cycles (ns): 13.4535, 13.4535, 13.4534, 13.4524, 13.4532, 13.4523.

Per stage in the ring (one period after cycle 8), predicted / simulated, ns (edge = the adder's CI and CO edge):

| stage | edge | CI slew | adder CI->CO | inverter A->Y |
|---|---|---|---|---|
| 0 | rise | 0.1171 / 0.1167 | 0.4904 / 0.5300 | 0.1042 / 0.1085 |
| 0 | fall | 0.0704 / 0.0741 | 0.4384 / 0.4570 | 0.1298 / 0.1312 |
| 1 | rise | 0.1121 / 0.1143 | 0.4814 / 0.5203 | 0.1105 / 0.1133 |
| 1 | fall | 0.0672 / 0.0710 | 0.4305 / 0.4630 | 0.1391 / 0.1402 |
| 2 | rise | 0.1252 / 0.1277 | 0.4954 / 0.5240 | 0.1121 / 0.1154 |
| 2 | fall | 0.0755 / 0.0769 | 0.4420 / 0.4613 | 0.1404 / 0.1415 |
| 3 | rise | 0.1252 / 0.1261 | 0.4844 / 0.5218 | 0.0935 / 0.0976 |
| 3 | fall | 0.0756 / 0.0774 | 0.4314 / 0.4652 | 0.1158 / 0.1183 |
| 4 | rise | 0.0962 / 0.0987 | 0.4682 / 0.5066 | 0.0956 / 0.1014 |
| 4 | fall | 0.0570 / 0.0619 | 0.4201 / 0.4525 | 0.1190 / 0.1240 |
| 5 | rise | 0.1008 / 0.1029 | 0.4820 / 0.5199 | 0.0910 / 0.0926 |
| 5 | fall | 0.0599 / 0.0646 | 0.4327 / 0.4635 | 0.1118 / 0.1118 |
| 6 | rise | 0.0899 / 0.0908 | 0.4734 / 0.5002 | 0.1050 / 0.1090 |
| 6 | fall | 0.0530 / 0.0551 | 0.4261 / 0.4426 | 0.1313 / 0.1342 |
| 7 | rise | 0.1151 / 0.1165 | 0.4699 / 0.5193 | 0.0923 / 0.0947 |
| 7 | fall | 0.0690 / 0.0717 | 0.4188 / 0.4487 | 0.1150 / 0.1145 |
| 8 | rise | 0.0969 / 0.0983 | 0.4712 / 0.5108 | 0.1247 / 0.1379 |
| 8 | fall | 0.0573 / 0.0618 | 0.4228 / 0.4562 | 0.1590 / 0.1743 |
| 9 | rise | 0.1514 / 0.1536 | 0.4936 / 0.5372 | 0.1166 / 0.1182 |
| 9 | fall | 0.0921 / 0.0947 | 0.4362 / 0.4734 | 0.1479 / 0.1468 |
| 10 | rise | 0.1375 / 0.1386 | 0.4993 / 0.5481 | 0.1071 / 0.1108 |
| 10 | fall | 0.0832 / 0.0833 | 0.4438 / 0.4613 | 0.1337 / 0.1341 |

Sums over the ring: adders predicted 10.0519 ns, simulated 10.7830 ns (+7.3%); inverters predicted 2.5954 ns, simulated 2.6702 ns (+2.9%).

cc_fa_mxc_1 CI->CO (A = 1, B = 0) outside the ring, standalone extracted cells, no wires (`stage_bench`, after a reset): driven by an extracted cc_xnor2_1 and loaded by one; the same slew as an ideal ramp into its Liberty input capacitance (the characterisation's condition); the Liberty table there:

| CI edge | slew ns | cell-driven ns | ideal ramp ns | Liberty ns | driven / ramp | ramp / Liberty |
|---|---|---|---|---|---|---|
| rise | 0.0730 | 0.4604 | 0.4518 | 0.4409 | 1.019 | 1.025 |
| fall | 0.0410 | 0.4100 | 0.4077 | 0.3970 | 1.006 | 1.027 |

### cc_ro_fa_maj16_1_11: prediction per stage (last period)

cc_fa_maj16_1 CI->CO when "A&!B", cc_xnor2_1 A->Y when "!B"; slews iterated 8 laps (period of laps 3-4 13.9519 ns, laps 7-8 13.9519 ns).

| stage | edge at CO | adder CI->CO ns | load co pF | inverter ns | load n pF | slew out ns |
|---|---|---|---|---|---|---|
| 0 | rise | 0.4357 | 0.01061 | 0.1468 | 0.01552 | 0.0996 |
| 1 | fall | 0.4702 | 0.00944 | 0.1928 | 0.01555 | 0.1651 |
| 2 | rise | 0.4274 | 0.00930 | 0.1487 | 0.01629 | 0.1021 |
| 3 | fall | 0.4806 | 0.01144 | 0.2047 | 0.01722 | 0.1763 |
| 4 | rise | 0.4518 | 0.01374 | 0.1504 | 0.01554 | 0.1013 |
| 5 | fall | 0.4835 | 0.01205 | 0.2202 | 0.01975 | 0.1923 |
| 6 | rise | 0.4442 | 0.01075 | 0.1517 | 0.01660 | 0.1042 |
| 7 | fall | 0.4912 | 0.01351 | 0.2087 | 0.01754 | 0.1792 |
| 8 | rise | 0.4395 | 0.01083 | 0.1456 | 0.01518 | 0.0983 |
| 9 | fall | 0.4762 | 0.01068 | 0.1945 | 0.01562 | 0.1661 |
| 10 | rise | 0.4275 | 0.00926 | 0.1499 | 0.01661 | 0.1034 |
| 0 | fall | 0.4765 | 0.01058 | 0.1940 | 0.01555 | 0.1656 |
| 1 | rise | 0.4283 | 0.00947 | 0.1455 | 0.01552 | 0.0990 |
| 2 | fall | 0.4693 | 0.00927 | 0.1972 | 0.01632 | 0.1698 |
| 3 | rise | 0.4390 | 0.01147 | 0.1550 | 0.01719 | 0.1069 |
| 4 | fall | 0.4927 | 0.01372 | 0.1973 | 0.01557 | 0.1672 |
| 5 | rise | 0.4409 | 0.01208 | 0.1667 | 0.01972 | 0.1176 |
| 6 | fall | 0.4795 | 0.01072 | 0.2005 | 0.01664 | 0.1724 |
| 7 | rise | 0.4494 | 0.01354 | 0.1588 | 0.01751 | 0.1093 |
| 8 | fall | 0.4785 | 0.01080 | 0.1922 | 0.01521 | 0.1636 |
| 9 | rise | 0.4334 | 0.01070 | 0.1472 | 0.01559 | 0.0999 |
| 10 | fall | 0.4692 | 0.00923 | 0.1990 | 0.01664 | 0.1717 |

Wire capacitance (extracted, less the cells' own pin parasitics), fF: co[0] 2.43, n[0] 1.28, co[1] 1.28, n[1] 1.28, co[2] 1.11, n[2] 2.06, co[3] 3.28, n[3] 2.95, co[4] 5.56, n[4] 1.31, co[5] 3.89, n[5] 5.48, co[6] 2.56, n[6] 2.37, co[7] 5.35, n[7] 3.27, co[8] 2.64, n[8] 0.95, co[9] 2.52, n[9] 1.36, co[10] 1.07, n[10] 2.37.

Simulated cycles (ns): 14.2989, 14.2985, 14.2974, 14.2975, 14.2965, 14.2961.

Per stage in the ring (one period after cycle 8), predicted / simulated, ns (edge = the adder's CI and CO edge):

| stage | edge | CI slew | adder CI->CO | inverter A->Y |
|---|---|---|---|---|
| 0 | rise | 0.1717 / 0.1726 | 0.4357 / 0.4742 | 0.1468 / 0.1627 |
| 0 | fall | 0.1034 / 0.1077 | 0.4765 / 0.4718 | 0.1940 / 0.1969 |
| 1 | rise | 0.1656 / 0.1660 | 0.4283 / 0.4503 | 0.1455 / 0.1604 |
| 1 | fall | 0.0996 / 0.1047 | 0.4702 / 0.4535 | 0.1928 / 0.1961 |
| 2 | rise | 0.1651 / 0.1650 | 0.4274 / 0.4575 | 0.1487 / 0.1624 |
| 2 | fall | 0.0990 / 0.1043 | 0.4693 / 0.4608 | 0.1972 / 0.1987 |
| 3 | rise | 0.1698 / 0.1706 | 0.4390 / 0.4699 | 0.1550 / 0.1690 |
| 3 | fall | 0.1021 / 0.1072 | 0.4806 / 0.4613 | 0.2047 / 0.2051 |
| 4 | rise | 0.1763 / 0.1760 | 0.4518 / 0.4726 | 0.1504 / 0.1639 |
| 4 | fall | 0.1069 / 0.1113 | 0.4927 / 0.4865 | 0.1973 / 0.1992 |
| 5 | rise | 0.1672 / 0.1685 | 0.4409 / 0.4617 | 0.1667 / 0.1795 |
| 5 | fall | 0.1013 / 0.1055 | 0.4835 / 0.4726 | 0.2202 / 0.2210 |
| 6 | rise | 0.1923 / 0.1934 | 0.4442 / 0.4728 | 0.1517 / 0.1651 |
| 6 | fall | 0.1176 / 0.1238 | 0.4795 / 0.4720 | 0.2005 / 0.2019 |
| 7 | rise | 0.1724 / 0.1730 | 0.4494 / 0.4731 | 0.1588 / 0.1723 |
| 7 | fall | 0.1042 / 0.1090 | 0.4912 / 0.4767 | 0.2087 / 0.2094 |
| 8 | rise | 0.1792 / 0.1804 | 0.4395 / 0.4627 | 0.1456 / 0.1595 |
| 8 | fall | 0.1093 / 0.1147 | 0.4785 / 0.4692 | 0.1922 / 0.1946 |
| 9 | rise | 0.1636 / 0.1641 | 0.4334 / 0.4545 | 0.1472 / 0.1606 |
| 9 | fall | 0.0983 / 0.1022 | 0.4762 / 0.4741 | 0.1945 / 0.1972 |
| 10 | rise | 0.1661 / 0.1675 | 0.4275 / 0.4500 | 0.1499 / 0.1634 |
| 10 | fall | 0.0999 / 0.1049 | 0.4692 / 0.4591 | 0.1990 / 0.2003 |

Sums over the ring: adders predicted 10.0845 ns, simulated 10.2572 ns (+1.7%); inverters predicted 3.8674 ns, simulated 4.0393 ns (+4.4%).

cc_fa_maj16_1 CI->CO (A = 1, B = 0) outside the ring, standalone extracted cells, no wires (`stage_bench`, after a reset): driven by an extracted cc_xnor2_1 and loaded by one; the same slew as an ideal ramp into its Liberty input capacitance (the characterisation's condition); the Liberty table there:

| CI edge | slew ns | cell-driven ns | ideal ramp ns | Liberty ns | driven / ramp | ramp / Liberty |
|---|---|---|---|---|---|---|
| rise | 0.1556 | 0.4476 | 0.4237 | 0.4190 | 1.056 | 1.011 |
| fall | 0.0943 | 0.4712 | 0.4699 | 0.4634 | 1.003 | 1.014 |

Wall time of the whole ring run: 454.1 s.
