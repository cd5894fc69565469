import sys

import matplotlib

matplotlib.use("Agg")
import klayout.db as db
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layer, datatype, colour and opacity, drawn in this order
LAYERS = [
    (31, 0, "#d9ead3", 1.0),
    (1, 0, "#6aa84f", 0.8),
    (5, 0, "#cc0000", 0.8),
    (8, 0, "#3d85c6", 0.35),
    (10, 0, "#8e7cc3", 0.35),
    (30, 0, "#e69138", 0.35),
    (50, 0, "#45818e", 0.35),
    (67, 0, "#a64d79", 0.3),
    (36, 0, "#f1c232", 0.5),
    (128, 0, "#cc0000", 0.5),
    (126, 0, "#434343", 0.25),
]


def polygons(layout, cell, layer, datatype):
    region = db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()
    scale = layout.dbu
    for polygon in region.each():
        yield [(point.x * scale, point.y * scale) for point in polygon.to_simple_polygon().each_point()]


def main(gds, output, name=None):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(name) if name else layout.top_cell()
    box = cell.dbbox()
    side = 6.0
    figure, axes = plt.subplots(figsize=(side, side * box.height() / box.width()))
    for layer, datatype, colour, opacity in LAYERS:
        shapes = list(polygons(layout, cell, layer, datatype))
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=opacity))
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_axis_off()
    figure.subplots_adjust(0, 0, 1, 1)
    figure.savefig(output, dpi=150)


if __name__ == "__main__":
    main(*sys.argv[1:])
