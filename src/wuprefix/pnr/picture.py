"""A small PNG of a routed block: the top cell's routing (Metal2..Metal5 and
their vias, kit colours) on white; cells and power stripes left out."""
from __future__ import annotations

from pathlib import Path

import klayout.lay as lay

from .. import kit

SHOWN = ("Metal2", "Metal3", "Metal4", "Metal5", "Via1", "Via2", "Via3", "Via4")
PIXELS = 640


def _visible(lp) -> bool:
    return lp.name in {f"{name}.drawing" for name in SHOWN}


def render(gds: Path, png: Path) -> Path:
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit.layer_properties()))
    for key, value in (("inst-visible", "false"), ("text-visible", "false"),
                       ("grid-visible", "false"), ("background-color", "#ffffff")):
        view.set_config(key, value)
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = _visible(lp)
        it.next()
    view.max_hier_levels = 1        # the top's routing, its vias; cells left out
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), PIXELS, PIXELS)
    return png
