"""The kit's spacing rules beside wide metal, on both drawn cores.

The kit's KLayout deck writes these rules (M1.e, M1.f, Mn.e, Mn.f and TM2.bR) as a separation
between a layer and its own wide part, with shielding on. The layer's edges lie on the wide
part's edges and shield them, so in that form the rules report nothing, neither across a slit
in one shape nor between two shapes. Here each rule is a space check of the merged layer, a
slit or notch within one shape included, kept where one of its two edges lies on the wide part.
The values come from the kit's rule table."""

import json
import os
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import drawing  # noqa: E402  (the layout scripts' layer table)

RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
IND = 27  # TM2.bR is not checked within IND, a layer the cores do not draw
CORES = ["rovstep_core", "rovphase_core"]


def rules():
    """(rule, layer, space, width, run) in um, from the kit's rule table."""
    table = json.loads((Path(os.environ["PDK_ROOT"]) / RULE_TABLE).read_text())["drc_rules"]
    found = []
    for suffix in ("e", "f"):
        found.append((f"M1.{suffix}", "Metal1", *(table[f"M1_{suffix}{key}"] for key in ("", "_w", "_cr"))))
        for number in range(2, 6):
            found.append((f"M{number}.{suffix}", f"Metal{number}",
                          *(table[f"Mn_{suffix}{key}"] for key in ("", "_w", "_cr"))))
    found.append(("TM2.bR", "TopMetal2", *(table[f"TM2_bR{key}"] for key in ("", "_w", "_cr"))))
    return found


def too_close(region, space, width, run, dbu):
    """Edge pairs under `space` apart, projected on each other over more than `run`, where one
    of the two edges lies on a part of the region at least `width` wide."""
    merged = region.merged()
    half = int(round(width / 2 / dbu))
    wide_edges = merged.sized(-half).sized(half).edges()
    pairs = merged.space_check(int(round(space / dbu)), False, db.Metrics.Euclidian, None,
                               int(round(run / dbu)) + 1, None)
    return [pair for pair in pairs.each()
            if not (db.Edges([pair.first]) & wide_edges).is_empty()
            or not (db.Edges([pair.second]) & wide_edges).is_empty()]


def box(x0, y0, x1, y1):
    return db.Region(db.Box(int(x0 * 1000), int(y0 * 1000), int(x1 * 1000), int(y1 * 1000)))


# --- the check on drawn cases, dbu 1 nm, the TM2.bR values ------------------------------------------


def test_a_long_slit_in_one_plate_is_too_close():
    plate = box(0, 0, 40, 80) - box(18.5, 10, 21.5, 70)
    assert len(too_close(plate, 5.0, 5.0, 50.0, 0.001)) == 1


def test_a_bridged_slit_is_not():
    plate = box(0, 0, 40, 80) - box(18.5, 10, 21.5, 38) - box(18.5, 42, 21.5, 70)
    assert too_close(plate, 5.0, 5.0, 50.0, 0.001) == []


def test_two_wide_plates_along_a_long_run_are_too_close():
    plates = box(0, 0, 20, 80) + box(23, 0, 43, 80)
    assert len(too_close(plates, 5.0, 5.0, 50.0, 0.001)) == 1


def test_two_narrow_lines_are_not():
    lines = box(0, 0, 4, 80) + box(7, 0, 11, 80)
    assert too_close(lines, 5.0, 5.0, 50.0, 0.001) == []


# --- both drawn cores ------------------------------------------------------------------------------


@pytest.mark.parametrize("core", CORES)
def test_no_metal_too_close_beside_wide_metal(core):
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / f"{core}.gds"))
    top = layout.top_cell()
    found = {}
    for rule, metal, space, width, run in rules():
        region = db.Region(top.begin_shapes_rec(drawing.layer(layout, metal)))
        if rule == "TM2.bR":
            region -= db.Region(top.begin_shapes_rec(layout.layer(IND, 0)))
        places = [str(pair.bbox().center().to_dtype(layout.dbu)) for pair in
                  too_close(region, space, width, run, layout.dbu)]
        if places:
            found[rule] = places
    assert not found, found
