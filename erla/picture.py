"""PNG pictures of layouts (klayout.lay LayoutView with the kit's layer colours)."""
from __future__ import annotations

from pathlib import Path

import klayout.lay as lay

from . import kit


def png(gds: Path, out: Path, cell: str | None = None, width: int = 800, height: int = 900) -> Path:
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.1")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit.path("lyp")))
    if cell:
        view.select_cell_path([view.cellview(0).layout().cell(cell).cell_index()], 0)
    view.max_hier()
    view.zoom_fit()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    return out


@kit.cli
def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m erla.picture", description="PNG of a GDS layout")
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--cell")
    a = ap.parse_args(argv)
    kit.kit_dir()                 # the kit's layer colours: stop first without it
    print(png(Path(a.gds), Path(a.png), a.cell))
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
