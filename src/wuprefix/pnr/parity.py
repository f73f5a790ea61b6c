"""Row parity: every instance's supply rails lie on the block's rails of the
same supply.  OpenROAD places a cell declared on its own site on rows of
that site, but it does not check that a double-height cell's VSS edges meet
VSS rails (declared on CoreSite, one lands on flipped rows, VDD on VSS).

Rails of the block come from its CoreSite rows: a row in R0 has VSS at its
bottom and VDD at its top, a flipped row (MX) the reverse.  A cell of k row
heights has rails at every row boundary it spans: single-height cells (the
kit's, and the project's clock inverters and buffers on CoreSite) VSS at the
bottom in R0/MY and VDD at the bottom in MX/R180; the project's
double-height cells VSS at both edges and VDD in the middle, in any
orientation (their LEF says SYMMETRY X Y).
"""
from __future__ import annotations

FLIPPED = {"MX", "R180"}
EPS = 1e-3


def block_rails(rows: list[dict], site: str) -> dict[float, str]:
    rails: dict[float, str] = {}
    problems = []
    for r in rows:
        if r["site"] != site:
            continue
        low, high = ("VDD", "VSS") if r["orient"] in FLIPPED else ("VSS", "VDD")
        for y, rail in ((r["y"], low), (round(r["y"] + r["height"], 4), high)):
            if rails.setdefault(y, rail) != rail:
                problems.append(y)
    if problems:
        raise ValueError(f"rows disagree on the rail at y = {sorted(set(problems))}")
    return rails


def cell_rails(height: float, row: float, orient: str) -> list[tuple[float, str]]:
    """(offset from the cell's bottom, supply) of every rail the cell carries."""
    k = round(height / row)
    if abs(k * row - height) > EPS or k < 1:
        raise ValueError(f"cell height {height} is not a whole number of rows of {row}")
    if k == 1:
        low, high = ("VDD", "VSS") if orient in FLIPPED else ("VSS", "VDD")
        return [(0.0, low), (row, high)]
    # Project cells: VSS on the edges and every other boundary, VDD between.
    return [(j * row, "VSS" if j % 2 == 0 else "VDD") for j in range(k + 1)]


def check(rows: list[dict], insts: dict[str, dict], site: str = "CoreSite") -> list[str]:
    """Problems with the rails of every placed instance, by name."""
    heights = {r["height"] for r in rows if r["site"] == site}
    if len(heights) != 1:
        raise ValueError(f"no single {site} row height in {sorted(heights)}")
    row = heights.pop()
    rails = block_rails(rows, site)
    problems = []
    for name, inst in sorted(insts.items()):
        for dy, want in cell_rails(inst["height"], row, inst["orient"]):
            y = round(inst["y"] + dy, 4)
            have = next((v for k, v in rails.items() if abs(k - y) < EPS), None)
            if have != want:
                problems.append(f"{name} ({inst['master']}, {inst['orient']} at y={inst['y']}): "
                                f"its {want} rail at y={y} lies on "
                                f"{have + ' rail' if have else 'no rail'}")
                break           # one line per instance: its lowest wrong rail
    return problems
