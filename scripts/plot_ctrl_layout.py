# Draw doc/korq_ctrl_layout.png from the routed korq_ctrl GDS (make ctrl-flow)
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "ctrl_flow", "orfs", "results", "sky130hd", "korq_ctrl", "base", "6_final.gds")
PNG = os.path.join(ROOT, "doc", "korq_ctrl_layout.png")

# Set the layers shown and their colours, lowest first: (layer, datatype): (colour, dither pattern)
SHOWN = {(235, 4): ("#808080", 1), (65, 20): ("#00a000", 5), (66, 20): ("#e00000", 5), (67, 20): ("#a0a0ff", 9),
         (68, 20): ("#0040ff", 9), (69, 20): ("#c000c0", 9), (70, 20): ("#008080", 9), (71, 20): ("#ff8000", 9),
         (72, 20): ("#806000", 3)}


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing: run make ctrl-flow first")
    print(f"plot_ctrl_layout: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, False)
    view.clear_layers()
    # Add one entry for each shown layer, drawn in order
    for (layer, datatype), (colour, dither) in SHOWN.items():
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    # Save a small picture, about 10 pixels per micron
    view.save_image_with_options(PNG, 700, 700, 1, 1, 0, db.DBox(), False)
    print(f"plot_ctrl_layout: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
