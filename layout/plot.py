# ============================================================================
# plot.py    Picture of the drawn core for the documentation
# ============================================================================

import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# ----------------------------------------------------------------------------
# Layers drawn, bottom first
# ----------------------------------------------------------------------------

LAYERS = [
    ("diff",  (65, 20), "#2e8b57", 0.6),
    ("tap",   (65, 44), "#8fbc8f", 0.6),
    ("poly",  (66, 20), "#d62728", 0.5),
    ("met1",  (68, 20), "#1f77b4", 0.25),
    ("met2",  (69, 20), "#9467bd", 0.25),
    ("met3",  (70, 20), "#ff7f0e", 0.2),
    ("capm",  (89, 44), "#8c564b", 0.3),
    ("met4",  (71, 20), "#7f7f7f", 0.2),
]


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    top.flatten(True)

    figure, axes = plt.subplots(figsize=(8, 5), dpi=90)
    for name, (layer, datatype), color, alpha in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = [[(p.x * layout.dbu, p.y * layout.dbu) for p in poly.each_point_hull()]
                    for poly in region.each()]
        axes.add_collection(PolyCollection(polygons, facecolor=color, edgecolor=color,
                                           linewidth=0.2, alpha=alpha, label=name))

    box = top.dbbox()
    axes.set_xlim(box.left - 5, box.right + 5)
    axes.set_ylim(box.bottom - 5, box.top + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="lower right", fontsize=7, ncol=4)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
