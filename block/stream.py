# ---------------------------------------------------------------------------------------------------------------
# stream.py                             routed block DEF to GDS
# ---------------------------------------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from woks.layout import LABELS, LAYERS, PINS


# -- sky130 layers ----------------------------------------------------------------------------------------------

# Names are those that KLayout gives to DEF shapes: the LEF layer, with .PIN and .LABEL for the block's ports.
ROUTING  = ("li1", "met1", "met2", "met3", "met4", "met5")
CUTS     = ("mcon", "via", "via2", "via3", "via4")

GDS_LAYERS = {"OUTLINE": LAYERS["boundary"]}
for name in ROUTING:
    GDS_LAYERS[name]            = LAYERS[name]
    GDS_LAYERS[f"{name}.PIN"]   = PINS[name]
    GDS_LAYERS[f"{name}.LABEL"] = LABELS[name]
for name in CUTS:
    GDS_LAYERS[name] = LAYERS[name]


def layer_map():
    lines = [f"{name} : {number}/{datatype}" for name, (number, datatype) in GDS_LAYERS.items()]
    return db.LayerMap.from_string("\n".join(lines))


# -- views ------------------------------------------------------------------------------------------------------

def macros(lef_files):
    names = []
    for path in lef_files:
        names += re.findall(r"^\s*MACRO\s+(\S+)", Path(path).read_text(), re.MULTILINE)
    return names


def reader_options(lef_files, gds_files):
    config = db.LEFDEFReaderConfiguration()
    config.paths_relative_to_cwd = True
    config.read_lef_with_def     = False
    config.lef_files             = [str(path) for path in lef_files]
    config.macro_layout_files    = [str(path) for path in gds_files]
    config.macro_resolution_mode = 2
    config.produce_cell_outlines = True
    config.produce_pins          = True
    config.produce_labels        = True
    config.layer_map             = layer_map()
    config.create_other_layers   = True
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    return options


# -- stream-out -------------------------------------------------------------------------------------------------

def stream(def_file, lef_files, gds_dir, top, out):
    names = macros(lef_files)
    gds_files = [Path(gds_dir) / f"{name}.gds" for name in names]
    missing = [str(path) for path in gds_files if not path.is_file()]
    if missing:
        raise SystemExit(f"stream.py: no layout for {', '.join(missing)}")

    layout = db.Layout()
    layout.read(str(def_file), reader_options(lef_files, gds_files))

    tops = [cell.name for cell in layout.top_cells()]
    if tops != [top]:
        raise SystemExit(f"stream.py: top cells {tops}, expected {top}")

    # A named layer left over is a DEF shape on a layer that the map does not give a GDS number.
    unmapped = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.name and not layout.top_cell().bbox_per_layer(index).empty() and info.name not in GDS_LAYERS:
            unmapped.append(info.name)
    if unmapped:
        raise SystemExit(f"stream.py: no GDS layer for {', '.join(sorted(unmapped))}")

    # Macro resolution mode 2 never draws LEF geometry, so a cell without its GDS comes out empty.
    used = {layout.cell(instance.cell_index).name for instance in layout.top_cell().each_inst()}
    for name in sorted(used):
        if name.startswith("VIA_"):
            continue
        if name not in names or layout.cell(name).is_empty():
            raise SystemExit(f"stream.py: {name} has no layout")

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return sorted(used)


# -- command line -----------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python block/stream.py")
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--tech-lef", required=True)
    parser.add_argument("--lef-dir", default="lef")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    lef_files = [Path(args.tech_lef)] + sorted(Path(args.lef_dir).glob("*.lef"))
    used = stream(args.def_file, lef_files, args.gds_dir, args.top, args.out)
    print(f"{args.out}: {args.top} with {', '.join(used)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
