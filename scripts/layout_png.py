"""Picture of a GDS layout, all hierarchy levels shown"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def render(source, target, size=800, layers=None):
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise FileNotFoundError(f"layout_png: no layout at {source}")
    layout = db.Layout()
    layout.read(str(source))
    if layout.top_cell() is None:
        raise ValueError(f"layout_png: {source} holds no single top cell")

    view = lay.LayoutView()
    view.load_layout(str(source), True)
    if layers is not None:
        view.load_layer_props(str(layers))
    view.add_missing_layers()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), size, size)
    box = layout.top_cell().dbbox()
    print(f"layout_png: {layout.top_cell().name} {box.width():.2f} um x {box.height():.2f} um to {target}",
          file=sys.stderr)
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--size", type=int, default=800)
    parser.add_argument("--layers", help="KLayout layer properties (.lyp)")
    args = parser.parse_args(argv)
    try:
        render(args.source, args.target, args.size, args.layers)
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()
