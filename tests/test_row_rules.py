"""Row rules are measured from the kit by script and agree with the kit's own views."""
import re

from iris_entropy import tech
from iris_entropy.rowcells.row_rules import measure


def test_row_rules_match_kit_lef_and_are_consistent(ci_row):
    rr = measure()
    lef = tech.kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef").read_text()
    inv = re.search(r"MACRO sg13g2_inv_1\b.*?SIZE ([\d.]+) BY ([\d.]+)", lef, re.S)
    assert float(inv.group(2)) == rr.height_um
    assert abs(float(inv.group(1)) / rr.site_um - round(float(inv.group(1)) / rr.site_um)) < 1e-9
    # rails 0.44 um Metal1 centred on the edges: the LEF VDD rect of inv_1 reaches height + rail/2
    vdd = re.search(r"MACRO sg13g2_inv_1\b.*?PIN VDD.*?RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", lef, re.S)
    assert abs(float(vdd.group(4)) - (rr.height_um + rr.rail_w_um / 2)) < 1e-9
    # the tie strip sits inside its pSD, the NWell reaches beyond the VDD tie
    assert rr.tie_psd_y_um[0] < rr.tie_activ_y_um[0] < 0 < rr.tie_activ_y_um[1] < rr.tie_psd_y_um[1]
    assert rr.nwell_y_um[1] > rr.height_um - rr.tie_activ_y_um[0]
    assert rr.tie_cont_pitch_um == rr.site_um
    # reached only when every assert above held
    ci_row("row fabric", "row rules measured from kit", True, f"height {rr.height_um}, site {rr.site_um}")
