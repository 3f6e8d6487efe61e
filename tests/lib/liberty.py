"""A small Liberty reader for the checks: groups as nested dicts, enough to find a cell's arcs and
tables and to compare two files field by field. Independent of char/liberty.py (the writer)."""
import re

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


class Group:
    def __init__(self, kind, args):
        self.kind, self.args, self.attrs, self.groups = kind, args, [], []

    def find(self, kind, arg=None):
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]

    def attr(self, name):
        for k, v in self.attrs:
            if k == name:
                return v
        return None


def parse(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    toks = _TOKEN.findall(text)
    pos = 0

    def unq(t):
        return t[1:-1] if t.startswith('"') else t

    def group_body(g):
        nonlocal pos
        while toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                val = toks[pos + 1]
                pos += 2
                if toks[pos] == ";":
                    pos += 1
                g.attrs.append((name, unq(val)))
            elif toks[pos] == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(unq(toks[pos]))
                    pos += 1
                pos += 1
                if toks[pos] == "{":
                    pos += 1
                    sub = Group(name, args)
                    group_body(sub)
                    g.groups.append(sub)
                else:
                    if toks[pos] == ";":
                        pos += 1
                    g.attrs.append((name, args))
            else:
                raise ValueError(f"Liberty: unexpected token {toks[pos]!r} after {name!r}")
        pos += 1

    assert toks[0] == "library" and toks[1] == "("
    lib = Group("library", [unq(toks[2])])
    pos = 5
    group_body(lib)
    return lib


def numbers(args):
    """A table's values (list of quoted rows) or an index as a list of float lists."""
    return [[float(x) for x in a.split(",")] for a in args]


def fields(g, path=""):
    """Every attribute as (path, value) in file order, for a field-by-field comparison."""
    here = f"{path}/{g.kind}({','.join(g.args)})"
    for k, v in g.attrs:
        yield f"{here}/{k}", v
    for s in g.groups:
        yield from fields(s, here)


def _segment(index, x):
    """Bracketing index positions for x (the end segments extend the table linearly)."""
    i = 0
    while i < len(index) - 2 and x > index[i + 1]:
        i += 1
    return i, (x - index[i]) / (index[i + 1] - index[i])


def lookup(table, x1, x2):
    """An NLDM table group (index_1 input slew, index_2 load, values) at (x1, x2): bilinear
    interpolation between the grid points, linear extrapolation beyond the first and last."""
    i1 = numbers(table.attr("index_1"))[0]
    i2 = numbers(table.attr("index_2"))[0]
    v = numbers(table.attr("values"))
    a, u = _segment(i1, x1)
    b, w = _segment(i2, x2)
    return ((1 - u) * (1 - w) * v[a][b] + u * (1 - w) * v[a + 1][b] +
            (1 - u) * w * v[a][b + 1] + u * w * v[a + 1][b + 1])
