"""The side-input vector of every arc: one table drives the characterisation,
the arc re-simulation check and the Liberty header, so they cannot disagree.

``TABLE[cell][arc key]`` is the state each arc is characterised in, one
token per true input (``arcs`` explains the tokens).  Where an arc has more
than one legal state (``arcs.candidate_arcs``), the table holds the worst:
the one with the largest delay summed over three points of the typ grid
(``screen.py``, which also rewrites this table: ``make arc-vectors``).  The
number of legal states is recorded beside each vector, and a test checks
that each entry is still legal and still the worst.
"""
from __future__ import annotations

from ..cells import Cell
from .arcs import Arc, ArcError, candidate_arcs, format_vector, parse_vector

# (vector, legal states) per arc; written by `make arc-vectors`.
# --- TABLE (generated) ---
TABLE: dict[str, dict[str, tuple[str, int]]] = {
    'wp_d3l_g_1': {
        'A_G_rise': ('A=rise B=1', 1),
        'A_G_fall': ('A=fall B=early', 2),
        'B_G_rise': ('A=1 B=rise', 1),
    },
    'wp_d3l_gg_1': {
        'GIK_G_rise': ('GIK=rise PIK=0 GKJ=1', 3),
        'GIK_G_fall': ('GIK=fall PIK=0 GKJ=with', 6),
        'PIK_G_rise': ('GIK=0 PIK=rise GKJ=1', 1),
        'PIK_G_fall': ('GIK=early PIK=fall GKJ=early', 5),
        'GKJ_G_rise': ('GIK=0 PIK=1 GKJ=rise', 1),
    },
    'wp_d3l_gg_2': {
        'GIK_G_rise': ('GIK=rise PIK=0 GKJ=1', 3),
        'GIK_G_fall': ('GIK=fall PIK=0 GKJ=with', 6),
        'PIK_G_rise': ('GIK=0 PIK=rise GKJ=1', 1),
        'PIK_G_fall': ('GIK=early PIK=fall GKJ=early', 5),
        'GKJ_G_rise': ('GIK=0 PIK=1 GKJ=rise', 1),
    },
    'wp_d3l_gp_1': {
        'PIK_P_rise': ('PIK=rise PKJ=1', 1),
        'PIK_P_fall': ('PIK=fall PKJ=early', 2),
        'PKJ_P_rise': ('PIK=1 PKJ=rise', 1),
    },
    'wp_d3l_gp_2': {
        'PIK_P_rise': ('PIK=rise PKJ=1', 1),
        'PIK_P_fall': ('PIK=fall PKJ=with', 2),
        'PKJ_P_rise': ('PIK=1 PKJ=rise', 1),
    },
    'wp_d3l_p_1': {
        'A_P_rise': ('A=rise B=0', 1),
        'A_P_fall': ('A=fall B=0', 1),
        'B_P_rise': ('A=0 B=rise', 1),
        'B_P_fall': ('A=0 B=fall', 1),
    },
    'wp_dom_clkinv_1': {
        'A_Y_rise': ('A=fall', 1),
        'A_Y_fall': ('A=rise', 1),
    },
    'wp_dom_clkinv_2': {
        'A_Y_rise': ('A=fall', 1),
        'A_Y_fall': ('A=rise', 1),
    },
    'wp_dom_clkinv_4': {
        'A_Y_rise': ('A=fall', 1),
        'A_Y_fall': ('A=rise', 1),
    },
    'wp_dom_clkinv_8': {
        'A_Y_rise': ('A=fall', 1),
        'A_Y_fall': ('A=rise', 1),
    },
    'wp_dom_g_1': {
        'CLK_G_rise': ('CLK=rise A=1 B=1', 1),
        'CLK_G_fall': ('CLK=fall A=1 B=1', 1),
        'A_G_rise': ('CLK=1 A=rise B=1', 1),
        'B_G_rise': ('CLK=1 A=1 B=rise', 1),
    },
    'wp_dom_gg_1': {
        'CLK_G_rise': ('CLK=rise GIK=0 PIK=1 GKJ=1', 5),
        'CLK_G_fall': ('CLK=fall GIK=1 PIK=1 GKJ=1', 5),
        'GIK_G_rise': ('CLK=1 GIK=rise PIK=1 GKJ=0', 3),
        'PIK_G_rise': ('CLK=1 GIK=0 PIK=rise GKJ=1', 1),
        'GKJ_G_rise': ('CLK=1 GIK=0 PIK=1 GKJ=rise', 1),
    },
    'wp_dom_gg_2': {
        'CLK_G_rise': ('CLK=rise GIK=0 PIK=1 GKJ=1', 5),
        'CLK_G_fall': ('CLK=fall GIK=1 PIK=1 GKJ=1', 5),
        'GIK_G_rise': ('CLK=1 GIK=rise PIK=1 GKJ=0', 3),
        'PIK_G_rise': ('CLK=1 GIK=0 PIK=rise GKJ=1', 1),
        'GKJ_G_rise': ('CLK=1 GIK=0 PIK=1 GKJ=rise', 1),
    },
    'wp_dom_gp_1': {
        'CLK_P_rise': ('CLK=rise PIK=1 PKJ=1', 1),
        'CLK_P_fall': ('CLK=fall PIK=1 PKJ=1', 1),
        'PIK_P_rise': ('CLK=1 PIK=rise PKJ=1', 1),
        'PKJ_P_rise': ('CLK=1 PIK=1 PKJ=rise', 1),
    },
    'wp_dom_gp_2': {
        'CLK_P_rise': ('CLK=rise PIK=1 PKJ=1', 1),
        'CLK_P_fall': ('CLK=fall PIK=1 PKJ=1', 1),
        'PIK_P_rise': ('CLK=1 PIK=rise PKJ=1', 1),
        'PKJ_P_rise': ('CLK=1 PIK=1 PKJ=rise', 1),
    },
    'wp_dom_p_1': {
        'CLK_P_rise': ('CLK=rise A=0 B=1', 2),
        'CLK_P_fall': ('CLK=fall A=0 B=1', 2),
        'A_P_rise': ('CLK=1 A=rise B=0', 1),
        'B_P_rise': ('CLK=1 A=0 B=rise', 1),
    },
    'wp_oe_g_1': {
        'A_G_rise': ('A=rise B=1', 1),
        'A_G_fall': ('A=fall B=early', 2),
        'B_G_rise': ('A=1 B=rise', 1),
    },
    'wp_oe_gg_even_1': {
        'GIK_G_rise': ('GIK=rise PIK=1 GKJ=0 GIX=0 PIX=1', 8),
        'PIK_G_rise': ('GIK=0 PIK=rise GKJ=1 GIX=0 PIX=1', 1),
        'GKJ_G_rise': ('GIK=0 PIK=1 GKJ=rise GIX=0 PIX=1', 1),
        'GIX_G_rise': ('GIK=1 PIK=0 GKJ=1 GIX=rise PIX=0', 2),
        'GIX_G_fall': ('GIK=1 PIK=1 GKJ=with GIX=fall PIX=early', 12),
        'PIX_G_rise': ('GIK=0 PIK=1 GKJ=1 GIX=0 PIX=rise', 5),
        'PIX_G_fall': ('GIK=1 PIK=1 GKJ=with GIX=early PIX=fall', 19),
    },
    'wp_oe_gg_even_2': {
        'GIK_G_rise': ('GIK=rise PIK=0 GKJ=0 GIX=1 PIX=0', 8),
        'PIK_G_rise': ('GIK=0 PIK=rise GKJ=1 GIX=0 PIX=1', 1),
        'GKJ_G_rise': ('GIK=0 PIK=1 GKJ=rise GIX=0 PIX=1', 1),
        'GIX_G_rise': ('GIK=1 PIK=0 GKJ=1 GIX=rise PIX=0', 2),
        'GIX_G_fall': ('GIK=1 PIK=1 GKJ=with GIX=fall PIX=early', 12),
        'PIX_G_rise': ('GIK=0 PIK=1 GKJ=1 GIX=0 PIX=rise', 5),
        'PIX_G_fall': ('GIK=1 PIK=1 GKJ=with GIX=0 PIX=fall', 19),
    },
    'wp_oe_gg_first_1': {
        'GIK_G_rise': ('GIK=rise PIK=0 GKJ=1', 3),
        'GIK_G_fall': ('GIK=fall PIK=0 GKJ=with', 6),
        'PIK_G_rise': ('GIK=0 PIK=rise GKJ=1', 1),
        'PIK_G_fall': ('GIK=early PIK=fall GKJ=early', 5),
        'GKJ_G_rise': ('GIK=0 PIK=1 GKJ=rise', 1),
    },
    'wp_oe_gg_first_2': {
        'GIK_G_rise': ('GIK=rise PIK=0 GKJ=0', 3),
        'GIK_G_fall': ('GIK=fall PIK=0 GKJ=with', 6),
        'PIK_G_rise': ('GIK=0 PIK=rise GKJ=1', 1),
        'PIK_G_fall': ('GIK=early PIK=fall GKJ=early', 5),
        'GKJ_G_rise': ('GIK=0 PIK=1 GKJ=rise', 1),
    },
    'wp_oe_gg_odd_1': {
        'GIK_G_rise': ('GIK=rise PIK=1 GKJ=0 GIX=1 PIX=1', 8),
        'PIK_G_rise': ('GIK=0 PIK=rise GKJ=1 GIX=0 PIX=1', 1),
        'GKJ_G_rise': ('GIK=0 PIK=1 GKJ=rise GIX=0 PIX=1', 1),
        'GIX_G_fall': ('GIK=early PIK=with GKJ=early GIX=fall PIX=early', 24),
        'PIX_G_fall': ('GIK=early PIK=with GKJ=early GIX=early PIX=fall', 40),
    },
    'wp_oe_gg_odd_2': {
        'GIK_G_rise': ('GIK=rise PIK=0 GKJ=0 GIX=1 PIX=0', 8),
        'PIK_G_rise': ('GIK=0 PIK=rise GKJ=1 GIX=0 PIX=1', 1),
        'GKJ_G_rise': ('GIK=0 PIK=1 GKJ=rise GIX=0 PIX=1', 1),
        'GIX_G_fall': ('GIK=with PIK=with GKJ=with GIX=fall PIX=early', 24),
        'PIX_G_fall': ('GIK=with PIK=with GKJ=with GIX=0 PIX=fall', 40),
    },
    'wp_oe_gp_even_1': {
        'PIK_P_rise': ('PIK=rise PKJ=1 PIX=1', 1),
        'PKJ_P_rise': ('PIK=1 PKJ=rise PIX=1', 1),
        'PIX_P_rise': ('PIK=1 PKJ=1 PIX=rise', 1),
        'PIX_P_fall': ('PIK=1 PKJ=1 PIX=fall', 1),
    },
    'wp_oe_gp_even_2': {
        'PIK_P_rise': ('PIK=rise PKJ=1 PIX=1', 1),
        'PKJ_P_rise': ('PIK=1 PKJ=rise PIX=1', 1),
        'PIX_P_rise': ('PIK=1 PKJ=1 PIX=rise', 1),
        'PIX_P_fall': ('PIK=1 PKJ=1 PIX=fall', 1),
    },
    'wp_oe_gp_first_1': {
        'PIK_P_rise': ('PIK=rise PKJ=1', 1),
        'PIK_P_fall': ('PIK=fall PKJ=early', 2),
        'PKJ_P_rise': ('PIK=1 PKJ=rise', 1),
    },
    'wp_oe_gp_first_2': {
        'PIK_P_rise': ('PIK=rise PKJ=1', 1),
        'PIK_P_fall': ('PIK=fall PKJ=with', 2),
        'PKJ_P_rise': ('PIK=1 PKJ=rise', 1),
    },
    'wp_oe_gp_odd_1': {
        'PIK_P_rise': ('PIK=rise PKJ=1 PIX=1', 1),
        'PKJ_P_rise': ('PIK=1 PKJ=rise PIX=1', 1),
        'PIX_P_fall': ('PIK=with PKJ=early PIX=fall', 4),
    },
    'wp_oe_gp_odd_2': {
        'PIK_P_rise': ('PIK=rise PKJ=1 PIX=1', 1),
        'PKJ_P_rise': ('PIK=1 PKJ=rise PIX=1', 1),
        'PIX_P_fall': ('PIK=with PKJ=with PIX=fall', 4),
    },
    'wp_oe_p_1': {
        'A_P_rise': ('A=rise B=0', 1),
        'A_P_fall': ('A=fall B=0', 1),
        'B_P_rise': ('A=0 B=rise', 1),
        'B_P_fall': ('A=0 B=fall', 1),
    },
    'wp_st_buf_1': {
        'A_X_rise': ('A=rise', 1),
        'A_X_fall': ('A=fall', 1),
    },
    'wp_st_bufdual_1': {
        'A_X_rise': ('A=rise', 1),
        'A_X_fall': ('A=fall', 1),
        'A_XN_rise': ('A=fall', 1),
        'A_XN_fall': ('A=rise', 1),
    },
    'wp_st_xor2_1': {
        'A_Y_rise_nB': ('A=rise B=0', 1),
        'A_Y_fall_nB': ('A=fall B=0', 1),
        'A_Y_rise_B': ('A=fall B=1', 1),
        'A_Y_fall_B': ('A=rise B=1', 1),
        'B_Y_rise_nA': ('A=0 B=rise', 1),
        'B_Y_fall_nA': ('A=0 B=fall', 1),
        'B_Y_rise_A': ('A=1 B=fall', 1),
        'B_Y_fall_A': ('A=1 B=rise', 1),
    },
    'wp_st_xor2_2': {
        'A_Y_rise_nB': ('A=rise B=0', 1),
        'A_Y_fall_nB': ('A=fall B=0', 1),
        'A_Y_rise_B': ('A=fall B=1', 1),
        'A_Y_fall_B': ('A=rise B=1', 1),
        'B_Y_rise_nA': ('A=0 B=rise', 1),
        'B_Y_fall_nA': ('A=0 B=fall', 1),
        'B_Y_rise_A': ('A=1 B=fall', 1),
        'B_Y_fall_A': ('A=1 B=rise', 1),
    },
    'wp_st_xor2_4': {
        'A_Y_rise_nB': ('A=rise B=0', 1),
        'A_Y_fall_nB': ('A=fall B=0', 1),
        'A_Y_rise_B': ('A=fall B=1', 1),
        'A_Y_fall_B': ('A=rise B=1', 1),
        'B_Y_rise_nA': ('A=0 B=rise', 1),
        'B_Y_fall_nA': ('A=0 B=fall', 1),
        'B_Y_rise_A': ('A=1 B=fall', 1),
        'B_Y_fall_A': ('A=1 B=rise', 1),
    },
}
# --- end TABLE ---


def cell_arcs(c: Cell) -> list[Arc]:
    """The cell's arcs, each with its vector from ``TABLE``."""
    entries = TABLE.get(c.name, {})
    out = []
    for arc, states in candidate_arcs(c):
        if arc.key not in entries:
            raise ArcError(f"{c.name}: arc {arc.key} has no vector in liberty/vectors.py "
                           f"TABLE; run make arc-vectors")
        arc.vector = parse_vector(c, entries[arc.key][0])
        out.append(arc)
    return out


def legal_count(c: Cell, key: str) -> int:
    return TABLE[c.name][key][1]


def stale(c: Cell) -> list[str]:
    """Entries that are not a legal state of their arc, or count the states wrongly."""
    bad = []
    entries = TABLE.get(c.name, {})
    arcs = candidate_arcs(c)
    for arc, states in arcs:
        entry = entries.get(arc.key)
        legal = [format_vector(c, s) for s in states]
        if entry is None or entry[0] not in legal or entry[1] != len(states):
            bad.append(f"{c.name} {arc.key}: {entry} (legal: {len(states)})")
    extra = set(entries) - {a.key for a, _ in arcs}
    bad += [f"{c.name} {k}: no such arc" for k in sorted(extra)]
    return bad
