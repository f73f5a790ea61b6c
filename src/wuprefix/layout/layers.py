"""Kit layer names and GDS numbers, read from the kit's ``sg13g2.lyp``."""
from __future__ import annotations

import xml.etree.ElementTree as ET
from functools import lru_cache

from .. import kit


class LayerError(KeyError):
    def __str__(self) -> str:
        return self.args[0]


@lru_cache(maxsize=None)
def table() -> dict[str, tuple[int, int]]:
    """``{"Activ.drawing": (1, 0), "Metal1.pin": (8, 2), ...}``."""
    path = kit.layer_properties()
    out = {}
    for props in ET.parse(path).getroot().iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        out[name] = (int(layer), int(datatype))
    return out


def gds(name: str) -> tuple[int, int]:
    """GDS (layer, datatype) of a kit layer; ``Activ`` means ``Activ.drawing``."""
    full = name if "." in name else f"{name}.drawing"
    try:
        return table()[full]
    except KeyError:
        raise LayerError(f"layer '{full}' is not in {kit.layer_properties()}") from None
