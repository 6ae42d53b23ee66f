"""Second opinion: Magic extraction (kit ``ihp-sg13g2.magicrc``) and Netgen LVS.

Used for MOS and rppd cells only.  The kit's Magic tech mis-extracts npn13G2
(the emitter contact layer is not connected, so the emitter floats; le and we
come out swapped; Nx collapses to one device without Nx) -- see
:func:`npn_extraction_defect` and tests/test_magic_npn_defect.py.  HBT cells
are extracted with klayout-pex (:mod:`iris_entropy.verify.pex`) instead.  No
kit file is patched.

The hand CDL written for the KLayout deck is translated for Netgen by
:func:`netgen_schematic`, because the two tools see the same layout
differently:
  * Magic writes every device as a subcircuit call (``X0 d g s b sg13_lv_nmos``),
    so M/Q/R device lines become X lines (pin order unchanged);
  * the kit's Magic tech does not extract ptap1/ntap1 as devices: the tie is
    part of the substrate/well net, so a tap line merges its two nets.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import tech
from ..errors import IrisError, ToolError
from .canonical import canonicalise_file
from .drc import check_gds_top, fresh_dir, log_tail
from .lvs import _logical_lines, check_cdl

TAP_MODELS = ("ptap1", "ntap1")
MAGIC_SUBSTRATE = "sub"  # the kit Magic tech's substrate node name


def _magicrc() -> Path:
    return tech.kit_file("libs.tech", "magic", "ihp-sg13g2.magicrc")


def _netgen_setup() -> Path:
    return tech.kit_file("libs.tech", "netgen", "ihp-sg13g2_setup.tcl")


def _run(argv: list[str], run_dir: Path, log_name: str, what: str) -> None:
    if shutil.which(argv[0]) is None:
        raise ToolError(f"{argv[0]} not found on PATH (needed for {what})")
    log = run_dir / log_name
    # no wall-clock limit: Magic and Netgen run a script with stdin closed and exit at its end
    # (an error in the script ends the run too)
    with open(log, "w") as fh:
        proc = subprocess.run(argv, cwd=run_dir, stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if proc.returncode != 0:
        raise ToolError(f"{what} failed (rc={proc.returncode}); log tail:\n{log_tail(log)}")


def magic_extract(gds: Path, top: str, run_dir: Path, parasitic_c: bool = True) -> Path:
    """Extract cell ``top`` of ``gds`` with Magic; returns ``run_dir/<top>.spice``.

    ``ext2spice lvs`` always; ``parasitic_c`` adds ``ext2spice cthresh 0`` (every
    coupling capacitance).  Netgen LVS wants devices only, so it passes False.
    Labels become ports (``port makeall``) so the top subcircuit has pins.
    The netlist is rewritten in canonical form (:mod:`.canonical`): Magic's
    capacitor order changes from run to run, the canonical file does not.
    """
    gds = check_gds_top(gds, top)
    run_dir = Path(run_dir).resolve()  # magic runs inside run_dir
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{top}.spice"
    out.unlink(missing_ok=True)
    script = run_dir / "extract.tcl"
    script.write_text("\n".join([
        f"gds read {{{gds}}}",
        f"load {{{top}}}",
        "select top cell",
        "port makeall",
        "extract path .",
        "extract all",
        "ext2spice lvs",
        *(["ext2spice cthresh 0"] if parasitic_c else []),
        f"ext2spice -o {{{out}}}",
        "quit -noprompt",
        "",
    ]))
    _run(["magic", "-dnull", "-noconsole", "-rcfile", str(_magicrc()), str(script)],
         run_dir, "magic.log", f"Magic extraction of {gds}:{top}")
    if not out.is_file():
        raise ToolError(f"Magic wrote no netlist for {gds}:{top}; log tail:\n"
                        f"{log_tail(run_dir / 'magic.log')}")
    return canonicalise_file(out, "Magic ext2spice")


def netgen_schematic(cdl: Path, top: str, out: Path) -> Path:
    """The hand CDL rewritten the way Magic extracts (see module docstring)."""
    cdl = check_cdl(cdl, top)
    lines = _logical_lines(cdl.read_text(errors="replace"))
    blocks: list[list[str]] = []
    current: list[str] | None = None
    for _, line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            current = [line]
        elif word == ".ends":
            if current is not None:
                blocks.append(current + [line])
            current = None
        elif current is not None:
            current.append(line)
    text = ["* for Netgen: translated from " + str(cdl) + " by iris_entropy.verify.magic"]
    for block in blocks:
        header, body, ends = block[0], block[1:-1], block[-1]
        ports = header.split()[2:]
        alias: dict[str, str] = {}

        def find(net: str) -> str:
            while net in alias:
                net = alias[net]
            return net

        devices = []
        for line in body:
            fields = line.split()
            nets = [f for f in fields[1:] if "=" not in f]
            params = [f for f in fields[1:] if "=" in f]
            model = nets[-1] if nets else ""
            if model.lower() in TAP_MODELS:
                a, b = find(nets[0]), find(nets[1])
                if a != b:
                    # keep a port name (or a non-global name) as the merged net's name
                    keep, drop = (a, b) if (a in ports or b.endswith("!")) else (b, a)
                    alias[drop] = keep
                continue
            devices.append((fields[0], nets[:-1], model, params))
        text.append(header)
        for name, nets, model, params in devices:
            prefix = "" if name[0].lower() == "x" else "X"
            text.append(" ".join([prefix + name, *(find(n) for n in nets), model, *params]))
        text.append(ends)
    out = Path(out)
    out.write_text("\n".join(text) + "\n")
    return out


@dataclass
class MagicLvsResult:
    """Netgen's verdict on a Magic extraction vs the hand CDL."""

    top: str
    matched: bool
    final: str
    report: Path
    layout_netlist: Path
    schematic: Path
    seconds: float = 0.0
    notes: list[str] = field(default_factory=list)

    def summary(self) -> str:
        return (f"Magic+Netgen {self.top}: {'match' if self.matched else 'MISMATCH'} "
                f"({self.final}; {self.seconds:.1f} s, {self.report})")


def magic_lvs(gds: Path, cdl: Path, top: str, run_dir: Path | None = None) -> MagicLvsResult:
    """Extract ``top`` with Magic and compare with ``cdl`` in Netgen (kit setup file).

    Matched only if Netgen's final result says the circuits match uniquely
    (port errors and property errors are failures).
    """
    from ..build import build_dir

    gds = check_gds_top(gds, top)
    cdl = check_cdl(cdl, top)
    run_dir = fresh_dir(run_dir or build_dir("magic_lvs") / f"{gds.stem}_{top}", inputs=(gds, cdl))
    t0 = time.monotonic()
    layout = magic_extract(gds, top, run_dir, parasitic_c=False)
    schematic = netgen_schematic(cdl, top, run_dir / f"{top}_schematic.spice")
    report = run_dir / "netgen.out"
    _run(["netgen", "-batch", "lvs", f"{layout} {top}", f"{schematic} {top}",
          str(_netgen_setup()), str(report)], run_dir, "netgen.log", f"Netgen LVS of {top}")
    seconds = time.monotonic() - t0
    if not report.is_file():
        raise ToolError(f"Netgen wrote no report for {top}; log tail:\n{log_tail(run_dir / 'netgen.log')}")
    text = report.read_text(errors="replace")
    finals = re.findall(r"Final result:\s*(.*)", text)
    final = finals[-1].strip() if finals else "(no final result)"
    matched = final.startswith("Circuits match uniquely") and "Property errors" not in text
    return MagicLvsResult(top=top, matched=matched, final=final, report=report,
                          layout_netlist=layout, schematic=schematic, seconds=seconds)


# ---------------------------------------------------------------- npn13G2 defect
@dataclass
class NpnExtraction:
    """What Magic made of one npn13G2: the device line and the facts checked on it."""

    device_line: str
    le: str | None
    we: str | None
    nx: str | None
    n_devices: int
    emitter_node: str
    emitter_floating: bool
    netlist: Path
    e_pin_node: str | None = None  # the node the top cell's E label lands on, in the device's subcircuit
    nonelectrical_types: tuple[str, ...] = ()  # Magic's "not handled by extraction" list for the kit tech


def _subckts(text: str) -> dict[str, tuple[list[str], list[str]]]:
    """name -> (ports, body lines) of every subcircuit in a SPICE text."""
    out = {}
    for m in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
        body = [ln.strip() for ln in m.group(3).splitlines()
                if ln.strip() and not ln.strip().startswith("*")]
        out[m.group(1)] = (m.group(2).split(), body)
    return out


def npn_extraction_defect(gds: Path, top: str, run_dir: Path) -> NpnExtraction:
    """Extract an npn13G2 cell with the kit's Magic setup and report the device as extracted.

    ``emitter_floating``: the emitter terminal (3rd pin) of the npn13G2 device
    reaches no port and no other device in its subcircuit -- capacitors do not
    count as a connection.
    """
    netlist = magic_extract(gds, top, Path(run_dir), parasitic_c=True)
    subs = _subckts(netlist.read_text(errors="replace"))
    found = []
    for name, (ports, body) in subs.items():
        for line in body:
            fields = line.split()
            models = [f for f in fields[1:] if "=" not in f]
            if models and models[-1].lower() == "npn13g2":
                found.append((name, ports, body, line))
    if not found:
        raise IrisError(f"Magic extracted no npn13G2 device from {gds}:{top} ({netlist})")
    name, ports, body, line = found[0]
    fields = line.split()
    emitter = fields[3]
    others = [ln for ln in body if ln != line and not ln.upper().startswith("C")]
    reached = emitter in ports or any(emitter in ln.split() for ln in others)
    e_pin_node = None
    for line_top in subs.get(top, ([], []))[1]:
        call = line_top.split()
        if call and call[-1] == name and call[0].upper().startswith("X"):
            nets = call[1:-1]
            if "E" in nets and len(nets) == len(ports):
                e_pin_node = ports[nets.index("E")]
    # Magic names the layer types its extract section ignores; 'nemitter' there is the cause
    log = (Path(run_dir).resolve() / "magic.log").read_text(errors="replace")
    m = re.search(r"not handled by extraction[^\n]*\n\s*([^\n]*)", log)
    ignored = tuple(m.group(1).split()) if m else ()
    params = dict(f.split("=", 1) for f in fields if "=" in f)
    low = {k.lower(): v for k, v in params.items()}
    return NpnExtraction(device_line=line, le=low.get("le"), we=low.get("we"), nx=low.get("nx"),
                         n_devices=len(found), emitter_node=emitter,
                         emitter_floating=not reached, netlist=netlist, e_pin_node=e_pin_node,
                         nonelectrical_types=ignored)
