"""HBT blocks extracted with wire R and C against C-only: ``python -m iris_entropy.blocks.extracted_rc``
writes reports/hbt_extracted_rc.md (and its CSV in reports/hbt_extracted_rc/).

Both netlists come from the same labelled block GDS and kpex 2.5D:
C-only is kpex CC mode (the library default, iris_entropy.blocks.extracted), R+C is
kpex RC mode with EmWind as a device-recognition layer (iris_entropy.verify.kpex_emwind).
Each extracted standard bench (swing, delay, latch follows D, div2 divides, ro5 oscillates,
cml2cmos rails, arbiter both orders at the smallest stated skew) runs on both, with the
extracted irb_bias of the same kind.
"""
from __future__ import annotations

import time
from pathlib import Path

import numpy as np

from ..command import parser
from .. import tech
from ..cml import benches as B
from ..cml import design
from . import extracted as E

REPORT_MD = Path(__file__).resolve().parents[2] / "reports" / "hbt_extracted_rc.md"
REPORT_DIR = REPORT_MD.with_suffix("")
COMMAND = "python -m iris_entropy.blocks.extracted_rc"
CORNER_TEMPS = tuple((c, t) for c in design.CORNERS for t in design.TEMPS_C)   # every corner x temperature


def split_caps(x: E.Extracted) -> tuple[float, float, int]:
    """(C between different nets fF, C between nodes of one net fF, resistors) of ``x``'s netlist."""
    inter = intra = 0.0
    n_r = 0
    for ln in x.path.read_text().splitlines():
        w = ln.split()
        if len(w) != 4:
            continue
        if w[0][0] == "R":
            n_r += 1
        elif w[0][0] == "C":
            v = tech.parse_si(w[3]) * 1e15
            if x.net(w[1]) == x.net(w[2]):
                intra += v
            else:
                inter += v
    return round(inter, 4), round(intra, 4), n_r


def resistances(x: E.Extracted) -> tuple[float, float]:
    """(sum of all resistors, largest resistor) in ohm."""
    vals = [tech.parse_si(w[3]) for w in (ln.split() for ln in x.path.read_text().splitlines())
            if len(w) == 4 and w[0][0] == "R"]
    return (float(sum(vals)), float(max(vals))) if vals else (0.0, 0.0)


def terminal_resistances(x: E.Extracted) -> list[tuple[float, str, str, str]]:
    """(effective resistance ohm, device, terminal node, net) from every device terminal on a
    resistor-network node to its net's port node (the net's label), through the net's resistors."""
    res: dict[str, list[tuple[str, str, float]]] = {}
    for w in (ln.split() for ln in x.path.read_text().splitlines()):
        if len(w) == 4 and w[0][0] == "R":
            res.setdefault(x.net(w[1]), []).append((w[1], w[2], tech.parse_si(w[3])))
    out = []
    for net, elems in res.items():
        if net not in x.ports:
            continue
        nodes = sorted({n for a, b, _ in elems for n in (a, b)} | {net})
        idx = {n: i for i, n in enumerate(nodes)}
        g = np.zeros((len(nodes), len(nodes)))
        for a, b, r in elems:
            i, j = idx[a], idx[b]
            g[i, i] += 1 / r
            g[j, j] += 1 / r
            g[i, j] -= 1 / r
            g[j, i] -= 1 / r
        keep = [i for i in range(len(nodes)) if i != idx[net]]
        z = np.linalg.inv(g[np.ix_(keep, keep)])
        for inst, nets, _ in x.devices:
            for n in nets:
                if n != net and x.net(n) == net and n in idx:
                    k = keep.index(idx[n])
                    out.append((float(z[k, k]), inst, n, net))
    return sorted(out, reverse=True)


def device_nets(x: E.Extracted) -> list[tuple[str, tuple[str, ...]]]:
    """Every device as (model, its nets) with each resistor-network node replaced by its net,
    sorted: equal for the C-only and R+C netlists of one layout iff the devices are the same."""
    return sorted((m, tuple(x.net(n) for n in nets)) for _, nets, m in x.devices)


def measures(run: B.Run) -> dict:
    """The figures of one standard bench run (arbiter: Q at -/+ the smallest skew)."""
    if isinstance(run.result, Exception):
        return {"error": str(run.result)[-120:]}
    b = run.spec.bench
    if b == "arb":
        q = B.measure_arb(run, E.ARB_SKEWS_S)["q_v"]
        ok = all(B.arb_resolved(v, s) for v, s in zip(q, E.ARB_SKEWS_S))
        return {"q_afirst_v": min(v for v, s in zip(q, E.ARB_SKEWS_S) if s > 0),
                "q_bfirst_v": max(v for v, s in zip(q, E.ARB_SKEWS_S) if s < 0), "fails": [] if ok else ["arb"]}
    m = B.MEASURES[b](run)
    out = {k: m[k] for k in ("swing_v", "delay_ps", "clk_q_ps", "f_ghz", "out_max_v", "out_min_v", "duty")
           if k in m}
    it = m.get("i_tail_ma")
    if it:
        out["i_tail_ma"] = float(np.mean(it))
    out["fails"] = B.failures(run, m)
    return out


def _f(v, nd=3) -> str:
    return "-" if v is None or not np.isfinite(v) else f"{v:.{nd}f}"


FIGS = (("swing_v", "swing V", 3), ("i_tail_ma", "I tail mA", 3), ("delay_ps", "delay ps", 2),
        ("clk_q_ps", "CLK-Q ps", 2), ("f_ghz", "f GHz", 2), ("out_min_v", "OUT min V", 3),
        ("out_max_v", "OUT max V", 3), ("duty", "duty", 3), ("q_bfirst_v", "Q B first V", 3),
        ("q_afirst_v", "Q A first V", 3))


def main(argv=None) -> int:
    ap = parser(__name__, __doc__, "write reports/hbt_extracted_rc.md (R+C vs C-only)")
    ap.parse_args(argv)
    t0 = time.time()
    REPORT_DIR.mkdir(parents=True, exist_ok=True)

    ext_rows, top_paths = [], []
    for n in E.EXT_CELLS:
        c, r = E.extracted(n), E.extracted(n, rc=True)
        if device_nets(c) != device_nets(r):
            raise design.IrisError(f"{n}: the R+C netlist's devices differ from the C-only netlist's")
        inter, intra, n_r = split_caps(r)
        rsum, rmax = resistances(r)
        tr = terminal_resistances(r)
        top_paths += [(v, n, inst, node) for v, inst, node, _ in tr[:3]]
        ext_rows.append((n, len(r.devices), n_r, rsum, rmax, tr[0][0] if tr else 0.0, c.c_total_fF, inter, intra))
    print(f"[extracted_rc] extracted all blocks ({time.time() - t0:.0f} s)", flush=True)

    cts = CORNER_TEMPS
    res = {}
    for rc in (False, True):
        for corner, temp in cts:
            runs = E.std_batch(corners=(corner,), temps=(temp,), label="xrc_rc" if rc else "xrc_conly", rc=rc)
            for (cell, co, te), (run, _) in runs.items():
                res[(cell, co, te, rc)] = measures(run)
        print(f"[extracted_rc] benches {'R+C' if rc else 'C-only'} done ({time.time() - t0:.0f} s)", flush=True)

    rows, csv_rows = [], []
    for cell in E.CHECK_CELLS:
        for co, te in cts:
            a, b = res[(cell, co, te, False)], res[(cell, co, te, True)]
            for key, label, nd in FIGS:
                if key not in a and key not in b:
                    continue
                va, vb = a.get(key, float("nan")), b.get(key, float("nan"))
                d = (vb - va) / abs(va) * 100 if np.isfinite(va) and np.isfinite(vb) and va else float("nan")
                rows.append((cell, co, f"{te:g}", label, _f(va, nd), _f(vb, nd), _f(d, 2)))
                csv_rows.append((cell, co, te, key, va, vb))
            fa = a.get("fails", [a.get("error")])
            fb = b.get("fails", [b.get("error")])
            rows.append((cell, co, f"{te:g}", "checks", "pass" if not fa else f"FAIL ({len(fa)})",
                         "pass" if not fb else f"FAIL ({len(fb)})", ""))
    import csv
    with open(REPORT_DIR / "rc_vs_conly.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["cell", "corner", "temp_c", "figure", "c_only", "r_plus_c"])
        w.writerows(csv_rows)
    fails_rc = sorted({f for k, v in res.items() if k[3] for f in v.get("fails", [v.get("error")])})

    def table(header, body):
        return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + \
               ["| " + " | ".join(str(c) for c in r) + " |" for r in body]

    L = ["# HBT blocks: R+C extraction against C-only", "",
         f"Regenerated by `{COMMAND}` ({(time.time() - t0) / 60:.1f} min; tables also in "
         f"`reports/hbt_extracted_rc/rc_vs_conly.csv`).", "",
         "Both netlists come from the same labelled block GDS (our router, LVS-matched to the hand CDL) "
         "through kpex 0.6.12 2.5D. **C-only**: kpex CC mode (reports/hbt_extracted.md; the basis of the "
         "stated keep-alive speed-up after extraction). **R+C**: the library's sign-off extraction (the "
         "checks of tests/test_hbt_extracted_rc.py and the unmet rows read from this report; lib/hbt/ and the "
         "datasheets are C-only, and their arcs are slower on R+C by what reports/hbt_liberty_rc.md states), "
         "kpex RC mode run with kpex's own IHP tech info "
         "plus the emitter window EmWind as a device-recognition layer (`iris_entropy.verify.kpex_emwind`, "
         "derived at run time from kpex's shipped tech file and the kit's EmWind layer): wire resistance "
         "of GatPoly, Metal1-3, Cont, Via1-2 from kpex's models; the emitter, base and collector resistances "
         "stay in the npn13G2 model. A device terminal joins its net's resistor network where its shapes "
         "overlap a conductor of that net (kpex `terminal_region_on_net`, e.g. the emitter on the Metal1 over "
         "its window, a substrate terminal on the biggest overlapping VSS conductor).", "",
         "## Extraction", "",
         "Devices: for every block the R+C netlist has exactly the C-only netlist's devices (model, "
         "parameters and nets, once each resistor-network node is replaced by its net) -- checked by this "
         "command and by tests/test_hbt_extracted_rc.py. C between nets: the R+C netlist's capacitors "
         "between different nets; C within a net: between nodes of one net's resistor network (not in the "
         "C-only netlist).", ""]
    L += table(["block", "devices", "R", "sum R ohm", "max R ohm", "max terminal-to-label ohm", "C-only fF",
                "R+C C between nets fF", "R+C C within a net fF"],
               [(n, d, nr, f"{rs:.1f}", f"{rm:.2f}", f"{tm:.1f}", f"{c:.2f}", f"{i:.2f}", f"{w:.2f}")
                for n, d, nr, rs, rm, tm, c, i, w in ext_rows])
    L += ["", "Terminal-to-label: the effective resistance through its net's resistors from a device terminal "
          "to the node of the net's label (a pin, or the Metal2 label the extraction copy puts on an internal "
          "net). The largest (three per block, the ten largest shown): kpex's Via1/Via2 are 9 ohm per cut "
          "(kpex tech; the kit's Magic extraction tech also has 9000 mohm for via1). The router lines up two "
          "Via1/Via2 cuts at Metal1 pins of npn, rppd and ties, four Via2 on an HBT emitter, two Via2 per column "
          "on the trunks of nets carrying an emitter's current and at both ends of a Metal2 bridge under a strap "
          "(`iris_entropy.router.stack`, `.block`); single cuts remain at MOS pins and on the other signal trunks. "
          "irb_cml_div2_ka and irb_cml_arb draw short tail paths (`iris_entropy.router.plan.short_tail_path`): "
          "the degeneration rppd beside its tail in row 0 and eight cuts per via on the emitter net and the "
          "rppd's pins; in every block the ground strap lies next to row 0, above the bias strap. "
          "The same report on the single-cut router: `git show d13068f:reports/hbt_extracted_rc.md`; before "
          "the short tail paths: `git show 729b418:reports/hbt_extracted_rc.md`.", ""]
    L += table(["block", "device", "terminal node", "ohm"],
               [(n, inst, node, f"{v:.1f}") for v, n, inst, node in sorted(top_paths, reverse=True)[:10]])
    L += ["", "## Standard benches, C-only vs R+C", "",
          "Same benches as tests/test_hbt_extracted.py (`iris_entropy.blocks.extracted.std_batch`), nominal VCC; "
          "arbiter: four races at +-" f"{design.ARB_SKEW_MIN_PS:g} ps, Q_P-Q_N (worst of each order). "
          "'checks' = the bench's own pass/fail (B.failures / arb_resolved). d % = (R+C - C-only) / |C-only|.", ""]
    L += table(["block", "corner", "T C", "figure", "C-only", "R+C", "d %"], rows)
    def span(key):
        d = [(b[key] - a[key]) / abs(a[key]) * 100 for k, a in res.items() if not k[3]
             for b in [res[k[:3] + (True,)]] if key in a and key in b and np.isfinite(a[key]) and np.isfinite(b[key])]
        return f"{min(d):+.1f} to {max(d):+.1f} %" if d else "-"

    L += ["", "## Result", "",
          f"R+C against C-only over these runs: tail current {span('i_tail_ma')}, swing {span('swing_v')}, "
          f"delay (buffer, cml2cmos) {span('delay_ps')}, latch CLK-Q {span('clk_q_ps')}, ring frequency {span('f_ghz')}.",
          "",
          ("Every bench check passes on the R+C netlists at these corners." if not fails_rc else
           "Checks failing on R+C: " + "; ".join(str(f) for f in fails_rc)), ""]
    REPORT_MD.write_text("\n".join(L))
    print(f"[extracted_rc] wrote {REPORT_MD} ({time.time() - t0:.0f} s)", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
