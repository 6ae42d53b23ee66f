"""Run kpex (klayout-pex 0.6.12) with its IHP tech info plus the HBT emitter window
as a device-recognition layer, so that its RC mode extracts cells holding npn13G2.

Runs under the kpex venv's Python (``.venv-kpex/bin/python``), standalone: it
imports nothing from iris_entropy.  Called by iris_entropy.verify.pex as

    python kpex_emwind.py TECH_OUT LAYER DATATYPE -- <kpex arguments>

Why: kpex's RC mode stops on every LVS layer its tech info has no layer for
(klayout_pex/rcx25/r/r_extractor.py, RExtractionTechError "The tech info can't
model these layers ... emwind_drw (33/0): the tech info has no layer derived from
it").  In the kpex LVS deck EmWind only recognises the npn13G2 emitter and joins
the emitter terminal to Metal1 (bjt_connections.lvs: ``connect(npn13G2_e_pin,
emwind_drw)``, ``connect(emwind_drw, metal1_con)``); it is no wire.  Its
resistance belongs to the device (the npn13G2 model's emitter resistance).

What this runner changes, and nothing else: it reads kpex's shipped
``ihp-sg13g2_tech.pb.json``, appends one computed layer for the LVS layer the
kpex deck reads from the kit's EmWind GDS pair (found in the deck's
layers_definitions.lvs, not typed here), of kind KIND_PIN -- the kind kpex's
resistance extractor leaves out of the network (r_extractor.py:
``case KIND_PIN: continue``) and its capacitance engine has no process layer for
-- writes that to TECH_OUT and points kpex's PDK config at it.  The npn13G2
terminals then join the resistance network where their shapes overlap a
conductor of their net (kpex's ``terminal_region_on_net``: the emitter on the
Metal1 over its window); the metals, contacts and vias keep kpex's own models.
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path


def fail(msg: str) -> None:
    print(f"kpex_emwind: {msg}", file=sys.stderr)
    sys.exit(2)


def deck_layer_name(deck_dir: Path, gds_pair: tuple[int, int]) -> str:
    """The kpex LVS deck's name for the layer it reads from ``gds_pair``."""
    defs = deck_dir / "rule_decks" / "layers_definitions.lvs"
    if not defs.is_file():
        fail(f"no {defs}")
    pat = re.compile(rf"^\s*(\w+)\s*=\s*get_polygons\(\s*{gds_pair[0]}\s*,\s*{gds_pair[1]}\s*\)", re.M)
    names = pat.findall(defs.read_text())
    if len(names) != 1:
        fail(f"{defs}: expected one layer read from {gds_pair[0]}/{gds_pair[1]}, found {names}")
    return names[0]


def derived_tech(shipped: Path, lvs_name: str, gds_pair: tuple[int, int]) -> dict:
    tech = json.loads(shipped.read_text())
    for lyr in tech["lvs_computed_layers"]:
        g = lyr["layer_info"].get("drw_gds_pair", {})
        if lyr["layer_info"]["name"] == lvs_name or (g.get("layer", 0), g.get("datatype", 0)) == gds_pair:
            fail(f"{shipped} already has a computed layer for {lvs_name} {gds_pair}; "
                 "this runner is no longer needed")
    pair = {"layer": gds_pair[0]}
    if gds_pair[1]:
        pair["datatype"] = gds_pair[1]
    tech["lvs_computed_layers"].append({
        "kind": "KIND_PIN",
        "layer_info": {"name": lvs_name,
                       "description": "HBT emitter window: device recognition only, no wire "
                                      "(added by iris_entropy.verify.kpex_emwind)",
                       "drw_gds_pair": pair},
        "original_layer_name": "EmWind"})
    return tech


def main() -> None:
    argv = sys.argv[1:]
    if argv[:1] in (["-h"], ["--help"]):
        print("usage: python -m iris_entropy.verify.kpex_emwind TECH_OUT LAYER DATATYPE -- <kpex arguments>\n"
              "kpex with the kit's EmWind layer as a device-recognition layer (its tech file derived into "
              "TECH_OUT); used by iris_entropy.verify.pex for R+C runs.")
        return
    if len(argv) < 4 or argv[3] != "--":
        fail("usage: kpex_emwind.py TECH_OUT LAYER DATATYPE -- <kpex arguments>")
    tech_out, gds_pair, kpex_args = Path(argv[0]), (int(argv[1]), int(argv[2])), argv[4:]

    from klayout_pex import pdk_config

    base = pdk_config.PDK.IHP_SG13G2.config
    lvs_name = deck_layer_name(Path(base.pex_lvs_script_path).parent, gds_pair)
    tech_out.write_text(json.dumps(derived_tech(Path(base.tech_pb_json_path), lvs_name, gds_pair), indent=1))
    cfg = pdk_config.PDKConfig(name=base.name, pex_lvs_script_path=base.pex_lvs_script_path,
                               tech_pb_json_path=str(tech_out))
    orig = pdk_config.PDK.config

    def config(self):
        return cfg if self == pdk_config.PDK.IHP_SG13G2 else orig.__get__(self)

    pdk_config.PDK.config = property(config)

    from klayout_pex.__main__ import main as kpex_main
    sys.argv = ["kpex"] + kpex_args
    sys.exit(kpex_main())


if __name__ == "__main__":
    main()
