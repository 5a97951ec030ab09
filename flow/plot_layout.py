"""doc/plots/logic-layout.png from the routed logic's GDS in a flow run folder (run by
$PYTHON_EXE, which has the klayout module)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
NICK = "ruftxsynth_logic"


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "sim", "flow")
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "plots", "logic-layout.png")
    gds = None
    for base, _, files in os.walk(run):
        if "6_final.gds" in files and os.sep + NICK + os.sep in base + os.sep:
            gds = os.path.join(base, "6_final.gds")
    if gds is None:
        sys.exit(f"plot_layout: no 6_final.gds of {NICK} under {run}")
    lyp = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "asap7",
                       "KLayout", "asap7.lyp")
    if not os.path.isfile(lyp):
        sys.exit(f"plot_layout: no layer properties {lyp}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    # Cells' inner layers and the fill hide the wiring: show the metals, vias and the outline
    keep = ("M1", "M2", "M3", "M4", "M5", "M6", "V1", "V2", "V3", "V4", "V5", "BOUNDARY")
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        name = node.name or node.source
        node.visible = any(name.upper().startswith(k) for k in keep)
        view.set_layer_properties(it, node)
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    os.makedirs(os.path.dirname(out), exist_ok=True)
    view.save_image_with_options(out, 720, 720, 0, 0, 0, db.DBox(), True)
    print(f"plot_layout: {out} ({os.path.getsize(out)} bytes) from {gds}")


if __name__ == "__main__":
    main()
