#!/bin/bash
# rerun everything; results -> docs/reports/majn_study/wellx_*.txt, raw decks/logs -> build/majnot_wellx/
# A run that fails (gen.py exits non-zero naming its deck) stops the script before any table is written.
set -euo pipefail
cd "$(dirname "$0")"; R=../../../docs/reports/majn_study
export PDK=ihp-sg13g2 PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
{
for inv in "1.2 0.45" "2 0.15"; do for w in 0.5 0.7 1.0; do for c in tt ss ff; do echo "python3 gen.py seq $c $w $inv"; done; done; done
echo "NODIODE=1 python3 gen.py seq tt 1.0 1.2 0.45"; echo "NODIODE=1 python3 gen.py seq tt 1.0 2 0.15"
} | xargs -P 8 -I{} sh -c '{} > "/tmp/wellx_$(echo "{}" | tr " =:" "___").out"'
cat /tmp/wellx_*python3_gen.py_seq_*.out > $R/wellx_seq.txt
{
for c in tt ss; do for w in 0.5 0.7 1.0; do for s in 001 011 111; do echo "python3 gen.py hold $c $w $s 1e-3 1.2 0.45"; done; done; done
} | xargs -P 8 -I{} sh -c '{} > "/tmp/wellx_$(echo "{}" | tr " =:" "___").out"'
cat /tmp/wellx_python3_gen.py_hold_*.out > $R/wellx_hold.txt
# extras: no well junction (reference) and a smaller island, with Wn=2/Wp=0.15 inverter
{
for c in tt ss ff; do for w in 0.7 1.0; do echo "NODIODE=1 python3 gen.py seq $c $w 2 0.15"; echo "WELL_L=3.5 WELL_W=1.5 python3 gen.py seq $c $w 2 0.15"; done; done
for c in tt ss; do for s in 001 011 111; do echo "NODIODE=1 python3 gen.py hold $c 1.0 $s 1e-3 2 0.15"; done; done
} | xargs -P 8 -I{} sh -c '{} > "/tmp/wellxB_$(echo "{}" | tr " =:" "___").out"'
cat /tmp/wellxB_*seq*.out > $R/wellx_extra_seq.txt; cat /tmp/wellxB_*hold*.out > $R/wellx_extra_hold.txt
