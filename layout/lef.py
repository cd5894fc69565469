import argparse
import sys
from pathlib import Path

import klayout.db as db

METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
LABEL_PURPOSE = 25

# each drawn block's ports in the schematic's order, which lvs compares with the order of
# the pins; a signal is INOUT unless it is named below, and the supplies have their own use
PORTS = {
    "lna_core": ("gn", "sn", "gp", "out", "iref", "vdd", "vss", "core_en"),
    "bypass_switch": ("rfin", "rfout", "byp_on", "vdd", "vss"),
}
DIRECTIONS = {"gn": "INPUT", "gp": "INPUT", "out": "OUTPUT", "iref": "INPUT", "core_en": "INPUT", "byp_on": "INPUT"}
SUPPLIES = {"vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")}


def use(name):
    return SUPPLIES.get(name, (DIRECTIONS.get(name, "INOUT"), "SIGNAL"))


class LefError(Exception):
    pass


def read_top(path):
    if not path.is_file():
        raise LefError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path} cannot be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def metal(layout, top, number):
    index = layout.find_layer(number, 0)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def labels(layout, top):
    for name, number in METALS.items():
        index = layout.find_layer(number, LABEL_PURPOSE)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            yield shape.text_string, name, shape.text_pos


def pin_shapes(layout, top, ports):
    metals = {name: metal(layout, top, number) for name, number in METALS.items()}
    pins = {port: {} for port in ports}
    for text, layer, point in labels(layout, top):
        if text not in pins:
            continue
        probe = db.Region(db.Box(point, point).enlarged(1))
        touched = metals[layer].interacting(probe)
        if touched.is_empty():
            raise LefError(f"the label {text} at {point.to_dtype(layout.dbu)} has no {layer} under it")
        for other, shapes in pins.items():
            if other != text and not (shapes.get(layer, db.Region()) & touched).is_empty():
                raise LefError(f"the ports {other} and {text} share {layer} at {point.to_dtype(layout.dbu)}")
        pins[text][layer] = pins[text].get(layer, db.Region()) + touched
    missing = [port for port, shapes in pins.items() if not shapes]
    if missing:
        raise LefError(f"no label for the ports {' '.join(missing)}")

    # everything else on each layer is an obstruction
    obstructions = {}
    for name, region in metals.items():
        for shapes in pins.values():
            region -= shapes.get(name, db.Region())
        obstructions[name] = region
    return pins, obstructions


def um(value, dbu):
    return f"{value * dbu:.4f}".rstrip("0").rstrip(".")


def geometry(layer, region, dbu, indent):
    lines = []
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    if pieces.is_empty():
        return lines
    lines.append(f"{indent}LAYER {layer} ;")
    for polygon in pieces.each():
        if polygon.is_box():
            box = polygon.bbox()
            corners = (box.left, box.bottom, box.right, box.top)
            lines.append(f"{indent}  RECT {' '.join(um(value, dbu) for value in corners)} ;")
        else:
            points = " ".join(f"{um(point.x, dbu)} {um(point.y, dbu)}" for point in polygon.each_point_hull())
            lines.append(f"{indent}  POLYGON {points} ;")
    return lines


def abstract(layout, top, ports):
    pins, obstructions = pin_shapes(layout, top, ports)
    dbu, box = layout.dbu, top.bbox()
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {top.name}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {um(-box.left, dbu)} {um(-box.bottom, dbu)} ;",
             f"  FOREIGN {top.name} 0 0 ;",
             f"  SIZE {um(box.width(), dbu)} BY {um(box.height(), dbu)} ;"]
    for port, (direction, use) in ports.items():
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer in METALS:
            if layer in pins[port]:
                lines += geometry(layer, pins[port][layer], dbu, "      ")
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for layer, region in obstructions.items():
        lines += geometry(layer, region, dbu, "    ")
    lines += ["  END", f"END {top.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("lef", type=Path)
    parser.add_argument("--ports", nargs="+", help="expected ports, in order (default: the top cell's known ports)")
    arguments = parser.parse_args()
    try:
        layout, top = read_top(arguments.gds)
        names = arguments.ports or PORTS.get(top.name)
        if not names:
            raise LefError(f"no ports are known for {top.name}; give them with --ports")
        ports = {name: use(name) for name in names}
        text = abstract(layout, top, ports)
    except LefError as error:
        sys.exit(f"{Path(sys.argv[0]).name}: {error}")
    arguments.lef.parent.mkdir(parents=True, exist_ok=True)
    arguments.lef.write_text(text)


if __name__ == "__main__":
    main()
