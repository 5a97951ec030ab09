"""doc/plots/logic-layout.png from the routed logic's GDS in a flow run folder (run by
$PYTHON_EXE, which has the klayout module).

Layers are picked by their GDS layer and datatype: the platform's layer properties name them
"19 / 0 M1 drawing", and a pick by a name's start ("M1") hid every layer and drew a blank image
(the design notes, the logic's flow)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
NICK = "ruftxsynth_logic"

# What a chip team looks at: the routing metals M1-M7 (vias left out: at this scale they blacken
# the plot), the cells' outlines (BOUNDARY 100/0) and the die (235/x). The cells' inner layers (fins, gates, active,
# LIG/LISD) and the fill's cells would cover the wiring at this scale. The platform's layer
# properties (asap7.lyp) colour them in pastels near white, unreadable on a white page, so the
# plot draws them in its own colours: (layer, datatype, name, colour, dither pattern; 0 solid).
SHOW = [
    (100, 0, "BOUNDARY", 0xb0b0b0, 1), (235, 0, "die", 0x000000, 1), (235, 5, "die", 0x000000, 1),
    (19, 0, "M1", 0x4060ff, 0), (20, 0, "M2", 0xe03030, 0), (30, 0, "M3", 0x20a040, 0),
    (40, 0, "M4", 0xff9900, 0), (50, 0, "M5", 0x9040c0, 0), (60, 0, "M6", 0x00a0a0, 0),
    (70, 0, "M7", 0x806040, 0),
]
PIXELS = 900  # a 59 um die at 900 px: 66 nm a pixel, about 230 kB as PNG


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "sim", "flow")
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "plots", "logic-layout.png")
    # the title names the run that made the GDS, e.g. RUN_NAME="flow-a, commit 24a5313"
    title = "synth_logic routed (ORFS asap7), " + os.environ.get("RUN_NAME", run)
    gds = None
    for base, _, files in os.walk(run):
        if "6_final.gds" in files and os.sep + NICK + os.sep in base + os.sep:
            gds = os.path.join(base, "6_final.gds")
    if gds is None:
        sys.exit(f"plot_layout: no 6_final.gds of {NICK} under {run}")
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, name, colour, dither in SHOW:
        node = lay.LayerPropertiesNode()
        node.source = f"{name} {layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.visible = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    shown = len(SHOW)
    # the title: a text on a layer of its own above the die, in the view only (no file is written)
    cv = view.active_cellview()
    die = cv.cell.dbbox()
    tl = cv.layout().layer(db.LayerInfo(1000, 0, "title"))
    cv.cell.shapes(tl).insert(db.DText(title, db.DTrans(db.DVector(die.left, die.top + 1.0)),
                                       die.width() / 70, 0))
    node = lay.LayerPropertiesNode()
    node.source = "title 1000/0@1"
    node.frame_color = 0x000000
    node.fill_color = 0x000000
    view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "0")
    view.set_config("default-text-size", "1")
    view.set_config("apply-text-trans", "true")
    view.zoom_box(db.DBox(die.left - 1, die.bottom - 1, die.right + 1, die.top + die.height() / 20 + 1.5))
    os.makedirs(os.path.dirname(out), exist_ok=True)
    # colour, not monochrome: a monochrome image of white-background layers is blank
    view.save_image_with_options(out, PIXELS, PIXELS, 0, 0, 0, db.DBox(), False)
    top = cv.cell
    box = die
    size = os.path.getsize(out)
    print(f"plot_layout: {out} ({size} bytes, {shown} layers shown) from {gds}, "
          f"top cell {top.name} {box.width():.2f} x {box.height():.2f} um")
    if size < 20000:
        sys.exit(f"plot_layout: {out} is {size} bytes, too small to show a routed block")


if __name__ == "__main__":
    main()
