"""Reading layouts and the kit's layer map for our own layout checks."""

import argparse
import os
import re
import sys

import klayout.db as db

LAYERS_DEF = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"


class CheckError(Exception):
    pass


def layer_map(path, names):
    if path is None:
        root = os.environ.get("PDK_ROOT") or "/opt/pdk"
        path = os.path.join(root, LAYERS_DEF)
    if not os.path.isfile(path):
        raise CheckError(f"no layer map at {path}")
    with open(path, errors="replace") as handle:
        text = handle.read()
    found = {name: (int(layer), int(datatype)) for name, layer, datatype in
             re.findall(r"^\s*(\w+)\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)", text, re.M)}
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"layer map {path} has no {', '.join(missing)}")
    return {name: found[name] for name in names}


def open_layout(path, top_name):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout ({str(error).splitlines()[0]})")
    if top_name is not None:
        if not layout.has_cell(top_name):
            raise CheckError(f"{path}: no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: no top cell")
    if len(tops) > 1:
        names = " ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path}: {len(tops)} top cells ({names}), name one with --top")
    if tops[0].bbox().empty():
        raise CheckError(f"{path}: top cell {tops[0].name} is empty")
    return layout, tops[0]


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def point_text(layout, x, y):
    return f"({x * layout.dbu:.3f} {y * layout.dbu:.3f})"


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def arguments_and_layers(program, label, description, names, arguments):
    """Options and the layer map of a check, or None once the map fails."""
    parser = argparse.ArgumentParser(prog=program, description=description)
    parser.add_argument("--top", help="top cell, when a layout has more than one")
    parser.add_argument("--layers", help="the kit's layers_def.drc (default from $PDK_ROOT)")
    parser.add_argument("layouts", nargs="+", metavar="LAYOUT.gds")
    options = parser.parse_args(arguments)
    try:
        return options, layer_map(options.layers, names)
    except CheckError as error:
        print(f"{label}: {error}", file=sys.stderr)
        print(f"{label}: no layout checked: ERROR")
        return None
