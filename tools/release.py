#!/usr/bin/env python3
"""Tags a release: `make release VERSION=v1.0.0`. Refuses while UNMET.md holds a row (the mission is
not met), when UNMET.md cannot be read, when the work tree has uncommitted changes, or when the tag
exists. Nothing is tagged on a refusal.

    python3 tools/release.py VERSION
"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "lib"))
import unmet  # noqa: E402


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)


def main(argv):
    if len(argv) != 2 or not argv[1].strip():
        sys.exit("release refused: no version (make release VERSION=v1.0.0)")
    version = argv[1].strip()
    try:
        rows = unmet.read()
    except unmet.UnmetError as e:
        sys.exit(f"release refused: {e}")
    if rows:
        sys.exit(f"release refused: {unmet.UNMET.name} holds {len(rows)} rows not met: "
                 + ", ".join(r["check"] for r in rows))
    status = git("status", "--porcelain")
    if status.returncode or status.stdout.strip():
        sys.exit("release refused: the work tree has uncommitted changes" if not status.returncode
                 else f"release refused: git status failed: {status.stderr.strip()}")
    if git("rev-parse", "-q", "--verify", f"refs/tags/{version}").returncode == 0:
        sys.exit(f"release refused: tag {version} exists")
    r = git("tag", "-a", version, "-m", f"cinder-carry {version}")
    if r.returncode:
        sys.exit(f"release refused: git tag failed: {r.stderr.strip()}")
    print(f"release: tagged {version}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
