"""Bad-input cases in their own process: a check is run by a child Python whose environment (PATH,
PDK_ROOT, ...) is changed for it alone, never the environment of this process, whose other threads
run other checks. Fake tools for those cases (a crash, a truncated report) live in tests/cases/tools/."""
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FAKE_TOOLS = ROOT / "tests" / "cases" / "tools"


def path_without(*tools, path=None):
    """PATH with every folder that holds one of `tools` left out."""
    dirs = (path or os.environ.get("PATH", "")).split(os.pathsep)
    return os.pathsep.join(d for d in dirs if d and not any((Path(d) / t).exists() for t in tools))


def path_with_fake(fake_dir, path=None):
    """PATH with `fake_dir` first, so its tools shadow the real ones."""
    return os.pathsep.join([str(fake_dir), path or os.environ.get("PATH", "")])


def fake_tool(folder, name, script):
    """Writes an executable `name` into `folder` (a shell script) and returns the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    exe = folder / name
    exe.write_text(script if script.startswith("#!") else "#!/bin/sh\n" + script)
    exe.chmod(0o755)
    return folder


def run_py(code, env=None, cwd=ROOT, hang_s=1800):
    """Runs `code` in a child `python -c` with os.environ updated by `env` (for the child only).
    The code prints one JSON value on its last line of stdout; returns (value, stderr). A child that
    prints no JSON returns (None, its output), which the caller must treat as no verdict."""
    e = dict(os.environ, **(env or {}))
    pre = (f"import sys, json; sys.path[:0] = [{str(ROOT)!r}, {str(ROOT / 'tests')!r}, "
           f"{str(ROOT / 'tests' / 'lib')!r}, {str(ROOT / 'flow')!r}]\n")
    try:  # a hang guard only, far above a bad-input case's seconds
        r = subprocess.run([sys.executable, "-c", pre + code], env=e, cwd=cwd, capture_output=True,
                           text=True, timeout=hang_s)
    except subprocess.TimeoutExpired:
        return None, f"child still running after {hang_s} s, stopped (hang guard)"
    last = (r.stdout.strip().splitlines() or [""])[-1]
    try:
        return json.loads(last), r.stderr
    except ValueError:
        return None, (r.stdout + r.stderr)[-1500:]
