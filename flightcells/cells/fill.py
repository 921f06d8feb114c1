"""Fill and tap cells: ring continuations with no devices."""

from ..template import new_cell, snap


def _fill(rules, name, sites):
    canvas, t = new_cell(rules, name)
    solid = sites == 1
    t.frame(canvas, sites, solid=solid, islands=[snap(t.width(sites) / 2)])
    canvas.port("VDD", t.track_x(0), t.height)
    canvas.port("VSS", t.track_x(0), 0)
    return canvas


def fc_fill_1(rules):
    return _fill(rules, "fc_fill_1", 1)


def fc_fill_2(rules):
    return _fill(rules, "fc_fill_2", 2)


def fc_fill_4(rules):
    return _fill(rules, "fc_fill_4", 4)


def fc_tap_1(rules):
    """One solid site with a contact column from each rail into its tie."""
    canvas, t = new_cell(rules, "fc_tap_1")
    t.frame(canvas, 1, solid=True)
    r = rules
    x = t.track_x(0)
    pitch = r["Cnt.a"] + r["Cnt.b"]
    cap = r["M1.c1"] + r["Cnt.a"] / 2
    half = r["Cnt.a"] / 2

    # ptap column up from VSS
    top = t.ptap_top - r["Cnt.c"] - half
    ys = [snap(pitch * k) for k in range(1, 1 + int((top + 1e-9) // pitch))]
    for y in ys:
        canvas.contact(x, y)
    canvas.box("Metal1", x - half, 0, x + half, ys[-1] + cap, "VSS")

    # ntap column down from VDD
    bottom = t.ntap_bottom + r["Cnt.c"] + half
    ys = [snap(t.height - pitch * k) for k in range(1, 1 + int((t.height - bottom + 1e-9) // pitch))]
    for y in ys:
        canvas.contact(x, y)
    canvas.box("Metal1", x - half, ys[-1] - cap, x + half, t.height, "VDD")

    canvas.port("VDD", x, t.height)
    canvas.port("VSS", x, 0)
    return canvas


CELLS = {
    "fc_fill_1": fc_fill_1,
    "fc_fill_2": fc_fill_2,
    "fc_fill_4": fc_fill_4,
    "fc_tap_1": fc_tap_1,
}
