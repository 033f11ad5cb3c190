import os
import sys
import xml.etree.ElementTree as tree

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch, PathPatch  # noqa: E402
from matplotlib.path import Path  # noqa: E402

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
# bottom to top; contacts, vias, implants and markers are left out, being too small or covering whole devices
DRAWN = ((65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20))


def kit_layers(path):
    """name and fill colour of each layer in the kit's KLayout layer properties"""
    found = {}
    for entry in tree.parse(path).getroot().iter("properties"):
        source, name, colour = entry.findtext("source"), entry.findtext("name"), entry.findtext("fill-color")
        if source and name and colour:
            layer, datatype = source.split("@")[0].split("/")
            found[int(layer), int(datatype)] = (name.split(" - ")[0].removesuffix(".drawing"), colour)
    return found


def outline(region, dbu):
    """one compound path of merged polygons, holes wound against their hulls"""
    vertices, codes = [], []
    for polygon in region.merged().each():
        for ring in [polygon.each_point_hull()] + [polygon.each_point_hole(n) for n in range(polygon.holes())]:
            points = [(point.x * dbu, point.y * dbu) for point in ring]
            vertices += points + [points[0]]
            codes += [Path.MOVETO] + [Path.LINETO] * (len(points) - 1) + [Path.CLOSEPOLY]
    return Path(vertices, codes) if vertices else None


def plot(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    names = kit_layers(PROPERTIES)
    figure, axes = plt.subplots(figsize=(7.2, 8.0), dpi=110)
    # the kit's colours are chosen for KLayout's dark background
    axes.set_facecolor("black")
    key = []
    for layer, datatype in DRAWN:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        path = outline(db.Region(top.begin_shapes_rec(index)), layout.dbu)
        if path is None:
            continue
        name, colour = names[layer, datatype]
        axes.add_patch(PathPatch(path, facecolor=colour, edgecolor=colour, alpha=0.45, linewidth=0.4))
        key.append(Patch(facecolor=colour, edgecolor=colour, alpha=0.45, label=f"{name}, {layer}/{datatype}"))
    box = top.dbbox()
    margin = 2.0
    axes.set_xlim(box.left - margin, box.right + margin)
    axes.set_ylim(box.bottom - margin, box.top + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x, um")
    axes.set_ylabel("y, um")
    axes.set_title(f"{top.name}, drawn layers")
    legend = axes.legend(
        handles=key, loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=8, facecolor="black", labelcolor="white"
    )
    legend.set_title("layer", prop=dict(size=8))
    legend.get_title().set_color("white")
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: doc/layout_plot.py GDS PNG")
    plot(*sys.argv[1:3])
