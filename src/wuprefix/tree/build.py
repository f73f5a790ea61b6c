"""``make adders``: cell models, dynamic adder netlists and the static reference.

Writes into one folder: ``wp_cells.v`` (models of every catalogue cell),
``<tree><n>_<style>.v`` for each tree, width and style (Kogge–Stone at 8 to
64 bits, Brent–Kung and Han–Carlson at 8 to 32; ``--drive 2`` writes
``<tree><n>_<style>_d2.v`` with every cell that has it at drive 2, see
``drives``), ``ks<n>_static.v`` (Yosys; ``ks<n>_static_d2.v`` of the kit's
drive-2 cells, ``tree.check``/``make adder STYLE=static DRIVE=2`` only).
``simulate`` runs the Icarus benches of a set of written adders in parallel
(each bench is a separate vvp process, so threads only wait on them).
"""
from __future__ import annotations

import argparse
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from . import models, sim, static_ref
from . import drives
from .prefix import STYLES
from .trees import TREES, build_tree
from .verilog import adder_verilog, module_name

WIDTHS = (8, 16, 32, 64)
MATRIX_WIDTHS = (8, 16, 32)    # every tree; Kogge–Stone also at the paper's 64
KINDS = STYLES + ("static",)
MODELS = "wp_cells.v"


def tree_widths(widths=WIDTHS) -> list[tuple[str, int]]:
    """(tree, n) the generator builds: Kogge–Stone at every width, the others
    at the release matrix's widths."""
    return [(t, n) for t in TREES for n in widths if t == "ks" or n in MATRIX_WIDTHS]


@dataclass(frozen=True)
class Adder:
    n: int
    kind: str          # a style, or "static"
    netlist: Path
    tree: str = "ks"   # the static reference is Yosys's Kogge–Stone
    drive: str | int = drives.DEFAULT   # the dynamic adders' DRIVE (tree.drives)

    @property
    def top(self) -> str:
        if self.kind == "static":
            return module_name(self.n, self.kind, self.tree, static_ref.name_drive(self.drive))
        return module_name(self.n, self.kind, self.tree, self.drive)

    def sources(self) -> list[Path]:
        if self.kind == "static":
            return static_ref.cell_models() + [self.netlist]
        return [self.netlist.parent / MODELS, self.netlist]


def write_dynamic(n: int, style: str, outdir: Path, tree: str = "ks",
                  drive: str | int = drives.DEFAULT) -> Adder:
    drive = drives.parse(drive)
    path = outdir / f"{module_name(n, style, tree, drive)}.v"
    path.write_text(adder_verilog(build_tree(tree, n, style), drive))
    return Adder(n, style, path, tree, drive)


def write_static(n: int, outdir: Path, drive: str | int = drives.DEFAULT) -> Adder:
    """``drive``: the kit drive of its cells (``static_ref.allowed``; auto: 1)."""
    drive = static_ref.name_drive(drive)
    top = module_name(n, "static", drive=drive)
    return Adder(n, "static", static_ref.synthesize(n, outdir, top, drive).netlist, drive=drive)


def write_all(outdir: Path, widths=WIDTHS, drive: str | int = drives.DEFAULT) -> list[Adder]:
    outdir.mkdir(parents=True, exist_ok=True)
    models.write(outdir / MODELS)
    adders = [write_dynamic(n, s, outdir, t, drive) for t, n in tree_widths(widths)
              for s in STYLES]
    return adders + [write_static(n, outdir) for n in widths]


def write_vectors(widths, folder: Path) -> dict[int, Path | None]:
    """None (exhaustive) at 8 bits and below; a seeded random + corner file above."""
    return {n: None if n <= 8 else sim.write_vectors(n, folder / f"tree_vectors_{n}.txt")
            for n in sorted(set(widths))}


def simulate(adders: list[Adder], workdir: Path, vectors: Path,
             jobs: int = int(os.environ.get("JOBS", 8)),
             files: dict[Adder, Path | None] | None = None) -> dict[Adder, sim.Result]:
    """Every adder's bench, ``jobs`` at a time, the longest (exhaustive) first.
    ``files``: a vector file (or None: exhaustive) for some adders, instead of
    the width's default."""
    default = write_vectors([a.n for a in adders], vectors)   # before the threads share them
    chosen = {a: (files or {}).get(a, default[a.n]) for a in adders}

    def one(a: Adder) -> sim.Result:
        return sim.simulate(a.sources(), a.top, a.n, a.kind == "dom", workdir / a.netlist.stem,
                            chosen[a], monitored=a.kind != "static")
    order = sorted(adders, key=lambda a: (chosen[a] is not None, -a.n))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(order, pool.map(one, order)))


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("outdir", nargs="?", type=Path, default=kit.BUILD / "adders")
    ap.add_argument("--drive", default=drives.DEFAULT,
                    help="1 (the default), 2, 4 for all, or auto (each cell by logical effort, tree.drives)")
    args = ap.parse_args(argv)
    for a in write_all(args.outdir, drive=args.drive):
        print(a.netlist)


if __name__ == "__main__":
    main()
