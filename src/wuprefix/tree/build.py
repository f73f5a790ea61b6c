"""``make adders``: cell models, dynamic adder netlists and the static reference.

Writes into one folder: ``wp_cells.v`` (models of every catalogue cell),
``ks<n>_<style>.v`` for each width and style, ``ks<n>_static.v`` (Yosys).
``simulate`` runs the Icarus benches of a set of written adders in parallel
(each bench is a separate vvp process, so threads only wait on them).
"""
from __future__ import annotations

import argparse
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from . import models, sim, static_ref
from .kogge_stone import kogge_stone
from .prefix import STYLES
from .verilog import adder_verilog, module_name

WIDTHS = (8, 16, 32, 64)
KINDS = STYLES + ("static",)
MODELS = "wp_cells.v"


@dataclass(frozen=True)
class Adder:
    n: int
    kind: str          # a style, or "static"
    netlist: Path

    @property
    def top(self) -> str:
        return module_name(self.n, self.kind)

    def sources(self) -> list[Path]:
        if self.kind == "static":
            return static_ref.cell_models() + [self.netlist]
        return [self.netlist.parent / MODELS, self.netlist]


def write_dynamic(n: int, style: str, outdir: Path) -> Adder:
    path = outdir / f"{module_name(n, style)}.v"
    path.write_text(adder_verilog(kogge_stone(n, style)))
    return Adder(n, style, path)


def write_all(outdir: Path, widths=WIDTHS) -> list[Adder]:
    outdir.mkdir(parents=True, exist_ok=True)
    models.write(outdir / MODELS)
    adders = [write_dynamic(n, s, outdir) for n in widths for s in STYLES]
    for n in widths:
        top = module_name(n, "static")
        adders.append(Adder(n, "static", static_ref.synthesize(n, outdir, top).netlist))
    return adders


def write_vectors(widths, folder: Path) -> dict[int, Path | None]:
    """None (exhaustive) at 8 bits and below; a seeded random + corner file above."""
    return {n: None if n <= 8 else sim.write_vectors(n, folder / f"tree_vectors_{n}.txt")
            for n in sorted(set(widths))}


def simulate(adders: list[Adder], workdir: Path, vectors: Path) -> dict[Adder, sim.Result]:
    files = write_vectors([a.n for a in adders], vectors)   # before the threads share them

    def one(a: Adder) -> sim.Result:
        return sim.simulate(a.sources(), a.top, a.n, a.kind == "dom", workdir / a.top,
                            files[a.n])
    with ThreadPoolExecutor(max_workers=8) as pool:
        return dict(zip(adders, pool.map(one, adders)))


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("outdir", nargs="?", type=Path, default=kit.BUILD / "adders")
    args = ap.parse_args(argv)
    for a in write_all(args.outdir):
        print(a.netlist)


if __name__ == "__main__":
    main()
