"""What a check says: a verdict (it ran, and passed or failed), or that it could not reach one.

A check that cannot run (a missing tool, file or report section, an unparsed line, a crash, a hang
guard's expiry, a result it cannot decide) raises NoVerdict (or lets another exception through);
it never returns a pass. The two helpers below turn that into rows:
- `check`: a check's row; no verdict is a FAIL naming why.
- `damage`: a damage's row; it counts as caught only when its check ran to a verdict and that verdict
  is the expected failure. A check that could not run catches nothing.
"""


class NoVerdict(RuntimeError):
    """A check that could not run to a verdict. The message names the check, cell, corner and file."""


def check(fn, *args, **kw):
    """(ok, detail) of fn(*args, **kw) -> (ok, detail); an exception is (False, 'no verdict: ...')."""
    try:
        ok, detail = fn(*args, **kw)
    except Exception as e:  # noqa: BLE001  every way of not reaching a verdict is a FAIL
        return False, f"no verdict: {type(e).__name__}: {e}"
    if ok not in (True, False):
        return False, f"no verdict: the check returned {ok!r} ({detail})"
    return ok, detail


def damage(fn, *args, expect=None, **kw):
    """(caught, detail) of a check run on a damaged copy: fn(*args, **kw) -> (ok, detail) must run to
    a verdict and fail; `expect(detail)`, when given, must also hold (the failure names the damage)."""
    try:
        ok, detail = fn(*args, **kw)
    except Exception as e:  # noqa: BLE001
        return False, f"NOT caught: the check did not run to a verdict ({type(e).__name__}: {e})"
    if ok is True:
        return False, f"NOT caught: the check passed ({detail})"
    if ok is not False:
        return False, f"NOT caught: the check returned {ok!r}, not a verdict ({detail})"
    if expect is not None and not expect(detail):
        return False, f"NOT caught: the check failed, but not on the damage ({detail})"
    return True, f"caught: {detail}"
