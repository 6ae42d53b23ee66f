"""Command line: `python -m iris_entropy.cli <command>`.

Every failure the project expects prints one line naming the thing and exits 2.
"""
from __future__ import annotations

import argparse
import shutil
import subprocess
import sys

from .errors import IrisError

# Tool -> why the project needs it.  Checked by `make` so a fresh machine fails early.
REQUIRED_TOOLS = {
    "klayout": "kit DRC/LVS decks and PCell references",
    "ngspice": "circuit simulation (version 45)",
    "magic": "second-opinion extraction of MOS cells",
    "netgen": "second-opinion LVS of MOS cells",
    "openroad": "placing and routing the row-cell block",
    "sta": "OpenSTA reads our Liberty",
    "iverilog": "Verilog model checks",
    "vvp": "runs the compiled Verilog model checks (Icarus)",
}


def check_tools() -> None:
    import os
    from . import tech

    tech.kit_root()
    missing = [f"{t} ({why})" for t, why in REQUIRED_TOOLS.items() if shutil.which(t) is None]
    if missing:
        raise IrisError("missing system tool(s): " + "; ".join(missing))
    py = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if shutil.which(py) is None:
        raise IrisError(f"PYTHON_EXE {py} not found: the kit's run_drc.py/run_lvs.py need it")
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    if "ngspice-45" not in out:
        raise IrisError(f"ngspice 45 required, found: {out.strip().splitlines()[:1]}")
    print("tools: all present")


def build() -> None:
    from . import build as build_mod

    build_mod.build_all()


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="iris")
    sub = parser.add_subparsers(dest="cmd", required=True)
    sub.add_parser("check-tools", help="fail early if a kit tool is missing")
    sub.add_parser("build", help="build every cell and view into build/")
    sub.add_parser("report-primitives", help="regenerate reports/primitives.md")
    sub.add_parser("delay-model", help="regenerate reports/delay_model.md")
    args = parser.parse_args(argv)
    try:
        if args.cmd == "check-tools":
            check_tools()
        elif args.cmd == "build":
            build()
        elif args.cmd == "report-primitives":
            from .reports import primitives_report

            primitives_report.main([])
        elif args.cmd == "delay-model":
            from .reports import delay_model_report

            delay_model_report.main()
    except IrisError as exc:
        print(f"iris: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
