"""Fill and tap cells: ring continuations with no devices."""

from ..template import new_cell, snap


def _fill(rules, name, sites):
    canvas, template = new_cell(rules, name)
    solid = sites == 1
    template.frame(canvas, sites, solid=solid, islands=[snap(template.width(sites) / 2)])
    canvas.port("VDD", template.track_x(0), template.height)
    canvas.port("VSS", template.track_x(0), 0)
    return canvas


def fc_fill_1(rules):
    return _fill(rules, "fc_fill_1", 1)


def fc_fill_2(rules):
    return _fill(rules, "fc_fill_2", 2)


def fc_fill_4(rules):
    return _fill(rules, "fc_fill_4", 4)


def fc_tap_1(rules):
    """One solid site with a contact column from each rail into its tie."""
    canvas, template = new_cell(rules, "fc_tap_1")
    template.frame(canvas, 1, solid=True)
    x = template.track_x(0)
    pitch = rules["Cnt.a"] + rules["Cnt.b"]
    cap = rules["M1.c1"] + rules["Cnt.a"] / 2
    half = rules["Cnt.a"] / 2

    # ptap column up from VSS
    top = template.ptap_top - rules["Cnt.c"] - half
    ys = [snap(pitch * k) for k in range(1, 1 + int((top + 1e-9) // pitch))]
    for y in ys:
        canvas.contact(x, y)
    canvas.box("Metal1", x - half, 0, x + half, ys[-1] + cap, "VSS")

    # ntap column down from VDD
    bottom = template.ntap_bottom + rules["Cnt.c"] + half
    ys = [snap(template.height - pitch * k) for k in range(1, 1 + int((template.height - bottom + 1e-9) // pitch))]
    for y in ys:
        canvas.contact(x, y)
    canvas.box("Metal1", x - half, ys[-1] - cap, x + half, template.height, "VDD")

    canvas.port("VDD", x, template.height)
    canvas.port("VSS", x, 0)
    return canvas


CELLS = {
    "fc_fill_1": fc_fill_1,
    "fc_fill_2": fc_fill_2,
    "fc_fill_4": fc_fill_4,
    "fc_tap_1": fc_tap_1,
}
