import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "sequencer" / "base" / "6_final.gds"
PNG = ROOT / "doc" / "layout" / "sequencer.png"


def main(gds, png):
    if not gds.is_file():
        sys.exit(f"picture: no routed block at {gds}")
    properties = Path(os.environ.get("KLAYOUT_PATH", "")) / "tech" / "sg13g2.lyp"
    if not properties.is_file():
        sys.exit(f"picture: no layer properties at {properties}")

    # Same layer properties, zoom and pixel width as the drawn blocks' pictures
    view = lay.LayoutView()
    view.load_layout(str(gds), "sg13g2")
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 640, 640)

    if not png.is_file() or png.stat().st_size == 0:
        sys.exit(f"picture: {png} was not written")
    print(f"sequencer: {png} from {gds}")


main(Path(globals().get("gds", GDS)), Path(globals().get("png", PNG)))
