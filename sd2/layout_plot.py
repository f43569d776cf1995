# ============================================================================
# layout_plot.py  PNG plot of a drawn cell from its GDS
# ============================================================================
"""PNG plot of a drawn cell, in two steps.

    $PYTHON_EXE -m sd2.layout_plot render build/layout/sd2_ota.gds build/layout/sd2_ota_raw.png
    python3 -m sd2.layout_plot caption build/layout/sd2_ota_raw.png doc/sd2_ota_layout.png --gds ...

The first step needs the klayout module, the second matplotlib.
"""

import argparse
import os
import sys
import textwrap


def kit_layer_properties():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise SystemExit(f"error: layer properties not found: {path}")
    return path


# ----------------------------------------------------------------------------
# Rendering with KLayout
# ----------------------------------------------------------------------------

def render(gds, png, width):
    import klayout.lay as lay

    if not os.path.isfile(gds):
        raise SystemExit(f"error: no GDS at {gds}; run 'make layout' first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.load_layer_props(kit_layer_properties())
    view.max_hier()
    view.zoom_fit()

    top = view.cellview(index).cell
    box = top.dbbox()
    height = max(1, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)
    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um, "
          f"area {box.width() * box.height():.0f} um2")


# ----------------------------------------------------------------------------
# Caption with matplotlib
# ----------------------------------------------------------------------------

def caption(raw, png, gds, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not os.path.isfile(raw):
        raise SystemExit(f"error: no rendered image at {raw}")
    image = plt.imread(raw)
    rows, cols = image.shape[:2]
    text = f"{title}. Drawn layout, generated from {gds} by sd2/layout_plot.py."
    lines = textwrap.wrap(text, width=max(20, cols // 6))
    margin = 0.15 * len(lines) + 0.1
    height = rows / 100 + margin
    figure = plt.figure(figsize=(cols / 100, height), dpi=100)
    axes = figure.add_axes([0, margin / height, 1, rows / 100 / height])
    axes.imshow(image)
    axes.axis("off")
    figure.text(0.01, 0.05 / height, "\n".join(lines), fontsize=8)
    figure.savefig(png, dpi=100)
    print(f"wrote {png}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG plot of a drawn cell")
    steps = parser.add_subparsers(dest="step", required=True)
    one = steps.add_parser("render")
    one.add_argument("gds")
    one.add_argument("png")
    one.add_argument("--width", type=int, default=800)
    two = steps.add_parser("caption")
    two.add_argument("raw")
    two.add_argument("png")
    two.add_argument("--gds", required=True)
    two.add_argument("--title", default="sd2_ota with its CMFB")
    args = parser.parse_args(argv)

    if args.step == "render":
        render(args.gds, args.png, args.width)
    else:
        caption(args.raw, args.png, args.gds, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
