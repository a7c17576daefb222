# The routed DEF and the cell GDS merged into one GDS on the kit's layers

import argparse
import re
import sys
import time
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from frill import rules  # noqa: E402


class StreamError(Exception):
    pass


def cell_library(paths):
    """Every cell GDS in one layout, so the DEF reader can take each macro from it."""
    library = db.Layout()
    seen = {}
    for path in paths:
        single = db.Layout()
        single.read(str(path))
        for cell in single.each_cell():
            if cell.name in seen:
                raise StreamError(f"{path} and {seen[cell.name]} both hold a cell {cell.name}")
            seen[cell.name] = path
        library.dbu = single.dbu
        library.read(str(path))
    return library


def missing_macros(def_file, lefs):
    """Masters of the DEF that no LEF defines. KLayout would place them as empty macros with a
    warning, and a flipped instance of one would land in the wrong place."""
    text = def_file.read_text()
    components = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not components:
        raise StreamError(f"{def_file} has no COMPONENTS")
    masters = set(re.findall(r"^\s*-\s+\S+\s+(\S+)", components[1], re.M))
    defined = {name for path in lefs for name in re.findall(r"^\s*MACRO\s+(\S+)", path.read_text(), re.M)}
    return sorted(masters - defined)


def reader_options(technology, lefs, library):
    """The kit's LEF/DEF reader settings and layer map, with the macros taken from GDS only."""
    options = technology.load_layout_options
    config = options.lefdef_config
    config.map_file = str(Path(technology.base_path()) / config.map_file)
    config.read_lef_with_def = False
    config.lef_files = [str(path.resolve()) for path in lefs]
    config.macro_layouts = [library]
    config.macro_resolution_mode = 2
    config.create_other_layers = False
    config.produce_cell_outlines = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    options.lefdef_config = config
    return options


def main():
    parser = argparse.ArgumentParser(description="stream a routed DEF with the cell GDS")
    parser.add_argument("def_file", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--gds", type=Path, nargs="+", required=True, help="cell GDS files")
    parser.add_argument("--lef", type=Path, nargs="+", required=True, help="site and cell LEF files")
    parser.add_argument("--top", default="parity9")
    arguments = parser.parse_args()
    start = time.monotonic()

    try:
        template = rules.load()
        properties = rules.expand(template["kit"]["layer_properties"])
        technology_file = properties.with_suffix(".lyt")
        if not technology_file.is_file():
            raise StreamError(f"the kit has no technology file {technology_file} beside its layer properties")
        technology = db.Technology()
        technology.load(str(technology_file))
        technology_lef = rules.expand(template["kit"]["technology_lef"])
        for path in [arguments.def_file, technology_lef, *arguments.lef, *arguments.gds]:
            if not path.is_file():
                raise StreamError(f"{path} is missing")

        if missing := missing_macros(arguments.def_file, arguments.lef):
            raise StreamError(f"no LEF macro for {', '.join(missing)}")

        library = cell_library(arguments.gds)
        layout = db.Layout()
        layout.read(str(arguments.def_file),
                    reader_options(technology, [technology_lef, *arguments.lef], library))

        tops = [cell.name for cell in layout.top_cells()]
        if tops != [arguments.top]:
            raise StreamError(f"{arguments.def_file} gives top cells {tops}, not {arguments.top} alone")
        top = layout.cell(arguments.top)
        ghosts = sorted(layout.cell(index).name for index in top.called_cells() if layout.cell(index).is_ghost_cell())
        if ghosts:
            raise StreamError(f"no GDS for {', '.join(ghosts)}")
        used = [index for index in layout.layer_indexes() if not top.bbox(index).empty()]
        unnumbered = [layout.get_info(index).name for index in used if layout.get_info(index).layer < 0]
        if unnumbered:
            raise StreamError(f"layers with no GDS number in the kit's map: {', '.join(unnumbered)}")
    except (StreamError, rules.RuleTableError, RuntimeError) as error:
        sys.exit(f"stream.py: {error}")

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(arguments.output))
    cells = {cell.name for cell in library.each_cell()}
    placed = [layout.cell(instance.cell_index).name for instance in top.each_inst()]
    placed = [name for name in placed if name in cells]
    layers = sorted((info.layer, info.datatype) for info in map(layout.get_info, used))
    print(f"{arguments.output}: top {arguments.top}, {len(placed)} instances of {', '.join(sorted(set(placed)))}")
    print(f"layers {' '.join(f'{layer}/{datatype}' for layer, datatype in layers)}")
    print(f"stage stream       {time.monotonic() - start:7.2f} s")


if __name__ == "__main__":
    main()
