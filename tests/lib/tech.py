"""Reads tech/sg13g2.tech, the one file holding layer numbers, rule values and template params."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TECH_FILE = ROOT / "tech" / "sg13g2.tech"


class Tech:
    def __init__(self, path=TECH_FILE):
        self.path = Path(path)
        self.layers, self.rules, self.params, self.corners = {}, {}, {}, {}
        if not self.path.is_file():
            raise SystemExit(f"technology file not found: {self.path}")
        for n, line in enumerate(self.path.read_text().splitlines(), 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            kind = words[0]
            if kind == "layer":
                self.layers[words[1]] = (int(words[2]), int(words[3]))
            elif kind == "rule":
                self.rules[words[1]] = float(words[2])
            elif kind == "param":
                self.params[words[1]] = float(words[2])
            elif kind == "corner":
                self.corners[words[1]] = {"lib": words[2], "vdd": float(words[3]), "temp": float(words[4])}

    def rule(self, name):
        if name not in self.rules:
            raise SystemExit(f"rule '{name}' missing from {self.path}")
        return self.rules[name]

    def layer(self, name):
        if name not in self.layers:
            raise SystemExit(f"layer '{name}' missing from {self.path}")
        return self.layers[name]
