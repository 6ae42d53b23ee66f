"""Command line: ``python -m iris_entropy.verify drc|lvs|pex|magic-lvs FILE ...``.

  drc GDS [--top CELL]                 kit DRC (no density); exit 1 on any violation
  lvs GDS CDL [--top CELL]             kit LVS (deep); exit 1 unless every circuit matches
  pex GDS [--top CELL] [--mode RC|CC|R] klayout-pex 2.5D; prints the netlist path
  magic-lvs GDS CDL [--top CELL]       Magic extraction + Netgen (MOS/rppd cells only)

``--top`` defaults to the GDS's only top cell.  Outputs go under build/ unless
``--run-dir`` says otherwise.  Exit 2 with one line on bad input or a tool failure.
"""
from __future__ import annotations

import sys
from pathlib import Path

from ..command import parser as command_parser
from ..errors import IrisError


def _top_of(gds: Path, top: str | None) -> str:
    from .drc import read_layout

    layout = read_layout(gds)   # a missing or unreadable file is one clear line, --top or not
    if top:
        return top
    tops = [c.name for c in layout.top_cells()]
    if len(tops) != 1:
        raise IrisError(f"{gds} has {len(tops)} top cells {tops}: name one with --top")
    return tops[0]


def main(argv: list[str] | None = None) -> int:
    parser = command_parser("iris_entropy.verify", __doc__, "kit DRC / LVS / PEX on one cell")
    sub = parser.add_subparsers(dest="cmd", required=True)
    for cmd, needs_cdl in (("drc", False), ("lvs", True), ("pex", False), ("magic-lvs", True)):
        p = sub.add_parser(cmd)
        p.add_argument("gds", type=Path)
        if needs_cdl:
            p.add_argument("cdl", type=Path)
        p.add_argument("--top", help="top cell (default: the GDS's only top cell)")
        p.add_argument("--run-dir", type=Path, help="output folder (emptied first)")
        if cmd == "pex":
            p.add_argument("--mode", choices=("RC", "CC", "R"),
                           help="default RC, or CC for a cell with an HBT")
    args = parser.parse_args(argv)
    try:
        top = _top_of(args.gds, args.top)
        if args.cmd == "drc":
            from .drc import drc

            result = drc(args.gds, top, run_dir=args.run_dir)
            print(result.summary())
            return 0 if result.passed else 1
        if args.cmd == "lvs":
            from .lvs import lvs

            result = lvs(args.gds, args.cdl, top, run_dir=args.run_dir)
            print(result.summary())
            return 0 if result.matched else 1
        if args.cmd == "pex":
            from .pex import pex_run

            result = pex_run(args.gds, top, run_dir=args.run_dir, mode=args.mode)
            print(result.summary())
            return 0
        from .magic import magic_lvs

        result = magic_lvs(args.gds, args.cdl, top, run_dir=args.run_dir)
        print(result.summary())
        return 0 if result.matched else 1
    except IrisError as exc:
        print(f"iris verify: error: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
