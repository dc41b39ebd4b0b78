# Draw doc/korq_ota_layout.png from build/gds/korq_ota.gds
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "korq_ota.gds")
PNG = os.path.join(ROOT, "doc", "korq_ota_layout.png")

# Set the layers shown and their colours: (layer, datatype): (colour, dither pattern)
SHOWN = {(64, 20): ("#c8c8c8", 1), (64, 18): ("#a0a0ff", 1), (65, 20): ("#00a000", 5), (65, 44): ("#806000", 5),
         (66, 20): ("#e00000", 5), (68, 20): ("#0040ff", 9), (69, 20): ("#c000c0", 9), (70, 20): ("#008080", 1),
         (71, 20): ("#ff8000", 9), (89, 44): ("#603000", 3)}


def draw(gds, png, shown, width, height, name):
    """Draw the shown layers of gds, lowest first, into a width x height png."""
    print(f"{name}: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, False)
    view.clear_layers()
    # Add one entry for each shown layer, drawn in order
    for (layer, datatype), (colour, dither) in shown.items():
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image_with_options(png, width, height, 1, 1, 0, db.DBox(), False)
    print(f"{name}: wrote {png} ({os.path.getsize(png) // 1024} kB)")


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")
    # Save a small picture, about 10 pixels per micron
    draw(GDS, PNG, SHOWN, 520, 1000, "plot_layout")


if __name__ == "__main__":
    main()
