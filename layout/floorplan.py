"""Floorplan of the whole DAC, to scale"""

import argparse
import pathlib
import sys

from layout import bias, buffer, drivers, ladder, tree

ROOT = pathlib.Path(__file__).resolve().parent.parent
PLOT = ROOT / "doc" / "plots" / "floorplan.png"

BLOCK_GAP = 5.0
RING = 5.0                     # supply ring and ties around the macro


def outline(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x0, y0, x1, y1


def plan():
    """Every block's box, the tap zones and the routes' channels, in the array's frame (um)."""
    array_plan = ladder.plan()
    layout = tree.plan()
    tree_cell = tree.draw(layout).top_level()[0]
    driver_cell = drivers.draw(layout.pins, drivers.devices()).top_level()[0]
    boxes = {
        "array": array_plan.outline,
        "tree, left column (levels 0 to 7)": tree.block_box(layout.left),
        "tree, right column (levels 0 to 2)": tree.block_box(layout.right),
        "drivers": outline(driver_cell),
    }
    tree_box = outline(tree_cell)

    # the drawn buffer in a column beside the tree, level with the tree's top; the bias under it, turned a quarter
    buffer_size = size(outline(buffer.draw().drawing.cell))
    bias_size = size(bias.draw()[0].bounds())[::-1]
    buffer_x1 = tree_box[0] - BLOCK_GAP
    buffer_y1 = tree_box[3]
    boxes["buffer (drawn)"] = (buffer_x1 - buffer_size[0], buffer_y1 - buffer_size[1], buffer_x1, buffer_y1)
    bias_y1 = buffer_y1 - buffer_size[1] - BLOCK_GAP
    boxes["bias (drawn, turned)"] = (buffer_x1 - bias_size[0], bias_y1 - bias_size[1], buffer_x1, bias_y1)
    corners = [box for box in boxes.values()] + [tree_box]
    macro = (min(b[0] for b in corners) - RING, min(b[1] for b in corners) - RING,
             max(b[2] for b in corners) + RING, max(b[3] for b in corners) + RING)
    crossovers = [(text, point) for text, point, layer in array_plan.labels if layer == "Metal2.text"]
    taps = {text: point for text, point, layer in array_plan.labels if layer == "Metal1.text"}
    inputs = {name: block.frame.point(x, block.top) for block in (layout.left, layout.right)
              for name, x in block.inputs.items()}
    return boxes, tree_box, macro, crossovers, inputs, taps


def group_offsets(inputs, taps):
    """Height of each group's centre above its row (um): the mean of its eight input pins in the tree less the mean
    of its row's seven tap labels in the array, on each side."""
    offsets = {}
    for group in range(tree.TAPS // tree.GROUP):
        codes = range(group * tree.GROUP, (group + 1) * tree.GROUP)
        pins = [inputs[f"T{code}"][1] for code in codes]
        row = [taps[f"T{code}"][1] for code in codes[1:]]
        offsets[group] = sum(pins) / len(pins) - sum(row) / len(row)
    return offsets


def crossover_heights(crossovers, array):
    """Lowest and highest crossover tap above the array's centre (um)."""
    centre = (array[1] + array[3]) / 2
    heights = [y - centre for _, (_, y) in crossovers]
    return min(heights), max(heights)


def size(box):
    return box[2] - box[0], box[3] - box[1]


def report(boxes, tree_box, macro):
    print("| Block | Width (um) | Height (um) | Area (um2) |")
    print("|---|---|---|---|")
    for name, box in list(boxes.items()) + [("tree with its routes, bounding box", tree_box), ("macro, bounding box", macro)]:
        width, height = size(box)
        print(f"| {name} | {width:.1f} | {height:.1f} | {width * height:,.0f} |")


def plot(boxes, tree_box, macro, crossovers, inputs, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(figsize=(8.0, 6.2), dpi=100)
    colours = ["tab:red", "tab:blue", "tab:blue", "tab:green", "tab:orange", "tab:purple"]
    for (name, box), colour in zip(boxes.items(), colours):
        width, height = size(box)
        axes.add_patch(Rectangle(box[:2], width, height, facecolor=colour, alpha=0.25, edgecolor=colour))
        axes.text(box[0] + width / 2, box[1] + height / 2, name.replace(", ", ",\n").replace(" (", "\n("),
                  ha="center", va="center", fontsize=7)
    for box, style, label in ((tree_box, ":", "tree's routes"), (macro, "--", "macro")):
        width, height = size(box)
        axes.add_patch(Rectangle(box[:2], width, height, fill=False, linestyle=style, edgecolor="k"))
        axes.text(box[0] + 1, box[3] + 1, label, fontsize=7)

    # tap routes: rows straight out to their columns, crossover taps from their straps
    xs, ys = zip(*inputs.values())
    axes.plot(xs, ys, "k.", markersize=1.0)
    for text, (x, y) in crossovers:
        axes.plot([x], [y], "ko", markersize=2.5)
    axes.set_xlim(macro[0] - 10, macro[2] + 10)
    axes.set_ylim(macro[1] - 10, macro[3] + 15)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    width, height = size(macro)
    low, high = crossover_heights(crossovers, boxes["array"])
    axes.set_title(f"leyladder floorplan to scale: macro about {width:.0f} x {height:.0f} um ({width * height:,.0f} um2);\n"
                   "tree inputs (small dots) face the array's rows, crossover taps (circles) on the diagonal crossover "
                   f"straps,\n{low:.0f} to {high:.0f} um above the array's centre", fontsize=8)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"floorplan: wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", type=pathlib.Path, default=PLOT)
    options = parser.parse_args(argv)
    boxes, tree_box, macro, crossovers, inputs, taps = plan()
    report(boxes, tree_box, macro)
    offsets = group_offsets(inputs, taps)
    worst = max(offsets, key=lambda group: abs(offsets[group]))
    low, high = crossover_heights(crossovers, boxes["array"])
    print(f"floorplan: a group's centre lies {min(map(abs, offsets.values())):.2f} to {abs(offsets[worst]):.2f} um "
          f"from its row (worst T{worst * tree.GROUP} to T{worst * tree.GROUP + 7}, {offsets[worst]:+.2f} um)")
    print(f"floorplan: crossover taps {low:.2f} to {high:.2f} um above the array's centre")
    plot(boxes, tree_box, macro, crossovers, inputs, options.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
