"""Entry-point wrapper: expected errors print one clear line and exit 2."""
from __future__ import annotations

import sys
from typing import Callable

from .cells import UnknownCellError
from .kit import KitError
from .netlists.sizes import WidthUnitsError
from .rules import RuleError

EXPECTED = (KitError, UnknownCellError, WidthUnitsError, RuleError, FileNotFoundError)


def run(main: Callable[[list[str]], int]) -> None:
    try:
        sys.exit(main(sys.argv))
    except EXPECTED as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(2)
