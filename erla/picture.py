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


if __name__ == "__main__":
    import sys
    print(png(Path(sys.argv[1]), Path(sys.argv[2])))
