"""Liberty text from the measurements: the kit's units and thresholds (ns, pF, pJ, pW; slew 20/80%,
delay 50%), NLDM tables over input slew x output load, `when` per side-input state, internal power,
input capacitance, leakage per state. Numbers are printed with 5 significant digits so that a rerun
on the same tools writes the same bytes."""
import re

import numpy as np

from . import boolfn
from .nldm import LOADS_PF, SLEWS_NS

CORNER_NAMES = {"tt": ("typ", "process : 1"), "ss": ("slow", "process : 1"), "ff": ("fast", "process : 1")}


def lib_name(corner_name, corner):
    kind = CORNER_NAMES[corner_name][0]
    v = f"{corner['vdd']:.2f}".replace(".", "p")
    t = int(corner["temp"])
    return f"cc_cells_{kind}_{v}V_{'m' if t < 0 else ''}{abs(t)}C"


class NotFinite(RuntimeError):
    """A number the Liberty would hold that is not finite (NaN or infinite)."""


def _f(x):
    v = float(x)
    if not np.isfinite(v):  # a NaN written as "nan" would be read by no tool as what was measured
        raise NotFinite(f"{x} is not a finite number")
    return f"{v:.5g}"


def _row(vals):
    return ", ".join(_f(v) for v in vals)


def _table(kind, template, arr, ind, loads=LOADS_PF):
    if not np.isfinite(np.asarray(arr, dtype=float)).all():
        raise NotFinite(f"table {kind} holds a value that is not a finite number")
    rows = ", \\\n".join(f'{ind}    "{_row(r)}"' for r in arr)
    return (f"{ind}{kind} ({template}) {{\n{ind}  index_1 (\"{_row(SLEWS_NS)}\");\n"
            f"{ind}  index_2 (\"{_row(loads)}\");\n{ind}  values ( \\\n{rows} \\\n{ind}  );\n{ind}}}\n")


def header(name, corner):
    return f"""library ({name}) {{
  comment : "cinder-carry: characterised by char/characterise.py on extracted netlists";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : {_f(LOADS_PF[-1])};
  default_max_transition : {_f(SLEWS_NS[-1])};
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : {_f(corner['temp'])};
  nom_voltage : {_f(corner['vdd'])};
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions ({name}) {{
    process : 1;
    temperature : {_f(corner['temp'])};
    voltage : {_f(corner['vdd'])};
  }}
  default_operating_conditions : {name};
  lu_table_template (delay_{len(SLEWS_NS)}x{len(LOADS_PF)}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{_row(SLEWS_NS)}");
    index_2 ("{_row(LOADS_PF)}");
  }}
  power_lut_template (power_{len(SLEWS_NS)}x{len(LOADS_PF)}) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{_row(SLEWS_NS)}");
    index_2 ("{_row(LOADS_PF)}");
  }}
  power_lut_template (passive_{len(SLEWS_NS)}) {{
    variable_1 : input_transition_time;
    index_1 ("{_row(SLEWS_NS)}");
  }}
"""


def edge_energy(rise, fall):
    """The internal_power table of an arc: half the internal energy of a full output cycle on each
    edge, as the kit's tables do (a single edge can return charge to the supply through Miller
    coupling and read negative)."""
    return (rise["energy"] + fall["energy"]) / 2


def cell(c):
    """c: dict with cell, area, kind ('logic', 'tie', 'tap', 'fill'), pins [(name, dir)], and for
    logic cells the measurement m, functions {out: str}, table {out: [values per input state]},
    inputs, outputs, reset; corner (optional) names the corner in an error."""
    try:
        return _cell(c)
    except NotFinite as e:
        raise RuntimeError(f"{c['cell']}{' at ' + c['corner'] if c.get('corner') else ''}: {e}") from None


def has_hidden_power(c, pin):
    """Whether the walk measures hidden power (energy drawn with no output toggling) on `pin`: the
    flips of the smallest load's walk that toggle no output (nldm.reduce) are its only source, and
    the walk makes every single-input flip of the walked inputs. So a walked input has it exactly
    when some flip of it leaves every output as it was (its reverse flip does too, so both edges or
    neither); an input whose every flip toggles an output (an inverter, a XOR, a full adder) has
    none by definition. The reset pin is not walked: it is pulsed in each walk's first state, which
    no table integrates, so no energy is measured for it."""
    if pin not in c["inputs"]:
        return False
    bit = 1 << c["inputs"].index(pin)
    return any(all(c["table"][o][s] == c["table"][o][s | bit] for o in c["outputs"])
               for s in range(1 << len(c["inputs"])) if not s & bit)


def _cell(c):
    out = [f"  cell ({c['cell']}) {{\n    area : {_f(c['area'])};\n"]
    foot = re.sub(r"_\d+$", "", c["cell"].removeprefix("cc_"))
    out.append(f'    cell_footprint : "{foot}";\n')
    if c["kind"] in ("fill", "tap"):
        out.append("    cell_leakage_power : 0;\n    dont_touch : true;\n    dont_use : true;\n")
        if c["kind"] == "fill":
            out.append("    is_filler_cell : true;\n")
        out.append("  }\n")
        return "".join(out)
    if c["kind"] == "tie":
        out.append(f"    cell_leakage_power : {_f(c['leak'])};\n")
        for p, d in c["pins"]:
            out.append(f'    pin ({p}) {{\n      direction : "output";\n      function : "{c["functions"][p]}";\n    }}\n')
        out.append("  }\n")
        return "".join(out)
    m, ins = c["m"], c["inputs"]
    leak = m["leak"]
    out.append(f"    cell_leakage_power : {_f(np.mean(list(leak.values())))};\n")
    for s in sorted(leak):
        cond = boolfn.when(s, ins) + ("&R" if c.get("reset") else "")  # reset cells idle with R high
        out.append(f'    leakage_power () {{\n      value : {_f(leak[s])};\n      when : "{cond}";\n    }}\n')
    for o in c["outputs"]:
        out.append(f'    pin ({o}) {{\n      direction : "output";\n      function : "{c["functions"][o]}";\n'
                   f"      max_capacitance : {_f(m['loads'][-1])};\n")
        keys = sorted({(p, side) for (p, oo, side, _) in m["arcs"] if oo == o}, key=lambda k: (ins.index(k[0]), k[1]))
        timing, power = [], []
        for p, side in keys:
            try:
                rise, fall = m["arcs"].get((p, o, side, "rise")), m["arcs"].get((p, o, side, "fall"))
                if rise is None or fall is None:
                    raise RuntimeError(f"{c['cell']}: arc {p}->{o} (side {side:b}) has only one output edge")
                sense = "positive_unate" if rise["sense_pos"] else "negative_unate"
                cond = (f'        when : "{boolfn.when(side, ins, skip=(p,))}";\n'
                        if len([1 for k in keys if k[0] == p]) > 1 else "")
                ind = "        "
                t = f"delay_{len(SLEWS_NS)}x{len(LOADS_PF)}"
                timing.append(f"      timing () {{\n        related_pin : \"{p}\";\n        timing_sense : {sense};\n"
                              f"        timing_type : combinational;\n{cond}" +
                              _table("cell_rise", t, rise["delay"], ind, m["loads"]) +
                              _table("rise_transition", t, rise["slew"], ind, m["loads"]) +
                              _table("cell_fall", t, fall["delay"], ind, m["loads"]) +
                              _table("fall_transition", t, fall["slew"], ind, m["loads"]) + "      }\n")
                cyc = edge_energy(rise, fall)
                t = f"power_{len(SLEWS_NS)}x{len(LOADS_PF)}"
                power.append(f'      internal_power () {{\n        related_pin : "{p}";\n{cond}' +
                             _table("rise_power", t, cyc, ind, m["loads"]) +
                             _table("fall_power", t, cyc, ind, m["loads"]) + "      }\n")
            except NotFinite as e:
                raise NotFinite(f"pin {o}, related pin {p}: {e}") from None
        out += timing + power
        out.append("    }\n")
    for p, d in c["pins"]:
        if d != "I":
            continue
        try:
            out.append(_input_pin(c, m, p))
        except NotFinite as e:
            raise NotFinite(f"pin {p}: {e}") from None
    out.append("  }\n")
    return "".join(out)


def _input_pin(c, m, p):
    """The Liberty group of input pin p: its capacitances and, where it has any, its hidden power."""
    out = []
    cr, cf = m["cap"].get((p, "rise")), m["cap"].get((p, "fall"))
    if cr is None or cf is None:
        raise RuntimeError(f"{c['cell']}: no input capacitance measured for pin {p}")
    caps = [cr, cf]
    out.append(f'    pin ({p}) {{\n      direction : "input";\n      max_transition : {_f(SLEWS_NS[-1])};\n'
               f"      capacitance : {_f(np.mean(caps))};\n      rise_capacitance : {_f(cr)};\n"
               f"      fall_capacitance : {_f(cf)};\n")
    hr, hf = m["hidden"].get((p, "rise")), m["hidden"].get((p, "fall"))
    want = has_hidden_power(c, p)
    if (hr is not None, hf is not None) != (want, want):
        raise RuntimeError(f"{c['cell']}{' at ' + c['corner'] if c.get('corner') else ''}: pin {p} has "
                           f"{'hidden power' if want else 'no hidden power'} by its truth table, but the walk "
                           f"measured it for {'rise' if hr is not None else 'no rise'} and "
                           f"{'fall' if hf is not None else 'no fall'} (see has_hidden_power)")
    if hr is not None and hf is not None:
        t = f"passive_{len(SLEWS_NS)}"
        rows = lambda a: f'          values ("{_row(a)}");\n'
        out.append(f"      internal_power () {{\n        rise_power ({t}) {{\n          index_1 (\"{_row(SLEWS_NS)}\");\n"
                   f"{rows(hr)}        }}\n        fall_power ({t}) {{\n          index_1 (\"{_row(SLEWS_NS)}\");\n"
                   f"{rows(hf)}        }}\n      }}\n")
    out.append("    }\n")
    return "".join(out)
