"""UNMET.md, the one list of what the mission asks and the project has not met or not built, as a gate.

Each row names a check of tests/targets.py by its id, with what it asks, the figure this project last
measured, the report that holds that figure, and the target. The test run (group `targets`) judges
every target check against the list:

- a listed check that fails with a verdict is a listed miss: it runs and reports, and does not fail CI;
- a listed check that passes FAILS ("met: remove its row");
- a failing check that is not listed FAILS;
- a row whose id names no check FAILS;
- a check that reaches no verdict FAILS, listed or not (a miss must be measured);
- a row whose what, measured, report or target differs from this run's FAILS (stale: `make unmet-update`
  rewrites those four columns from the last run; which rows are listed is never changed by a tool).

    python3 tests/lib/unmet.py --update       # rewrite the listed rows' columns from build/reports/targets.json
"""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
UNMET = ROOT / "UNMET.md"
LAST_RUN = ROOT / "build" / "reports" / "targets.json"
COLUMNS = ("check", "what", "measured", "report", "target")
HEADER = "| " + " | ".join(COLUMNS) + " |"
RULE = "|" + "---|" * len(COLUMNS)


class UnmetError(Exception):
    """UNMET.md missing or not understood: the gate cannot judge (a FAIL, never a pass)."""


def cell_text(s):
    """A figure as a table cell holds it: one line, no pipe."""
    return " ".join(str(s).split()).replace("|", "/")


def read(path=UNMET):
    """The listed rows [{column: text}] in file order. Text before the table is free; the table starts
    at HEADER, then RULE, then one row a line to a blank line or the end; nothing may follow it."""
    path = Path(path)
    if not path.is_file():
        raise UnmetError(f"{path} missing: the unmet list cannot be judged")
    lines = path.read_text().splitlines()
    if HEADER not in lines:
        raise UnmetError(f"{path}: no table header line {HEADER!r}")
    at = lines.index(HEADER)
    if at + 1 >= len(lines) or lines[at + 1].replace(" ", "") != RULE:
        raise UnmetError(f"{path}:{at + 2}: the line after the header must be {RULE!r}")
    rows, seen, i = [], set(), at + 2
    while i < len(lines) and lines[i].strip():
        line = lines[i].strip()
        cells = [c.strip() for c in line.strip("|").split("|")] if line.startswith("|") and line.endswith("|") else None
        if cells is None or len(cells) != len(COLUMNS):
            raise UnmetError(f"{path}:{i + 1}: a row needs {len(COLUMNS)} cells ({', '.join(COLUMNS)}): {line!r}")
        row = dict(zip(COLUMNS, cells))
        if not row["check"]:
            raise UnmetError(f"{path}:{i + 1}: a row without a check id")
        if row["check"] in seen:
            raise UnmetError(f"{path}:{i + 1}: check {row['check']} listed twice")
        seen.add(row["check"])
        row["line"] = i + 1
        rows.append(row)
        i += 1
    rest = [j + 1 for j in range(i, len(lines)) if lines[j].strip()]
    if rest:
        raise UnmetError(f"{path}:{rest[0]}: text after the table (the table must end the file)")
    return rows


def judge(outcomes, listed, registry):
    """The gate's rows [(name, status, detail)], status PASS, FAIL or MISS.

    outcomes: {id: dict(ok=True/False/None, measured=str, report=str, error=str)}, ok None when the
    check reached no verdict; listed: read()'s rows; registry: {id: (what, target)}."""
    rows = []
    by_id = {r["check"]: r for r in listed}
    for cid, (what, target) in registry.items():
        o = outcomes.get(cid)
        name = f"{cid}: {what} (target {target})"
        if o is None or o.get("ok") is None:
            why = "did not run" if o is None else o.get("error") or "no verdict"
            rows.append((name, "FAIL", f"no verdict: {why}" + (" (a listed miss must be measured)" if cid in by_id else "")))
            continue
        got = f"{o['measured']} ({o['report']})"
        row = by_id.get(cid)
        if row is None:
            rows.append((name, "PASS", got) if o["ok"] else
                        (name, "FAIL", f"not met and not in UNMET.md: {got}"))
            continue
        if o["ok"]:
            rows.append((name, "FAIL", f"met: remove its row from UNMET.md (line {row['line']}): {got}"))
            continue
        now = {"what": what, "measured": o["measured"], "report": o["report"], "target": target}
        stale = [f"{k} says {row[k]!r}, this run {cell_text(v)!r}" for k, v in now.items() if row[k] != cell_text(v)]
        if stale:
            rows.append((name, "FAIL", f"UNMET.md line {row['line']} is stale ({'; '.join(stale)}): "
                                       "run `make unmet-update` after this run"))
        else:
            rows.append((name, "MISS", f"listed in UNMET.md: {got}"))
    for r in listed:
        if r["check"] not in registry:
            rows.append((f"UNMET.md row {r['check']}", "FAIL",
                         f"line {r['line']} names no check of tests/targets.py (known: {', '.join(registry)})"))
    return rows


def update(path=UNMET, last_run=LAST_RUN):
    """Rewrites the what, measured, report and target of every listed row from the last run's
    targets.json. Rows are neither added nor removed. Returns the number of rows rewritten."""
    last_run = Path(last_run)
    if not last_run.is_file():
        raise UnmetError(f"{last_run} missing: run the tests (group targets) first")
    run = json.loads(last_run.read_text())
    rows = read(path)
    lines = Path(path).read_text().splitlines()
    for r in rows:
        o = run.get(r["check"])
        if o is None or o.get("ok") is None:
            raise UnmetError(f"{last_run}: no measured figure for {r['check']} (line {r['line']} of {path})")
        cells = [r["check"], o["what"], o["measured"], o["report"], o["target"]]
        lines[r["line"] - 1] = "| " + " | ".join(cell_text(c) for c in cells) + " |"
    Path(path).write_text("\n".join(lines) + "\n")
    return len(rows)


def main(argv):
    if argv[1:] == ["--update"]:
        try:
            print(f"unmet: {update()} rows of {UNMET} rewritten from {LAST_RUN}")
        except UnmetError as e:
            sys.exit(f"unmet: {e}")
        return 0
    sys.exit(__doc__.strip().splitlines()[-1].strip())


if __name__ == "__main__":
    sys.exit(main(sys.argv))
