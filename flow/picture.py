#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# picture.py    PNG of a routed top from the flow's image
# ------------------------------------------------------------------------------

import argparse
import io
import sys
from pathlib import Path

from PIL import Image

PLATFORM  = "ihp-sg13g2"
LARGEST   = 300_000
EDGE_PX   = 800


def convert(work, top, png):
    source = work / "reports" / PLATFORM / top / "base" / "final_routing.webp.png"
    if not source.is_file():
        sys.exit(f"picture: {source} is missing")
    image = Image.open(source).convert("RGB")
    image.thumbnail((EDGE_PX, EDGE_PX))

    # A 64-colour palette keeps the routed view under the size limit.
    buffer = io.BytesIO()
    image.quantize(colors=64).save(buffer, format="PNG", optimize=True)
    if buffer.tell() > LARGEST:
        sys.exit(f"picture: {png} would take {buffer.tell()} bytes")
    png.write_bytes(buffer.getvalue())
    print(f"{png}: {image.width} x {image.height} px, {buffer.tell()} bytes")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("work", type=Path, help="the top's run folder (WORK_HOME)")
    parser.add_argument("top")
    parser.add_argument("png", type=Path)
    options = parser.parse_args()
    convert(options.work, options.top, options.png)
