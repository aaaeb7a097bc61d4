import argparse
import pathlib
import sys

import klayout.lay as lay


def picture(gds, layers, png, width=1600, height=1600):
    for path in (gds, layers):
        if not pathlib.Path(path).is_file():
            raise FileNotFoundError(f"{path}: no such file")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    if not pathlib.Path(png).is_file():
        raise RuntimeError(f"KLayout wrote no {png}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python flow/picture.py", description="Picture of the routed block.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("layers", type=pathlib.Path, help="KLayout layer properties (.lyp)")
    parser.add_argument("png", type=pathlib.Path)
    options = parser.parse_args(argv)
    picture(options.gds, options.layers, options.png)
    print(f"picture: {options.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
