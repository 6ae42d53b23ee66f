"""The single-device bench (spice/delay/ft_bench.spice): fill it, run it, parse it.

One ngspice run sweeps a list of emitter currents (``foreach``/``alter`` in the
control block); at each it prints the operating point (``OP`` line, VBIC
operating-point quantities) and an AC sweep of h21 = i_c/i_b with the
collector AC-shorted at fixed VCE (``FR``/``HR``/``HI`` lines).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

import numpy as np

from .. import sim
from ..build import REPO
from ..errors import IrisError

SPICE_DIR = REPO / "spice" / "delay"
NPN_INSTANCE = "q.xq1.qnpn13g2"  # the VBIC element inside the kit's npn13G2 subcircuit
# VBIC operating-point quantities ngspice reports (SI units: S, F)
NPN_OP_KEYS = ("gm", "gpi", "gmu", "go", "gx", "cbe", "cbc", "cbcx", "cbep", "cbcp")
# model values (after corner multipliers and Nx scaling) read with showmod
NPN_MODEL_KEYS = ("tnom", "re", "rbx", "rbi", "rcx", "rci", "rs", "rbp", "xre", "xrbx", "xrbi",
                  "xrcx", "xrci", "xrs", "xrbp", "cbeo", "cbco", "rth", "tf", "vce_max",
                  "pe", "me", "pc", "mc", "ps", "ms", "fc")
FT_PROBE_HZ = 20e9  # well above f_beta, well below fT over the swept range


class BenchError(IrisError):
    """A bench deck printed something the parser did not expect."""


def fill(template: str, **subs) -> str:
    """Replace @KEY@ placeholders in spice/delay/<template>; every one must be given."""
    text = (SPICE_DIR / template).read_text()
    for key, value in subs.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template}: placeholders not filled: {sorted(set(left))}")
    return text


def npn_device(nx: int) -> str:
    if not (1 <= int(nx) <= 10) or int(nx) != nx:
        raise IrisError(f"npn13G2 Nx={nx!r}: the kit allows integers 1..10")
    return f"XQ1 c b e 0 npn13G2 Nx={int(nx)}"


@dataclass
class BiasPoint:
    """One bias point of the bench: currents in A, voltages in V, h21 complex."""

    ie_a: float
    ic_a: float
    ib_a: float
    vbe_v: float
    vce_v: float
    temp_c: float
    op: dict = field(default_factory=dict)  # VBIC op quantities (S, F) + 'dtemp_k'
    f_hz: np.ndarray = None
    h21: np.ndarray = None

    @property
    def ft_hz(self) -> float:
        """fT = f * |h21| at the (single) probe frequency nearest FT_PROBE_HZ."""
        i = int(np.argmin(abs(self.f_hz - FT_PROBE_HZ)))
        return ft_from_h21(self.f_hz[i], self.h21[i])


def ft_from_h21(f_hz: float, h21: complex) -> float:
    """Single-pole extrapolation fT = f * |h21| (valid for f_beta << f < fT-ish)."""
    return float(f_hz * abs(h21))


def sweep_deck(device: str, ie_a, vce_v: float, ac_spec: str = f"lin 1 {FT_PROBE_HZ:g} {FT_PROBE_HZ:g}",
               npn: bool = True) -> str:
    op_echo = " ".join(f"$&@{NPN_INSTANCE}[{k}]" for k in NPN_OP_KEYS) + " $&v(xq1.t)" if npn else ""
    pre = f"op\nshowmod {NPN_INSTANCE}\ndestroy all" if npn else ""
    return fill("ft_bench.spice", VCE_V=f"{vce_v:g}", DEVICE=device,
                IE_LIST_A=" ".join(f"{i:.6g}" for i in ie_a), OP_ECHO=op_echo,
                AC_SPEC=ac_spec, PRE_CONTROL=pre)


_SHOWMOD_RE = re.compile(r"^\s+([a-z_0-9]+)\s+([-+0-9.eE]+)\s*$")


def parse(result: sim.Result, vce_v: float, npn: bool = True) -> tuple[list[BiasPoint], dict]:
    """(bias points, model values) from a bench run's stdout."""
    points: list[BiasPoint] = []
    model: dict[str, float] = {}
    cur = None
    for line in result.stdout.splitlines():
        tok = line.strip().strip('"').split()  # long echo lines come quoted
        if not tok:
            continue
        if tok[0] == "OP":
            vals = [float(x) for x in tok[1:]]
            op = {}
            if npn:
                op = dict(zip(NPN_OP_KEYS, vals[4:4 + len(NPN_OP_KEYS)]))
                op["dtemp_k"] = vals[4 + len(NPN_OP_KEYS)]
            cur = BiasPoint(ie_a=vals[0], ic_a=vals[1], ib_a=vals[2], vbe_v=vals[3], vce_v=vce_v,
                            temp_c=result.temp_c, op=op)
            points.append(cur)
        elif tok[0] in ("FR", "HR", "HI"):
            if cur is None:
                raise BenchError(f"deck {result.deck}: {tok[0]} line before any OP line")
            arr = np.array([float(x) for x in tok[1:]])
            if tok[0] == "FR":
                cur.f_hz = arr
            elif tok[0] == "HR":
                cur.h21 = arr.astype(complex)
            else:
                cur.h21 = cur.h21 + 1j * arr
        elif npn and not points:
            m = _SHOWMOD_RE.match(line)
            if m and m.group(1) in NPN_MODEL_KEYS:
                model[m.group(1)] = float(m.group(2))
    for p in points:
        if p.h21 is None or p.f_hz is None or len(p.h21) != len(p.f_hz):
            raise BenchError(f"deck {result.deck}: incomplete AC data at ie={p.ie_a:g} A")
        if not np.all(np.isfinite(p.h21)) or not all(np.isfinite(v) for v in p.op.values()):
            raise BenchError(f"deck {result.deck}: non-finite result at ie={p.ie_a:g} A")
    if npn and set(NPN_MODEL_KEYS) - set(model):
        raise BenchError(f"deck {result.deck}: showmod lacks {sorted(set(NPN_MODEL_KEYS) - set(model))}")
    return points, model


def run_sweep(nx: int, ie_a, vce_v: float, temp_c: float, corner, name: str,
              ac_spec: str = f"lin 1 {FT_PROBE_HZ:g} {FT_PROBE_HZ:g}") -> tuple[list[BiasPoint], dict]:
    """Run the bench on npn13G2(Nx) and parse it; SOA warnings are errors."""
    deck = sweep_deck(npn_device(nx), ie_a, vce_v, ac_spec)
    res = sim.run(deck, corner=corner, temp_c=temp_c, name=name, soa_is_error=True)
    points, model = parse(res, vce_v)
    if len(points) != len(ie_a):
        raise BenchError(f"deck {res.deck}: {len(points)} bias points printed, {len(ie_a)} asked")
    return points, model


def sweep_job(nx, ie_a, vce_v, temp_c, corner, name, ac_spec=f"lin 1 {FT_PROBE_HZ:g} {FT_PROBE_HZ:g}") -> sim.Job:
    return sim.Job(sweep_deck(npn_device(nx), ie_a, vce_v, ac_spec), corner=corner, temp_c=temp_c,
                   name=name, soa_is_error=True)
