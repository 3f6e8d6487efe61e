"""The house rules that a file of the tree can break, each as a check over the project's files (git's
tracked and untracked-but-not-ignored files), with a case planted in a scratch tree that it must catch:

- a paper cited by its reference file name (numbered or readable), never by title and section;
- a wrong kit name other than the project's made-up `nokit`;
- words saying that a person did what was done here;
- a test-only switch in the product: an identifier or a command-line option of the code under src/,
  char/ or flow/ that names a damage, a fault, a bad input or an even ring (damaged designs and planted
  bugs are the tests' own, made from copies). Comments may say what a check catches; the Makefiles'
  recipes, which run the flows and then the tests, are not product code;
- a patch file under tests/ whose first lines do not say it is a deliberate test bug;
- a file under tests/cases/ or tests/fixtures/ that a test names but the tree does not hold;
- a README that does not open with the two commands (`make`, `make test`) in its first 15 lines.
"""
import io
import re
import subprocess
import tokenize
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REFERENCES = ROOT.parent / "shared" / "references"

# Built from pieces so that this file does not match itself.
NUMBERED_REF = re.compile(r"\b\d{3}_[0-9a-f]{16}(?:\.txt)?\b")
OLD_KIT_NAME = "no" + "_pdk"
PERSON_WORDS = re.compile(r"\b(?:hand[- ]?" + r"written|by " + r"hand|written by " + r"hand|labell?ed by " + r"reading)\b", re.I)
SWITCH_WORDS = re.compile(r"damag|bad[-_]?input|allow[-_]?even|even[-_]?stages|(?<!de)fault|planted|inject", re.I)
PRODUCT = ("src", "char", "flow")
CODE = {".py", ".cpp", ".h", ".hpp", ".tcl", ".rb", ".sh"}
BUG_HEADER = re.compile(r"deliberate test bug", re.I)
TEXT_LIMIT = 2_000_000     # a file larger than this is data (none is tracked today), not prose or code


def tree_files(root=ROOT):
    """The project's files: tracked and untracked-but-not-ignored (so a new file is judged before its
    commit). A git that fails is no verdict."""
    r = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=root, capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"git ls-files in {root} failed: {r.stderr.strip()}")
    return [root / f for f in r.stdout.split("\0") if f and (root / f).is_file()]


def _text(path):
    if path.stat().st_size > TEXT_LIMIT:
        return None
    data = path.read_bytes()
    if b"\0" in data[:8192]:
        return None          # binary
    return data.decode("utf-8", errors="replace")


def reference_names(refs=REFERENCES):
    """The readable file names of the papers (../shared/references/*.txt); a missing folder is no verdict."""
    refs = Path(refs)
    names = sorted(p.name for p in refs.glob("*.txt"))
    if not names:
        raise RuntimeError(f"no reference papers in {refs}: the check of citations cannot run")
    return names


def _hits(files, root, find):
    out = []
    for f in files:
        text = _text(f)
        if text is None:
            continue
        for n, line in enumerate(text.splitlines(), 1):
            for m in find(line):
                out.append(f"{f.relative_to(root)}:{n}: {m}")
    return out


def cited_by_file_name(files, root, names):
    return _hits(files, root, lambda l: [m.group(0) for m in NUMBERED_REF.finditer(l)] +
                 [n for n in names if n in l])


def old_kit_name(files, root):
    return _hits(files, root, lambda l: [OLD_KIT_NAME] if OLD_KIT_NAME in l else [])


def person_words(files, root):
    return _hits(files, root, lambda l: [m.group(0) for m in PERSON_WORDS.finditer(l)])


def _python_names(text):
    """Identifiers and option strings ('--x') of Python source, comments and other strings left out."""
    out = []
    for tok in tokenize.generate_tokens(io.StringIO(text).readline):
        if tok.type == tokenize.NAME:
            out.append((tok.start[0], tok.string))
        elif tok.type == tokenize.STRING and re.match(r"^[rbuf]*['\"]--?[\w-]+['\"]$", tok.string, re.I):
            out.append((tok.start[0], tok.string))
    return out


def _other_names(text, suffix):
    """Identifiers and options of C++, Tcl, Ruby and shell, comments left out."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        code = line.split("//")[0] if suffix in (".cpp", ".h", ".hpp") else re.sub(r"(^|\s)#.*", "", line)
        code = re.sub(r'"(?:[^"\\]|\\.)*"', lambda m: m.group(0) if re.match(r'^"--?[\w-]+"$', m.group(0)) else '""', code)
        out += [(n, w) for w in re.findall(r"--?[A-Za-z][\w-]*|[A-Za-z_]\w*", code)]
    return out


def product_switches(files, root):
    """Identifiers and options of product code that name a damage (see the module's docstring)."""
    out = []
    for f in files:
        rel = f.relative_to(root)
        if rel.parts[0] not in PRODUCT or f.suffix not in CODE:
            continue
        text = _text(f)
        if text is None:
            continue
        try:
            names = _python_names(text) if f.suffix == ".py" else _other_names(text, f.suffix)
        except (tokenize.TokenError, SyntaxError) as e:
            out.append(f"{rel}: not read ({type(e).__name__}: {e})")
            continue
        out += [f"{rel}:{n}: {w}" for n, w in names if SWITCH_WORDS.search(w)]
    return out


def patch_headers(files, root):
    """Patch files under tests/ whose first three lines do not call them a deliberate test bug."""
    out = []
    for f in files:
        rel = f.relative_to(root)
        if rel.parts[0] == "tests" and f.suffix in (".patch", ".diff"):
            head = "\n".join((_text(f) or "").splitlines()[:3])
            if not BUG_HEADER.search(head):
                out.append(f"{rel}: its first lines do not say it is a deliberate test bug")
    return out


def missing_fixtures(files, root):
    """tests/cases/... and tests/fixtures/... paths named in the tests' code that the tree lacks."""
    have = {str(f.relative_to(root)) for f in files}
    dirs = {str(p) for f in have for p in Path(f).parents}
    out = []
    for f in files:
        rel = f.relative_to(root)
        if rel.parts[0] != "tests" or f.suffix != ".py":
            continue
        for n, line in enumerate((_text(f) or "").splitlines(), 1):
            for m in re.finditer(r"tests/(?:cases|fixtures)/[\w./-]*[\w]", line):
                p = m.group(0)
                if p not in have and p not in dirs:
                    out.append(f"{rel}:{n}: {p} not in the tree")
    return out


def readme_opening(root):
    """The README's first 15 lines must hold the two commands, each alone on a line (code or list)."""
    readme = Path(root) / "README.md"
    if not readme.is_file():
        return [f"{readme.name} missing"]
    head = readme.read_text().splitlines()[:15]
    cmds = [re.sub(r"\s+#.*$", "", l).strip().strip("`$ ").strip() for l in head]
    return [f"README.md: `{c}` not among its first 15 lines" for c in ("make", "make test") if c not in cmds]


def checks(root=ROOT, refs=REFERENCES):
    """[(name, offenders)] for the tree at `root`; an empty list of offenders passes."""
    files = tree_files(root)
    return [("no paper cited by its reference file name", cited_by_file_name(files, root, reference_names(refs))),
            ("no wrong-kit name but nokit", old_kit_name(files, root)),
            ("no file says a person did what was done here", person_words(files, root)),
            ("no test-only switch in src/, char/ or flow/", product_switches(files, root)),
            ("every patch under tests/ opens as a deliberate test bug", patch_headers(files, root)),
            ("every file a test names under tests/cases or tests/fixtures is in the tree", missing_fixtures(files, root)),
            ("README.md opens with `make` and `make test`", readme_opening(root))]


def run(res):
    try:
        found = checks()
    except Exception as e:  # noqa: BLE001  no verdict: a FAIL
        res.add("bad", "house rules of every file", False, f"no verdict: {type(e).__name__}: {e}")
        return
    for name, bad in found:
        res.add("bad", name, not bad, "; ".join(bad[:8]) + (f"; ... {len(bad)} in all" if len(bad) > 8 else "")
                if bad else "none found")
