"""The prefix trees the generator builds, by short name (``TREE=`` of ``make adder``)."""
from __future__ import annotations

from typing import Callable

from .brent_kung import brent_kung
from .han_carlson import han_carlson
from .kogge_stone import kogge_stone
from .prefix import Tree

TREES: dict[str, Callable[[int, str], Tree]] = {
    "ks": kogge_stone, "bk": brent_kung, "hc": han_carlson}
NAMES = {"ks": "Kogge-Stone", "bk": "Brent-Kung", "hc": "Han-Carlson"}


def build_tree(kind: str, n: int, style: str) -> Tree:
    try:
        make = TREES[kind]
    except KeyError:
        raise ValueError(f"unknown tree '{kind}'; use one of {', '.join(TREES)}") from None
    return make(n, style)
