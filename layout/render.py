"""Render the drawn iq_integrator to a PNG for the docs: render.py GDS PNG"""

import os
import sys

import klayout.db
import klayout.lay

WIDTH_PX = 760
HEIGHT_PX = 960
# label row and margins, in um
LABEL_DEPTH = 30.0
LABEL_PITCH = 16.0
SIDE_MARGIN = 6.0
# KLayout draws its scale bar in the image's bottom-left corner, so the view reaches
# this far under the label row to keep the two apart.
SCALE_BAR_ROOM = 24.0


def pins(layout):
    """{name: (x, y)} of the top cell's labels, in um."""
    found = {}
    top = layout.top_cell()
    for layer in layout.layer_indexes():
        for shape in top.shapes(layer).each():
            if shape.is_text():
                position = shape.text_dpos
                found.setdefault(shape.text_string, (position.x, position.y))
    return found


def spread(targets, pitch):
    """Positions nearest the targets (least squares) that keep their order and at least pitch apart.

    The order-preserving fit is a pool-adjacent-violators pass on target - index * pitch,
    so no two leader lines cross.
    """
    blocks = []
    for index, target in enumerate(targets):
        blocks.append([target - index * pitch, 1])
        while len(blocks) > 1 and blocks[-2][0] > blocks[-1][0]:
            value, count = blocks.pop()
            blocks[-1] = [(blocks[-1][0] * blocks[-1][1] + value * count) / (blocks[-1][1] + count),
                          blocks[-1][1] + count]
    positions = []
    for value, count in blocks:
        positions += [value] * count
    return [value + index * pitch for index, value in enumerate(positions)]


def label(view, name, pin, at):
    leader = klayout.lay.Annotation()
    leader.p1 = klayout.db.DPoint(*pin)
    leader.p2 = klayout.db.DPoint(*at)
    leader.style = klayout.lay.Annotation.StyleLine
    leader.outline = klayout.lay.Annotation.OutlineDiag
    leader.fmt = name
    leader.main_position = klayout.lay.Annotation.PositionP2
    leader.main_xalign = klayout.lay.Annotation.AlignCenter
    leader.main_yalign = klayout.lay.Annotation.AlignTop
    view.insert_annotation(leader)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: render.py GDS PNG")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"render.py: no layout at {gds}; run make layout first")

    view = klayout.lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # The pins sit 0.8 to 2 um apart on the bottom edge, so the layout's own texts
    # are hidden and each name is drawn in a row under the cell on a leader line.
    view.set_config("text-visible", "false")
    layout = view.active_cellview().layout()
    found = pins(layout)
    if not found:
        sys.exit(f"render.py: {gds} has no pin labels")
    box = layout.top_cell().dbbox()
    names = sorted(found, key=lambda name: found[name][0])
    row = box.bottom - LABEL_DEPTH
    placed = spread([found[name][0] for name in names], LABEL_PITCH)
    for name, x in zip(names, placed):
        label(view, name, found[name], (x, row))

    # view: the cell and the label row, at the image's aspect ratio
    left = min(box.left, placed[0] - LABEL_PITCH / 2) - SIDE_MARGIN
    right = max(box.right, placed[-1] + LABEL_PITCH / 2) + SIDE_MARGIN
    bottom = row - SCALE_BAR_ROOM
    top = box.top + SIDE_MARGIN
    height = max(top - bottom, (right - left) * HEIGHT_PX / WIDTH_PX)
    view.zoom_box(klayout.db.DBox(left, top - height, right, top))

    view.save_image(png, WIDTH_PX, HEIGHT_PX)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"render.py: no image written to {png}")


if __name__ == "__main__":
    main()
