"""How the router reaches each device pin (device-local um coordinates).

For every kit device we know which CDL terminal is which pin of our primitive,
on which metal the pin lies and on which side ("outward") a Via1 landing pad
can grow without meeting the device's own Metal2.  A pin is reached through a
horizontal *strip* of the pin's own metal at the pin's height, widened inside
the device's slot, so its column can be chosen freely along the strip.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import gdstk

from ..devices import make_device, ports
from ..errors import IrisError, ParamRangeError
from ..netlist.cdl import Instance


@dataclass
class PinAccess:
    """A device pin the router must reach.

    ``box``: the pin's shape (x0, y0, x1, y1) in device coordinates; ``layer``:
    'Metal1' or 'Metal2'; ``outward``: +1/-1, the side the Via1 pad grows to.
    ``cuts``: Via1 cuts in a line of a Metal1 pin (the Metal1 grows outward in the pin's
    column to hold them); 1 where the device has other Metal1 on its outward side (MOS).
    """
    pin: str
    net: str
    layer: str
    box: tuple[float, float, float, float]
    outward: int
    cuts: int = 2


@dataclass
class DeviceUse:
    """A device of the CDL as drawn: ``mirrored`` = reflected about its own y axis,
    ``flipped`` = reflected about its own x axis (upside down)."""
    inst: Instance
    cell: gdstk.Cell
    pins: list[PinAccess]
    mirrored: bool = False
    flipped: bool = False

    def bbox(self) -> tuple[float, float, float, float]:
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        if self.mirrored:
            x0, x1 = -x1, -x0
        if self.flipped:
            y0, y1 = -y1, -y0
        return (x0, y0, x1, y1)


def mirror_use(use: DeviceUse) -> DeviceUse:
    """The same device reflected about x = 0 (pins follow), for the right half of a pair."""
    pins = [PinAccess(p.pin, p.net, p.layer, (-p.box[2], p.box[1], -p.box[0], p.box[3]), p.outward, p.cuts)
            for p in use.pins]
    return DeviceUse(use.inst, use.cell, pins, not use.mirrored, use.flipped)


def flip_use(use: DeviceUse) -> DeviceUse:
    """The same device reflected about y = 0 (pins and their outward sides follow): a
    two-ended device then meets the channel above with the end it met below before."""
    pins = [PinAccess(p.pin, p.net, p.layer, (p.box[0], -p.box[3], p.box[2], -p.box[1]), -p.outward, p.cuts)
            for p in use.pins]
    return DeviceUse(use.inst, use.cell, pins, use.mirrored, not use.flipped)


def _si_um(text: str, what: str) -> float:
    from ..tech import parse_si
    try:
        return parse_si(text) * 1e6
    except Exception as exc:  # KitError: bad number
        raise IrisError(f"{what}: cannot read {text!r} as a length") from exc


TIE_KIND = "T"        # pseudo device letter of a plain substrate tie (no CDL line)


def _substrate_net_ok(inst: Instance, net: str, body_nets: frozenset) -> None:
    if not net.lower().endswith("!") and net not in body_nets:
        raise IrisError(f"{inst.where}: {inst.name} body/substrate terminal is {net!r}; the router "
                        f"ties the substrate only to the global substrate (e.g. sub!) or to the "
                        f"block's substrate net(s) {sorted(body_nets)} through plain P+ ties")


def _make(inst: Instance, device: str, **params) -> gdstk.Cell:
    """The device primitive of one CDL instance; a parameter outside the kit's range names
    the instance and where it is written."""
    try:
        return make_device(device, **params)
    except ParamRangeError as exc:
        raise ParamRangeError(f"{inst.where}: instance {inst.name}: {exc}") from None


def device_for(inst: Instance, body_nets: frozenset = frozenset()) -> DeviceUse:
    """Our primitive for one CDL device line, with the nets of its pins.

    ``body_nets``: non-global nets the substrate may be on (the block draws plain
    ties to them); a pseudo instance of kind ``T`` is one such tie, net ``nets[0]``.
    """
    model = inst.model.lower()
    p = inst.params
    if inst.kind == TIE_KIND:
        from .ties import plain_ptap
        cell = plain_ptap()
        pp = ports(cell)
        return DeviceUse(inst, cell, [PinAccess("TIE", inst.nets[0], "Metal1", pp["TIE"][1], +1)])
    if inst.kind == "Q" and model == "npn13g2":
        nx = int(float(p.get("nx", "1")))
        cell = _make(inst, "npn13G2", nx=nx)
        c, b, e = inst.nets[:3]
        if len(inst.nets) > 3:
            _substrate_net_ok(inst, inst.nets[3], body_nets)
        pp = ports(cell)
        return DeviceUse(inst, cell, [PinAccess("C", c, "Metal1", pp["C"][1], +1),
                                      PinAccess("E", e, "Metal2", pp["E"][1], 0),
                                      PinAccess("B", b, "Metal1", pp["B"][1], -1)])
    if inst.kind == "R" and model == "rppd":
        w = _si_um(p.get("w", "0.5u"), f"{inst.where} {inst.name} w")
        l = _si_um(p.get("l", "0.5u"), f"{inst.where} {inst.name} l")
        b = int(float(p.get("b", "0")))
        ps = _si_um(p["ps"], f"{inst.where} {inst.name} ps") if "ps" in p else 0.18
        cell = _make(inst, "rppd", w_um=round(w, 4), l_um=round(l, 4), b=b, ps_um=round(ps, 4))
        if len(inst.nets) > 2:
            _substrate_net_ok(inst, inst.nets[2], body_nets)
        pp = ports(cell)
        plus, minus = pp["PLUS"][1], pp["MINUS"][1]
        up_minus = +1 if minus[1] > plus[1] else -1
        return DeviceUse(inst, cell, [PinAccess("PLUS", inst.nets[0], "Metal1", plus, -up_minus),
                                      PinAccess("MINUS", inst.nets[1], "Metal1", minus, up_minus)])
    if inst.kind == "R" and model == "ptap1":
        if "a" in p:
            from ..tech import parse_si
            side = math.sqrt(parse_si(p["a"]) * 1e12)  # A in m^2 -> um^2
        else:
            side = 0.78
        side = round(side, 3)
        cell = _make(inst, "ptap1", w_um=side, l_um=side)
        _substrate_net_ok(inst, inst.nets[1], body_nets)
        pp = ports(cell)
        return DeviceUse(inst, cell, [PinAccess("TIE", inst.nets[0], "Metal1", pp["TIE"][1], +1)])
    if inst.kind == "M" and model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        from .mos import routable_mos
        w = _si_um(p.get("w", "0.15u"), f"{inst.where} {inst.name} w")
        l = _si_um(p.get("l", "0.13u"), f"{inst.where} {inst.name} l")
        ng = int(float(p.get("ng", "1")))
        if int(float(p.get("m", "1"))) != 1:
            raise IrisError(f"{inst.where}: {inst.name} m={p['m']}: the router draws m=1 only (use ng)")
        cell, _, _, pins = routable_mos(model, round(w, 4), round(l, 4), ng)
        dn, gn, sn, bn = inst.nets[:4]
        # S, G and B all face down: a Metal1 grown from one would cross the others' strips
        return DeviceUse(inst, cell, [PinAccess("D", dn, "Metal1", pins["D"], +1, 1),
                                      PinAccess("S", sn, "Metal1", pins["S"], -1, 1),
                                      PinAccess("G", gn, "Metal1", pins["G"], -1, 1),
                                      PinAccess("B", bn, "Metal1", pins["B"], -1, 1)])
    raise IrisError(f"{inst.where}: {inst.name} ({inst.kind} {inst.model}) is not a device the "
                    f"channel router can place (npn13G2, rppd, ptap1, sg13_lv_nmos/pmos)")
