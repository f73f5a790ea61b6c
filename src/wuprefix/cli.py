"""Entry-point wrapper: expected errors print one clear line and exit 2.

It imports only ``errors``: the modules whose ``main`` it wraps import it,
never the reverse.
"""
from __future__ import annotations

import sys
from typing import Callable

from .errors import (KitError, RuleError, SizingError, UnknownCellError, UnmetFormatError,
                     WidthUnitsError)

EXPECTED = (KitError, UnknownCellError, WidthUnitsError, RuleError, UnmetFormatError,
            SizingError, FileNotFoundError)


def run(main: Callable[[list[str]], int]) -> None:
    try:
        sys.exit(main(sys.argv))
    except EXPECTED as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(2)
