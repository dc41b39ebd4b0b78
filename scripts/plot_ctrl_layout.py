# Draw doc/korq_ctrl_layout.png from the routed korq_ctrl GDS (make ctrl-flow)
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from plot_layout import draw  # noqa: E402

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
    # Save a small picture, about 10 pixels per micron
    draw(gds, PNG, SHOWN, 700, 700, "plot_ctrl_layout")


if __name__ == "__main__":
    main()
