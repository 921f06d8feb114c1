"""Streams a routed block from its DEF to GDS, with the drawn layouts of our cells.

KLayout reads the DEF over the kit's technology LEF and our LEF, with the
layer map of the kit's flow platform, so the wires, vias and pins land on the
kit's layers. Every cell that the DEF places is then replaced by its own GDS
from build/gds, and a cell without one stops the script.
"""

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
PLATFORM = "platforms/ihp-sg13g2/sg13g2.lyt"
OWN_LEF = (ROOT / "lef" / "fc_site.lef", ROOT / "lef" / "flightcells.lef")
VIA_PREFIX = "VIA_"
LABEL_DATATYPE = 25


class StreamError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise StreamError(f"${name} is not set")
    return Path(value)


def read_def(path, lefs, technology):
    for file in [path, *lefs, technology]:
        if not Path(file).is_file():
            raise StreamError(f"{file} does not exist")
    tech = db.Technology()
    tech.load(str(technology))
    options = tech.load_layout_options
    config = options.lefdef_config
    config.lef_files = [str(lef) for lef in lefs]
    config.map_file = str(Path(technology).parent / config.map_file)
    config.read_lef_with_def = False
    # Outlines and instance names would land on 189/0 and on the TEXT layer,
    # which our storage-node labels use.
    config.produce_cell_outlines = False
    config.produce_inst_names = False
    layout = db.Layout()
    layout.read(str(path), options)
    return layout


def masters(layout, top):
    return sorted(layout.cell(index).name for index in top.called_cells()
                  if not layout.cell(index).name.startswith(VIA_PREFIX))


def replace_cells(layout, top, folder):
    """Swaps each placed cell's LEF abstract for the cell's GDS."""
    names = masters(layout, top)
    if not names:
        raise StreamError(f"the DEF places no cell in {top.name}")
    for name in names:
        layout.cell(name).clear()
    for name in names:
        path = Path(folder) / f"{name}.gds"
        if not path.is_file():
            raise StreamError(f"{name} is placed in {top.name}, but {path} does not exist")
        layout.read(str(path))
        if layout.cell(name).is_empty():
            raise StreamError(f"{path} holds no cell {name}")
    return names


def labels(layout, top):
    """Texts on the label datatype of the top cell, as (text, layer, x, y) in database units."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != LABEL_DATATYPE:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, info.layer, shape.text_pos.x, shape.text_pos.y))
    return sorted(found)


def stream(def_path, cells_folder, out_path, top_name, lefs, technology):
    layout = read_def(def_path, lefs, technology)
    if not layout.has_cell(top_name):
        raise StreamError(f"{def_path} holds no design {top_name}")
    replace_cells(layout, layout.cell(top_name), cells_folder)

    # the top cell and what it calls, without the cells that only the LEF named
    result = db.Layout()
    result.dbu = layout.dbu
    top = result.create_cell(top_name)
    top.copy_tree(layout.cell(top_name))
    if not labels(result, top):
        raise StreamError(f"{top_name} has no pin label on datatype {LABEL_DATATYPE}")

    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    top.write(str(out_path), options)
    return result


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: python3 block/gds.py BLOCK.def CELL_GDS_FOLDER OUTPUT.gds TOP")
    def_path, folder, out_path, top = argv
    try:
        lefs = [environment("PDK_ROOT") / TECH_LEF, *OWN_LEF]
        stream(def_path, folder, out_path, top, lefs, environment("FLOW_HOME") / PLATFORM)
    except StreamError as error:
        raise SystemExit(f"no GDS written: {error}") from None
    print(f"wrote {out_path}")


if __name__ == "__main__":
    main(sys.argv[1:])
