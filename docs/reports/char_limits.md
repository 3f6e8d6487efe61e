# Characterisation limits

Written by `char/characterise.py` from its run: for every logic cell and corner, the largest load of its tables (its `max_capacitance`; every input's `max_transition` is the largest input slew, 2.5074 ns) and the largest output transition in them. Loads are the kit's index scaled by drive (x2, x4). Like the kit's own slow Liberty (its xor2_1 reaches 3.88 ns), an output may take longer than 2.5074 ns at the largest load of the slow corner. A cell whose output stage cannot drive the kit's range (char/nldm.py `LOAD_SCALE`) has the largest range over which its transitions stay within 2.5074 ns at every corner, and is also run at 1.25 x its largest load to show that the range cannot grow. 'State used': the largest share of a state (its slew's ramp plus the settle time of its load) that an output edge took to reach its 80% point; the rest is the margin of the settle time.

| cell | corner | max_capacitance pF | largest transition in tables ns | at | state used | beyond the range |
|---|---|---|---|---|---|---|
| cc_inv_1 | tt | 0.3 | 1.598 | A->Y rise (side 0) | 55% | - |
| cc_inv_2 | tt | 0.6 | 1.596 | A->Y rise (side 0) | 55% | - |
| cc_inv_4 | tt | 1.2 | 1.596 | A->Y rise (side 0) | 55% | - |
| cc_buf_1 | tt | 0.3 | 1.413 | A->Y rise (side 0) | 49% | - |
| cc_buf_2 | tt | 0.6 | 1.413 | A->Y rise (side 0) | 50% | - |
| cc_buf_4 | tt | 1.2 | 1.412 | A->Y rise (side 0) | 49% | - |
| cc_xor2_1 | tt | 0.3 | 2.271 | B->Y rise (side 1) | 57% | - |
| cc_xnor2_1 | tt | 0.3 | 2.295 | A->Y rise (side 0) | 59% | - |
| cc_maj3_1 | tt | 0.3 | 1.362 | B->Y rise (side 100) | 50% | - |
| cc_majn_1 | tt | 0.024 | 2.159 | A->Y rise (side 100) | 62% | 2.273 ns at 0.03 pF (A->Y rise (side 100)): within the limit |
| cc_fa_mirror_1 | tt | 0.3 | 1.423 | CI->S rise (side 11) | 56% | - |
| cc_fa_pt10r_1 | tt | 0.3 | 1.417 | CI->S rise (side 11) | 61% | - |
| cc_fa_cpl_1 | tt | 0.3 | 1.712 | A->S rise (side 100) | 71% | - |
| cc_fa_mxc_1 | tt | 0.3 | 1.535 | CI->CO rise (side 10) | 59% | - |
| cc_fa_maj16_1 | tt | 0.3 | 1.619 | A->CO rise (side 10) | 70% | - |
| cc_inv_1 | ss | 0.3 | 2.23 | A->Y rise (side 0) | 47% | - |
| cc_inv_2 | ss | 0.6 | 2.226 | A->Y rise (side 0) | 46% | - |
| cc_inv_4 | ss | 1.2 | 2.227 | A->Y rise (side 0) | 46% | - |
| cc_buf_1 | ss | 0.3 | 2.183 | A->Y rise (side 0) | 44% | - |
| cc_buf_2 | ss | 0.6 | 2.183 | A->Y rise (side 0) | 45% | - |
| cc_buf_4 | ss | 1.2 | 2.183 | A->Y rise (side 0) | 45% | - |
| cc_xor2_1 | ss | 0.3 | 3.415 | B->Y rise (side 1) | 48% | - |
| cc_xnor2_1 | ss | 0.3 | 3.423 | B->Y rise (side 0) | 50% | - |
| cc_maj3_1 | ss | 0.3 | 2.1 | C->Y rise (side 1) | 46% | - |
| cc_majn_1 | ss | 0.024 | 2.4 | A->Y rise (side 100) | 55% | 2.581 ns at 0.03 pF (A->Y rise (side 100)): over the limit |
| cc_fa_mirror_1 | ss | 0.3 | 2.195 | CI->S rise (side 11) | 52% | - |
| cc_fa_pt10r_1 | ss | 0.3 | 2.19 | B->S rise (side 0) | 57% | - |
| cc_fa_cpl_1 | ss | 0.3 | 2.619 | B->S rise (side 1) | 67% | - |
| cc_fa_mxc_1 | ss | 0.3 | 2.452 | CI->CO rise (side 10) | 57% | - |
| cc_fa_maj16_1 | ss | 0.3 | 2.509 | CI->CO rise (side 1) | 67% | - |
| cc_inv_1 | ff | 0.3 | 1.264 | A->Y rise (side 0) | 53% | - |
| cc_inv_2 | ff | 0.6 | 1.263 | A->Y rise (side 0) | 53% | - |
| cc_inv_4 | ff | 1.2 | 1.262 | A->Y rise (side 0) | 53% | - |
| cc_buf_1 | ff | 0.3 | 0.9109 | A->Y rise (side 0) | 48% | - |
| cc_buf_2 | ff | 0.6 | 0.9097 | A->Y rise (side 0) | 49% | - |
| cc_buf_4 | ff | 1.2 | 0.9092 | A->Y rise (side 0) | 49% | - |
| cc_xor2_1 | ff | 0.3 | 1.579 | B->Y rise (side 1) | 54% | - |
| cc_xnor2_1 | ff | 0.3 | 1.643 | A->Y rise (side 0) | 57% | - |
| cc_maj3_1 | ff | 0.3 | 0.8807 | B->Y rise (side 100) | 50% | - |
| cc_majn_1 | ff | 0.024 | 2.093 | A->Y fall (side 100) | 69% | 2.156 ns at 0.03 pF (A->Y rise (side 10)): within the limit |
| cc_fa_mirror_1 | ff | 0.3 | 0.9161 | CI->S rise (side 0) | 54% | - |
| cc_fa_pt10r_1 | ff | 0.3 | 0.9095 | CI->S rise (side 0) | 58% | - |
| cc_fa_cpl_1 | ff | 0.3 | 1.204 | A->S rise (side 100) | 67% | - |
| cc_fa_mxc_1 | ff | 0.3 | 0.9675 | B->CO rise (side 100) | 55% | - |
| cc_fa_maj16_1 | ff | 0.3 | 1.247 | CI->CO rise (side 10) | 74% | - |
