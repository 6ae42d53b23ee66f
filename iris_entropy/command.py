"""The argument parser every ``python -m iris_entropy.<module>`` command starts with, so
``--help`` prints the command's purpose and exits before anything runs or is written."""
from __future__ import annotations

import argparse
import sys


class _OneLineParser(argparse.ArgumentParser):
    """Bad arguments end in one line naming the argument (exit 2), not usage plus error."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message} (see --help)\n")


def _bounded(convert, kind: str, lo, what: str, strict: bool):
    """An argparse type: ``convert(text)`` at or above ``lo`` (above it when ``strict``), finite;
    anything else one error naming ``what``."""
    def check(text: str):
        try:
            v = convert(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{what} {text!r} is not {kind}") from None
        if not (v > lo if strict else v >= lo) or v in (float("inf"), float("-inf")):
            raise argparse.ArgumentTypeError(f"{what} {v:g} must be {'above' if strict else 'at least'} {lo:g}")
        return v
    return check


def int_at_least(lo: int, what: str):
    """An argparse type: a whole number >= lo."""
    return _bounded(int, "a whole number", lo, what, strict=False)


def float_above(lo: float, what: str):
    """An argparse type: a finite number > lo."""
    return _bounded(float, "a number", lo, what, strict=True)


def parser(module: str, doc: str | None, description: str | None = None) -> argparse.ArgumentParser:
    """An ArgumentParser named ``python -m <module>``, described by the module docstring's
    first paragraph."""
    if module == "__main__":   # run as ``python -m``: the module's own dotted name
        spec = getattr(sys.modules["__main__"], "__spec__", None)
        module = spec.name if spec else module
    first = description or (doc or "").strip().split("\n\n")[0]
    return _OneLineParser(prog=f"python -m {module}", description=first,
                          formatter_class=argparse.RawDescriptionHelpFormatter)


def report_command(module: str, doc: str | None, description: str, argv, measure, csv_path, csv_text,
                   report_path, render) -> int:
    """The whole of a report command: ``measure()`` (an IrisError is one line, exit 2), then
    ``csv_path`` <- ``csv_text(data)`` and ``report_path`` <- ``render(data, seconds)``."""
    import time

    from .errors import IrisError

    parser(module, doc, description).parse_args(argv)
    t0 = time.time()
    try:
        data = measure()
    except IrisError as exc:
        print(f"{module.rpartition('.')[2]}: {exc}", file=sys.stderr)
        return 2
    csv_path.parent.mkdir(parents=True, exist_ok=True)
    csv_path.write_text(csv_text(data))
    report_path.write_text(render(data, time.time() - t0))
    print(f"wrote {report_path} and {csv_path}")
    return 0
