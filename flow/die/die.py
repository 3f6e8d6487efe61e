#!/usr/bin/env python3
"""The test die (flow/die/): pads, rings, scan chain and adder array in kit and our cells,
placed and routed by plain OpenROAD (flow/die/die.tcl), merged with every cell's GDS, seal ring
(kit sealring.py), metal and active fill (kit filler.py), then checked.

    python3 flow/die/die.py build      # make die:         pre-check, OpenROAD, merge, seal ring, fill, PNG,
                                       #                   gate-level simulation of the routed netlist
    python3 flow/die/die.py drc        # make die-drc:     kit run_drc.py --no_density (main + maximal sets)
    python3 flow/die/die.py density    # make die-density: kit run_drc.py --density_only
    python3 flow/die/die.py lvs        # make die-lvs:     kit run_lvs.py (deep) against write_cdl + CDLs
    python3 flow/die/die.py quick      # generator current, pre-check, simulation of the generated netlist

The steps live in die_build.py (build, quick), die_drc.py (drc, density) and die_lvs.py (lvs), on
die_views.py (views, pre-check), die_par.py (OpenROAD, merge, seal ring, fill, PNG) and die_sim.py
(Icarus). The damaged copies and bad inputs that these checks must catch are the tests'
(tests/die_damage.py, run by `make die`, `make die-lvs` and the tests' group die).

Each step records its checks and wall time in build/flow/die/results.json; every step rewrites
build/reports/die.md from all steps run so far (die_results.py). Exit 1 on any FAIL of the step run.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import die_build  # noqa: E402
import die_drc  # noqa: E402
import die_lvs  # noqa: E402
from die_results import finish  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("step", choices=["build", "drc", "density", "lvs", "quick"])
    ap.add_argument("--parse-only", action="store_true", help="drc: read the last run's lyrdb again")
    a = ap.parse_args()
    if a.step == "build":
        return finish("build", *die_build.build())
    if a.step == "quick":
        return finish("quick", *die_build.quick())
    if a.step == "drc":
        return die_drc.drc(a.parse_only)
    return {"density": die_drc.density, "lvs": die_lvs.lvs}[a.step]()


if __name__ == "__main__":
    sys.exit(main())
