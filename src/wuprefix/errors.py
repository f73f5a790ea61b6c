"""The project's expected errors, in a module that imports nothing of the project.

The modules that raise them and the command-line wrapper (``cli``) that turns
them into one line and exit status 2 both import from here, so no module
that raises an error has to import the wrapper's module or the reverse.  It
also keeps one class per error when a module runs as ``python -m``: there
``__main__.RuleError`` and ``wuprefix.rules.RuleError`` would otherwise be
two different classes and the wrapper would miss the one raised.
"""
from __future__ import annotations


class KitError(RuntimeError):
    """The kit, or a file the project needs from it, is not where it should be."""


class UnknownCellError(KeyError):
    def __str__(self) -> str:  # KeyError quotes its message; this one reads as prose
        return self.args[0]


class RuleError(KeyError):
    def __str__(self) -> str:
        return self.args[0]


class WidthUnitsError(ValueError):
    pass


class SizingError(ValueError):
    """sizing.json (or a width it should give) is missing or malformed."""


class UnmetFormatError(ValueError):
    """UNMET.md cannot be read as its one table; names the file and line."""
