"""Band table of the template, measured from the GDS of a fill cell and a gate."""

import sys
from pathlib import Path

import klayout.db as db

from . import rules as rule_table
from .draw import DBU, open_cell


class BandError(ValueError):
    pass


def _read(gds, name):
    return open_cell(gds, name, BandError)


def _region(layout, cell, rules, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer(name)))).merged()


def _span(boxes):
    return (round(min(b.bottom for b in boxes) * DBU, 3), round(max(b.top for b in boxes) * DBU, 3))


def measure(gds_dir, rules, fill="fc_fill_4", gate="fcs_th22_1"):
    """Named y ranges in um, bottom to top."""
    gds_dir = Path(gds_dir)
    rows = []

    layout, cell = _read(gds_dir / f"{fill}.gds", fill)
    width = _region(layout, cell, rules, "prBoundary").bbox().width()
    if width <= 0:
        raise BandError(f"{fill} has no prBoundary")
    metal = [p.bbox() for p in _region(layout, cell, rules, "Metal1").each() if p.bbox().width() >= width]
    ties = [p.bbox() for p in _region(layout, cell, rules, "Activ").each()]
    if len(metal) != 2 or len(ties) != 2:
        raise BandError(f"{fill} should hold two rails and two rings, not {len(metal)} and {len(ties)}")
    metal.sort(key=lambda b: b.bottom)
    ties.sort(key=lambda b: b.bottom)
    rows.append(("VSS rail, Metal1", _span([metal[0]])))

    # ring segments
    # Each ring is one merged polygon. A cut at mid-cell meets its outer and
    # inner segments.
    activ = _region(layout, cell, rules, "Activ")
    segments = []
    for polygon in activ.each():
        box = polygon.bbox()
        cut = db.Region(db.Box(box.left + (box.width() // 2) - 1, box.bottom, box.left + box.width() // 2 + 1, box.top))
        segments += (p.bbox() for p in (activ & cut).merged().each())
    if len(segments) != 4:
        raise BandError(f"{fill} rings cut at mid-cell give {len(segments)} segments, not 4")
    segments.sort(key=lambda b: b.bottom)

    layout_gate, cell_gate = _read(gds_dir / f"{gate}.gds", gate)
    activ_gate = _region(layout_gate, cell_gate, rules, "Activ")
    poly = _region(layout_gate, cell_gate, rules, "GatPoly")
    devices = [p.bbox() for p in activ_gate.each() if not (db.Region(p) & poly).is_empty()]
    well = _region(layout_gate, cell_gate, rules, "NWell").bbox()
    nmos = [b for b in devices if b.top <= well.bottom]
    pmos = [b for b in devices if b.bottom >= well.bottom]
    if not nmos or not pmos:
        raise BandError(f"{gate} has no device Activ in one of its bands")

    # gate pad rows
    cuts = db.Region(cell_gate.begin_shapes_rec(layout_gate.layer(*rules.layer("Cont"))))
    centres = sorted({c.bbox().center().y for c in (cuts & poly).each()})
    half = rules["Cnt.a"] / 2 + rules["Cnt.d"]

    def pad_rows(low, high):
        return [(f"gate pads, contacts at {y * DBU:.2f}", (round(y * DBU - half, 3), round(y * DBU + half, 3)))
                for y in centres if low < y < high]

    rows += [
        ("ptap outer segment, Activ", _span([segments[0]])),
        ("NMOS Activ", _span(nmos)),
    ]
    rows += pad_rows(max(b.top for b in nmos), segments[1].bottom)
    rows += [
        ("inner ptap segment, Activ", _span([segments[1]])),
        ("NWell lower edge", (round(well.bottom * DBU, 3), round(well.bottom * DBU, 3))),
        ("inner ntap segment, Activ", _span([segments[2]])),
    ]
    rows += pad_rows(segments[2].top, min(b.bottom for b in pmos))
    rows += [
        ("PMOS Activ", _span(pmos)),
        ("ntap outer segment, Activ", _span([segments[3]])),
        ("VDD rail, Metal1", _span([metal[1]])),
        ("NWell upper edge", (round(well.top * DBU, 3), round(well.top * DBU, 3))),
    ]
    return rows


def table(rows):
    lines = ["==============================  ======  ======",
             "Band (y in um)                  From    To",
             "==============================  ======  ======"]
    for name, (low, high) in rows:
        lines.append(f"{name:<30}  {low:6.2f}  {high:6.2f}")
    lines.append(lines[0])
    return "\n".join(lines)


def main(argv):
    gds_dir = argv[0] if argv else "build/gds"
    try:
        print(table(measure(gds_dir, rule_table.load())))
    except (BandError, rule_table.RuleError) as error:
        raise SystemExit(f"bands: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
