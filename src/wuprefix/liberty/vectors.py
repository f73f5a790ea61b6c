"""The legal side-input states of every arc: one table drives the
characterisation, the arc re-simulation check and the Liberty header, so they
cannot disagree.

``TABLE[cell][arc key]`` is the tuple of the arc's legal states
(``arcs.candidate_arcs``), one token per true input (``arcs`` explains the
tokens).  Every state is characterised at every point of the grid at every
corner, and each table holds, point by point, the worst over them
(``envelope``); no state is left out, so none has to be proven harmless.
``make arc-vectors`` (``tablegen``) rewrites the table from the catalogue
and the adders' precharge wave; ``cell_arcs`` refuses a table that is not
exactly the legal states (``stale``), so a state cannot be pruned silently.

Not a candidate, because no adder the project builds allows it: an
evaluation arc of an odd/even odd node (GIK, PIK, GKJ rising; gp: PIK, PKJ)
while its precharge inputs GIX, PIX are both still low, i.e. against its
pull-up.  GIK and PIK are computed from GIX, PIX (the dot driving GIK has
them on its GIK, PIK pins; the dot driving PIK has PIX on its PIK pin), so
GIK or PIK rises only after GIX or PIX has, and the series pull-up is off by
then; GKJ moves the output only while PIK is high.  Checked on the netlists
of every tree and width (``tree.netcheck.late_evaluation_errors``,
``tests/test_tree.py``).  One of GIX, PIX still low is legal and is already a
candidate: it is the same edge state as an evaluation where it stays low.
"""
from __future__ import annotations

from ..cells import Cell
from .arcs import Arc, ArcError, candidate_arcs, format_vector, parse_vector

# Every legal state of every arc; written by `make arc-vectors`.
# --- TABLE (generated) ---
TABLE: dict[str, dict[str, tuple[str, ...]]] = {
    'wp_d3l_g_1': {
        'A_G_rise': (
            'A=rise B=1',
        ),
        'A_G_fall': (
            'A=fall B=early',
            'A=fall B=with',
        ),
        'B_G_rise': (
            'A=1 B=rise',
        ),
    },
    'wp_d3l_gg_1': {
        'GIK_G_rise': (
            'GIK=rise PIK=0 GKJ=0',
            'GIK=rise PIK=0 GKJ=1',
            'GIK=rise PIK=1 GKJ=0',
        ),
        'GIK_G_fall': (
            'GIK=fall PIK=0 GKJ=0',
            'GIK=fall PIK=0 GKJ=early',
            'GIK=fall PIK=0 GKJ=with',
            'GIK=fall PIK=early GKJ=0',
            'GIK=fall PIK=early GKJ=early',
            'GIK=fall PIK=early GKJ=with',
        ),
        'PIK_G_rise': (
            'GIK=0 PIK=rise GKJ=1',
        ),
        'PIK_G_fall': (
            'GIK=0 PIK=fall GKJ=early',
            'GIK=0 PIK=fall GKJ=with',
            'GIK=early PIK=fall GKJ=0',
            'GIK=early PIK=fall GKJ=early',
            'GIK=early PIK=fall GKJ=with',
        ),
        'GKJ_G_rise': (
            'GIK=0 PIK=1 GKJ=rise',
        ),
    },
    'wp_d3l_gg_2': {
        'GIK_G_rise': (
            'GIK=rise PIK=0 GKJ=0',
            'GIK=rise PIK=0 GKJ=1',
            'GIK=rise PIK=1 GKJ=0',
        ),
        'GIK_G_fall': (
            'GIK=fall PIK=0 GKJ=0',
            'GIK=fall PIK=0 GKJ=early',
            'GIK=fall PIK=0 GKJ=with',
            'GIK=fall PIK=early GKJ=0',
            'GIK=fall PIK=early GKJ=early',
            'GIK=fall PIK=early GKJ=with',
        ),
        'PIK_G_rise': (
            'GIK=0 PIK=rise GKJ=1',
        ),
        'PIK_G_fall': (
            'GIK=0 PIK=fall GKJ=early',
            'GIK=0 PIK=fall GKJ=with',
            'GIK=early PIK=fall GKJ=0',
            'GIK=early PIK=fall GKJ=early',
            'GIK=early PIK=fall GKJ=with',
        ),
        'GKJ_G_rise': (
            'GIK=0 PIK=1 GKJ=rise',
        ),
    },
    'wp_d3l_gp_1': {
        'PIK_P_rise': (
            'PIK=rise PKJ=1',
        ),
        'PIK_P_fall': (
            'PIK=fall PKJ=early',
            'PIK=fall PKJ=with',
        ),
        'PKJ_P_rise': (
            'PIK=1 PKJ=rise',
        ),
    },
    'wp_d3l_gp_2': {
        'PIK_P_rise': (
            'PIK=rise PKJ=1',
        ),
        'PIK_P_fall': (
            'PIK=fall PKJ=early',
            'PIK=fall PKJ=with',
        ),
        'PKJ_P_rise': (
            'PIK=1 PKJ=rise',
        ),
    },
    'wp_d3l_p_1': {
        'A_P_rise': (
            'A=rise B=0',
        ),
        'A_P_fall': (
            'A=fall B=0',
        ),
        'B_P_rise': (
            'A=0 B=rise',
        ),
        'B_P_fall': (
            'A=0 B=fall',
        ),
    },
    'wp_d3l_p_2': {
        'A_P_rise': (
            'A=rise B=0',
        ),
        'A_P_fall': (
            'A=fall B=0',
        ),
        'B_P_rise': (
            'A=0 B=rise',
        ),
        'B_P_fall': (
            'A=0 B=fall',
        ),
    },
    'wp_dom_clkinv_1': {
        'A_Y_rise': (
            'A=fall',
        ),
        'A_Y_fall': (
            'A=rise',
        ),
    },
    'wp_dom_clkinv_2': {
        'A_Y_rise': (
            'A=fall',
        ),
        'A_Y_fall': (
            'A=rise',
        ),
    },
    'wp_dom_clkinv_4': {
        'A_Y_rise': (
            'A=fall',
        ),
        'A_Y_fall': (
            'A=rise',
        ),
    },
    'wp_dom_clkinv_8': {
        'A_Y_rise': (
            'A=fall',
        ),
        'A_Y_fall': (
            'A=rise',
        ),
    },
    'wp_dom_g_1': {
        'CLK_G_rise': (
            'CLK=rise A=1 B=1',
        ),
        'CLK_G_fall': (
            'CLK=fall A=1 B=1',
        ),
        'A_G_rise': (
            'CLK=1 A=rise B=1',
        ),
        'B_G_rise': (
            'CLK=1 A=1 B=rise',
        ),
    },
    'wp_dom_gg_1': {
        'CLK_G_rise': (
            'CLK=rise GIK=0 PIK=1 GKJ=1',
            'CLK=rise GIK=1 PIK=0 GKJ=0',
            'CLK=rise GIK=1 PIK=0 GKJ=1',
            'CLK=rise GIK=1 PIK=1 GKJ=0',
            'CLK=rise GIK=1 PIK=1 GKJ=1',
        ),
        'CLK_G_fall': (
            'CLK=fall GIK=0 PIK=1 GKJ=1',
            'CLK=fall GIK=1 PIK=0 GKJ=0',
            'CLK=fall GIK=1 PIK=0 GKJ=1',
            'CLK=fall GIK=1 PIK=1 GKJ=0',
            'CLK=fall GIK=1 PIK=1 GKJ=1',
        ),
        'GIK_G_rise': (
            'CLK=1 GIK=rise PIK=0 GKJ=0',
            'CLK=1 GIK=rise PIK=0 GKJ=1',
            'CLK=1 GIK=rise PIK=1 GKJ=0',
        ),
        'PIK_G_rise': (
            'CLK=1 GIK=0 PIK=rise GKJ=1',
        ),
        'GKJ_G_rise': (
            'CLK=1 GIK=0 PIK=1 GKJ=rise',
        ),
    },
    'wp_dom_gg_2': {
        'CLK_G_rise': (
            'CLK=rise GIK=0 PIK=1 GKJ=1',
            'CLK=rise GIK=1 PIK=0 GKJ=0',
            'CLK=rise GIK=1 PIK=0 GKJ=1',
            'CLK=rise GIK=1 PIK=1 GKJ=0',
            'CLK=rise GIK=1 PIK=1 GKJ=1',
        ),
        'CLK_G_fall': (
            'CLK=fall GIK=0 PIK=1 GKJ=1',
            'CLK=fall GIK=1 PIK=0 GKJ=0',
            'CLK=fall GIK=1 PIK=0 GKJ=1',
            'CLK=fall GIK=1 PIK=1 GKJ=0',
            'CLK=fall GIK=1 PIK=1 GKJ=1',
        ),
        'GIK_G_rise': (
            'CLK=1 GIK=rise PIK=0 GKJ=0',
            'CLK=1 GIK=rise PIK=0 GKJ=1',
            'CLK=1 GIK=rise PIK=1 GKJ=0',
        ),
        'PIK_G_rise': (
            'CLK=1 GIK=0 PIK=rise GKJ=1',
        ),
        'GKJ_G_rise': (
            'CLK=1 GIK=0 PIK=1 GKJ=rise',
        ),
    },
    'wp_dom_gp_1': {
        'CLK_P_rise': (
            'CLK=rise PIK=1 PKJ=1',
        ),
        'CLK_P_fall': (
            'CLK=fall PIK=1 PKJ=1',
        ),
        'PIK_P_rise': (
            'CLK=1 PIK=rise PKJ=1',
        ),
        'PKJ_P_rise': (
            'CLK=1 PIK=1 PKJ=rise',
        ),
    },
    'wp_dom_gp_2': {
        'CLK_P_rise': (
            'CLK=rise PIK=1 PKJ=1',
        ),
        'CLK_P_fall': (
            'CLK=fall PIK=1 PKJ=1',
        ),
        'PIK_P_rise': (
            'CLK=1 PIK=rise PKJ=1',
        ),
        'PKJ_P_rise': (
            'CLK=1 PIK=1 PKJ=rise',
        ),
    },
    'wp_dom_p_1': {
        'CLK_P_rise': (
            'CLK=rise A=0 B=1',
            'CLK=rise A=1 B=0',
        ),
        'CLK_P_fall': (
            'CLK=fall A=0 B=1',
            'CLK=fall A=1 B=0',
        ),
        'A_P_rise': (
            'CLK=1 A=rise B=0',
        ),
        'B_P_rise': (
            'CLK=1 A=0 B=rise',
        ),
    },
    'wp_dom_p_2': {
        'CLK_P_rise': (
            'CLK=rise A=0 B=1',
            'CLK=rise A=1 B=0',
        ),
        'CLK_P_fall': (
            'CLK=fall A=0 B=1',
            'CLK=fall A=1 B=0',
        ),
        'A_P_rise': (
            'CLK=1 A=rise B=0',
        ),
        'B_P_rise': (
            'CLK=1 A=0 B=rise',
        ),
    },
    'wp_oe_g_1': {
        'A_G_rise': (
            'A=rise B=1',
        ),
        'A_G_fall': (
            'A=fall B=early',
            'A=fall B=with',
        ),
        'B_G_rise': (
            'A=1 B=rise',
        ),
    },
    'wp_oe_gg_even_1': {
        'GIK_G_rise': (
            'GIK=rise PIK=0 GKJ=0 GIX=0 PIX=1',
            'GIK=rise PIK=0 GKJ=1 GIX=0 PIX=1',
            'GIK=rise PIK=1 GKJ=0 GIX=0 PIX=1',
            'GIK=rise PIK=0 GKJ=0 GIX=1 PIX=0',
            'GIK=rise PIK=0 GKJ=1 GIX=1 PIX=0',
            'GIK=rise PIK=0 GKJ=0 GIX=1 PIX=1',
            'GIK=rise PIK=0 GKJ=1 GIX=1 PIX=1',
            'GIK=rise PIK=1 GKJ=0 GIX=1 PIX=1',
        ),
        'PIK_G_rise': (
            'GIK=0 PIK=rise GKJ=1 GIX=0 PIX=1',
        ),
        'GKJ_G_rise': (
            'GIK=0 PIK=1 GKJ=rise GIX=0 PIX=1',
        ),
        'GIX_G_rise': (
            'GIK=1 PIK=0 GKJ=0 GIX=rise PIX=0',
            'GIK=1 PIK=0 GKJ=1 GIX=rise PIX=0',
        ),
        'GIX_G_fall': (
            'GIK=1 PIK=0 GKJ=0 GIX=fall PIX=0',
            'GIK=1 PIK=0 GKJ=early GIX=fall PIX=0',
            'GIK=1 PIK=0 GKJ=with GIX=fall PIX=0',
            'GIK=1 PIK=0 GKJ=1 GIX=fall PIX=0',
            'GIK=1 PIK=0 GKJ=0 GIX=fall PIX=early',
            'GIK=1 PIK=0 GKJ=early GIX=fall PIX=early',
            'GIK=1 PIK=0 GKJ=with GIX=fall PIX=early',
            'GIK=1 PIK=0 GKJ=1 GIX=fall PIX=early',
            'GIK=1 PIK=1 GKJ=0 GIX=fall PIX=early',
            'GIK=1 PIK=1 GKJ=early GIX=fall PIX=early',
            'GIK=1 PIK=1 GKJ=with GIX=fall PIX=early',
            'GIK=1 PIK=1 GKJ=1 GIX=fall PIX=early',
        ),
        'PIX_G_rise': (
            'GIK=0 PIK=1 GKJ=1 GIX=0 PIX=rise',
            'GIK=1 PIK=0 GKJ=0 GIX=0 PIX=rise',
            'GIK=1 PIK=0 GKJ=1 GIX=0 PIX=rise',
            'GIK=1 PIK=1 GKJ=0 GIX=0 PIX=rise',
            'GIK=1 PIK=1 GKJ=1 GIX=0 PIX=rise',
        ),
        'PIX_G_fall': (
            'GIK=0 PIK=1 GKJ=early GIX=0 PIX=fall',
            'GIK=0 PIK=1 GKJ=with GIX=0 PIX=fall',
            'GIK=0 PIK=1 GKJ=1 GIX=0 PIX=fall',
            'GIK=1 PIK=0 GKJ=0 GIX=0 PIX=fall',
            'GIK=1 PIK=0 GKJ=early GIX=0 PIX=fall',
            'GIK=1 PIK=0 GKJ=with GIX=0 PIX=fall',
            'GIK=1 PIK=0 GKJ=1 GIX=0 PIX=fall',
            'GIK=1 PIK=1 GKJ=0 GIX=0 PIX=fall',
            'GIK=1 PIK=1 GKJ=early GIX=0 PIX=fall',
            'GIK=1 PIK=1 GKJ=with GIX=0 PIX=fall',
            'GIK=1 PIK=1 GKJ=1 GIX=0 PIX=fall',
            'GIK=1 PIK=0 GKJ=0 GIX=early PIX=fall',
            'GIK=1 PIK=0 GKJ=early GIX=early PIX=fall',
            'GIK=1 PIK=0 GKJ=with GIX=early PIX=fall',
            'GIK=1 PIK=0 GKJ=1 GIX=early PIX=fall',
            'GIK=1 PIK=1 GKJ=0 GIX=early PIX=fall',
            'GIK=1 PIK=1 GKJ=early GIX=early PIX=fall',
            'GIK=1 PIK=1 GKJ=with GIX=early PIX=fall',
            'GIK=1 PIK=1 GKJ=1 GIX=early PIX=fall',
        ),
    },
    'wp_oe_gg_even_2': {
        'GIK_G_rise': (
            'GIK=rise PIK=0 GKJ=0 GIX=0 PIX=1',
            'GIK=rise PIK=0 GKJ=1 GIX=0 PIX=1',
            'GIK=rise PIK=1 GKJ=0 GIX=0 PIX=1',
            'GIK=rise PIK=0 GKJ=0 GIX=1 PIX=0',
            'GIK=rise PIK=0 GKJ=1 GIX=1 PIX=0',
            'GIK=rise PIK=0 GKJ=0 GIX=1 PIX=1',
            'GIK=rise PIK=0 GKJ=1 GIX=1 PIX=1',
            'GIK=rise PIK=1 GKJ=0 GIX=1 PIX=1',
        ),
        'PIK_G_rise': (
            'GIK=0 PIK=rise GKJ=1 GIX=0 PIX=1',
        ),
        'GKJ_G_rise': (
            'GIK=0 PIK=1 GKJ=rise GIX=0 PIX=1',
        ),
        'GIX_G_rise': (
            'GIK=1 PIK=0 GKJ=0 GIX=rise PIX=0',
            'GIK=1 PIK=0 GKJ=1 GIX=rise PIX=0',
        ),
        'GIX_G_fall': (
            'GIK=1 PIK=0 GKJ=0 GIX=fall PIX=0',
            'GIK=1 PIK=0 GKJ=early GIX=fall PIX=0',
            'GIK=1 PIK=0 GKJ=with GIX=fall PIX=0',
            'GIK=1 PIK=0 GKJ=1 GIX=fall PIX=0',
            'GIK=1 PIK=0 GKJ=0 GIX=fall PIX=early',
            'GIK=1 PIK=0 GKJ=early GIX=fall PIX=early',
            'GIK=1 PIK=0 GKJ=with GIX=fall PIX=early',
            'GIK=1 PIK=0 GKJ=1 GIX=fall PIX=early',
            'GIK=1 PIK=1 GKJ=0 GIX=fall PIX=early',
            'GIK=1 PIK=1 GKJ=early GIX=fall PIX=early',
            'GIK=1 PIK=1 GKJ=with GIX=fall PIX=early',
            'GIK=1 PIK=1 GKJ=1 GIX=fall PIX=early',
        ),
        'PIX_G_rise': (
            'GIK=0 PIK=1 GKJ=1 GIX=0 PIX=rise',
            'GIK=1 PIK=0 GKJ=0 GIX=0 PIX=rise',
            'GIK=1 PIK=0 GKJ=1 GIX=0 PIX=rise',
            'GIK=1 PIK=1 GKJ=0 GIX=0 PIX=rise',
            'GIK=1 PIK=1 GKJ=1 GIX=0 PIX=rise',
        ),
        'PIX_G_fall': (
            'GIK=0 PIK=1 GKJ=early GIX=0 PIX=fall',
            'GIK=0 PIK=1 GKJ=with GIX=0 PIX=fall',
            'GIK=0 PIK=1 GKJ=1 GIX=0 PIX=fall',
            'GIK=1 PIK=0 GKJ=0 GIX=0 PIX=fall',
            'GIK=1 PIK=0 GKJ=early GIX=0 PIX=fall',
            'GIK=1 PIK=0 GKJ=with GIX=0 PIX=fall',
            'GIK=1 PIK=0 GKJ=1 GIX=0 PIX=fall',
            'GIK=1 PIK=1 GKJ=0 GIX=0 PIX=fall',
            'GIK=1 PIK=1 GKJ=early GIX=0 PIX=fall',
            'GIK=1 PIK=1 GKJ=with GIX=0 PIX=fall',
            'GIK=1 PIK=1 GKJ=1 GIX=0 PIX=fall',
            'GIK=1 PIK=0 GKJ=0 GIX=early PIX=fall',
            'GIK=1 PIK=0 GKJ=early GIX=early PIX=fall',
            'GIK=1 PIK=0 GKJ=with GIX=early PIX=fall',
            'GIK=1 PIK=0 GKJ=1 GIX=early PIX=fall',
            'GIK=1 PIK=1 GKJ=0 GIX=early PIX=fall',
            'GIK=1 PIK=1 GKJ=early GIX=early PIX=fall',
            'GIK=1 PIK=1 GKJ=with GIX=early PIX=fall',
            'GIK=1 PIK=1 GKJ=1 GIX=early PIX=fall',
        ),
    },
    'wp_oe_gg_first_1': {
        'GIK_G_rise': (
            'GIK=rise PIK=0 GKJ=0',
            'GIK=rise PIK=0 GKJ=1',
            'GIK=rise PIK=1 GKJ=0',
        ),
        'GIK_G_fall': (
            'GIK=fall PIK=0 GKJ=0',
            'GIK=fall PIK=0 GKJ=early',
            'GIK=fall PIK=0 GKJ=with',
            'GIK=fall PIK=early GKJ=0',
            'GIK=fall PIK=early GKJ=early',
            'GIK=fall PIK=early GKJ=with',
        ),
        'PIK_G_rise': (
            'GIK=0 PIK=rise GKJ=1',
        ),
        'PIK_G_fall': (
            'GIK=0 PIK=fall GKJ=early',
            'GIK=0 PIK=fall GKJ=with',
            'GIK=early PIK=fall GKJ=0',
            'GIK=early PIK=fall GKJ=early',
            'GIK=early PIK=fall GKJ=with',
        ),
        'GKJ_G_rise': (
            'GIK=0 PIK=1 GKJ=rise',
        ),
    },
    'wp_oe_gg_first_2': {
        'GIK_G_rise': (
            'GIK=rise PIK=0 GKJ=0',
            'GIK=rise PIK=0 GKJ=1',
            'GIK=rise PIK=1 GKJ=0',
        ),
        'GIK_G_fall': (
            'GIK=fall PIK=0 GKJ=0',
            'GIK=fall PIK=0 GKJ=early',
            'GIK=fall PIK=0 GKJ=with',
            'GIK=fall PIK=early GKJ=0',
            'GIK=fall PIK=early GKJ=early',
            'GIK=fall PIK=early GKJ=with',
        ),
        'PIK_G_rise': (
            'GIK=0 PIK=rise GKJ=1',
        ),
        'PIK_G_fall': (
            'GIK=0 PIK=fall GKJ=early',
            'GIK=0 PIK=fall GKJ=with',
            'GIK=early PIK=fall GKJ=0',
            'GIK=early PIK=fall GKJ=early',
            'GIK=early PIK=fall GKJ=with',
        ),
        'GKJ_G_rise': (
            'GIK=0 PIK=1 GKJ=rise',
        ),
    },
    'wp_oe_gg_odd_1': {
        'GIK_G_rise': (
            'GIK=rise PIK=0 GKJ=0 GIX=0 PIX=1',
            'GIK=rise PIK=0 GKJ=1 GIX=0 PIX=1',
            'GIK=rise PIK=1 GKJ=0 GIX=0 PIX=1',
            'GIK=rise PIK=0 GKJ=0 GIX=1 PIX=0',
            'GIK=rise PIK=0 GKJ=1 GIX=1 PIX=0',
            'GIK=rise PIK=0 GKJ=0 GIX=1 PIX=1',
            'GIK=rise PIK=0 GKJ=1 GIX=1 PIX=1',
            'GIK=rise PIK=1 GKJ=0 GIX=1 PIX=1',
        ),
        'PIK_G_rise': (
            'GIK=0 PIK=rise GKJ=1 GIX=0 PIX=1',
        ),
        'GKJ_G_rise': (
            'GIK=0 PIK=1 GKJ=rise GIX=0 PIX=1',
        ),
        'GIX_G_fall': (
            'GIK=early PIK=0 GKJ=0 GIX=fall PIX=0',
            'GIK=with PIK=0 GKJ=0 GIX=fall PIX=0',
            'GIK=early PIK=0 GKJ=early GIX=fall PIX=0',
            'GIK=early PIK=0 GKJ=with GIX=fall PIX=0',
            'GIK=with PIK=0 GKJ=early GIX=fall PIX=0',
            'GIK=with PIK=0 GKJ=with GIX=fall PIX=0',
            'GIK=early PIK=0 GKJ=0 GIX=fall PIX=early',
            'GIK=with PIK=0 GKJ=0 GIX=fall PIX=early',
            'GIK=early PIK=0 GKJ=early GIX=fall PIX=early',
            'GIK=early PIK=0 GKJ=with GIX=fall PIX=early',
            'GIK=with PIK=0 GKJ=early GIX=fall PIX=early',
            'GIK=with PIK=0 GKJ=with GIX=fall PIX=early',
            'GIK=early PIK=early GKJ=0 GIX=fall PIX=early',
            'GIK=early PIK=with GKJ=0 GIX=fall PIX=early',
            'GIK=with PIK=early GKJ=0 GIX=fall PIX=early',
            'GIK=with PIK=with GKJ=0 GIX=fall PIX=early',
            'GIK=early PIK=early GKJ=early GIX=fall PIX=early',
            'GIK=early PIK=early GKJ=with GIX=fall PIX=early',
            'GIK=early PIK=with GKJ=early GIX=fall PIX=early',
            'GIK=early PIK=with GKJ=with GIX=fall PIX=early',
            'GIK=with PIK=early GKJ=early GIX=fall PIX=early',
            'GIK=with PIK=early GKJ=with GIX=fall PIX=early',
            'GIK=with PIK=with GKJ=early GIX=fall PIX=early',
            'GIK=with PIK=with GKJ=with GIX=fall PIX=early',
        ),
        'PIX_G_fall': (
            'GIK=0 PIK=early GKJ=early GIX=0 PIX=fall',
            'GIK=0 PIK=early GKJ=with GIX=0 PIX=fall',
            'GIK=0 PIK=with GKJ=early GIX=0 PIX=fall',
            'GIK=0 PIK=with GKJ=with GIX=0 PIX=fall',
            'GIK=early PIK=0 GKJ=0 GIX=0 PIX=fall',
            'GIK=with PIK=0 GKJ=0 GIX=0 PIX=fall',
            'GIK=early PIK=0 GKJ=early GIX=0 PIX=fall',
            'GIK=early PIK=0 GKJ=with GIX=0 PIX=fall',
            'GIK=with PIK=0 GKJ=early GIX=0 PIX=fall',
            'GIK=with PIK=0 GKJ=with GIX=0 PIX=fall',
            'GIK=early PIK=early GKJ=0 GIX=0 PIX=fall',
            'GIK=early PIK=with GKJ=0 GIX=0 PIX=fall',
            'GIK=with PIK=early GKJ=0 GIX=0 PIX=fall',
            'GIK=with PIK=with GKJ=0 GIX=0 PIX=fall',
            'GIK=early PIK=early GKJ=early GIX=0 PIX=fall',
            'GIK=early PIK=early GKJ=with GIX=0 PIX=fall',
            'GIK=early PIK=with GKJ=early GIX=0 PIX=fall',
            'GIK=early PIK=with GKJ=with GIX=0 PIX=fall',
            'GIK=with PIK=early GKJ=early GIX=0 PIX=fall',
            'GIK=with PIK=early GKJ=with GIX=0 PIX=fall',
            'GIK=with PIK=with GKJ=early GIX=0 PIX=fall',
            'GIK=with PIK=with GKJ=with GIX=0 PIX=fall',
            'GIK=early PIK=0 GKJ=0 GIX=early PIX=fall',
            'GIK=with PIK=0 GKJ=0 GIX=early PIX=fall',
            'GIK=early PIK=0 GKJ=early GIX=early PIX=fall',
            'GIK=early PIK=0 GKJ=with GIX=early PIX=fall',
            'GIK=with PIK=0 GKJ=early GIX=early PIX=fall',
            'GIK=with PIK=0 GKJ=with GIX=early PIX=fall',
            'GIK=early PIK=early GKJ=0 GIX=early PIX=fall',
            'GIK=early PIK=with GKJ=0 GIX=early PIX=fall',
            'GIK=with PIK=early GKJ=0 GIX=early PIX=fall',
            'GIK=with PIK=with GKJ=0 GIX=early PIX=fall',
            'GIK=early PIK=early GKJ=early GIX=early PIX=fall',
            'GIK=early PIK=early GKJ=with GIX=early PIX=fall',
            'GIK=early PIK=with GKJ=early GIX=early PIX=fall',
            'GIK=early PIK=with GKJ=with GIX=early PIX=fall',
            'GIK=with PIK=early GKJ=early GIX=early PIX=fall',
            'GIK=with PIK=early GKJ=with GIX=early PIX=fall',
            'GIK=with PIK=with GKJ=early GIX=early PIX=fall',
            'GIK=with PIK=with GKJ=with GIX=early PIX=fall',
        ),
    },
    'wp_oe_gg_odd_2': {
        'GIK_G_rise': (
            'GIK=rise PIK=0 GKJ=0 GIX=0 PIX=1',
            'GIK=rise PIK=0 GKJ=1 GIX=0 PIX=1',
            'GIK=rise PIK=1 GKJ=0 GIX=0 PIX=1',
            'GIK=rise PIK=0 GKJ=0 GIX=1 PIX=0',
            'GIK=rise PIK=0 GKJ=1 GIX=1 PIX=0',
            'GIK=rise PIK=0 GKJ=0 GIX=1 PIX=1',
            'GIK=rise PIK=0 GKJ=1 GIX=1 PIX=1',
            'GIK=rise PIK=1 GKJ=0 GIX=1 PIX=1',
        ),
        'PIK_G_rise': (
            'GIK=0 PIK=rise GKJ=1 GIX=0 PIX=1',
        ),
        'GKJ_G_rise': (
            'GIK=0 PIK=1 GKJ=rise GIX=0 PIX=1',
        ),
        'GIX_G_fall': (
            'GIK=early PIK=0 GKJ=0 GIX=fall PIX=0',
            'GIK=with PIK=0 GKJ=0 GIX=fall PIX=0',
            'GIK=early PIK=0 GKJ=early GIX=fall PIX=0',
            'GIK=early PIK=0 GKJ=with GIX=fall PIX=0',
            'GIK=with PIK=0 GKJ=early GIX=fall PIX=0',
            'GIK=with PIK=0 GKJ=with GIX=fall PIX=0',
            'GIK=early PIK=0 GKJ=0 GIX=fall PIX=early',
            'GIK=with PIK=0 GKJ=0 GIX=fall PIX=early',
            'GIK=early PIK=0 GKJ=early GIX=fall PIX=early',
            'GIK=early PIK=0 GKJ=with GIX=fall PIX=early',
            'GIK=with PIK=0 GKJ=early GIX=fall PIX=early',
            'GIK=with PIK=0 GKJ=with GIX=fall PIX=early',
            'GIK=early PIK=early GKJ=0 GIX=fall PIX=early',
            'GIK=early PIK=with GKJ=0 GIX=fall PIX=early',
            'GIK=with PIK=early GKJ=0 GIX=fall PIX=early',
            'GIK=with PIK=with GKJ=0 GIX=fall PIX=early',
            'GIK=early PIK=early GKJ=early GIX=fall PIX=early',
            'GIK=early PIK=early GKJ=with GIX=fall PIX=early',
            'GIK=early PIK=with GKJ=early GIX=fall PIX=early',
            'GIK=early PIK=with GKJ=with GIX=fall PIX=early',
            'GIK=with PIK=early GKJ=early GIX=fall PIX=early',
            'GIK=with PIK=early GKJ=with GIX=fall PIX=early',
            'GIK=with PIK=with GKJ=early GIX=fall PIX=early',
            'GIK=with PIK=with GKJ=with GIX=fall PIX=early',
        ),
        'PIX_G_fall': (
            'GIK=0 PIK=early GKJ=early GIX=0 PIX=fall',
            'GIK=0 PIK=early GKJ=with GIX=0 PIX=fall',
            'GIK=0 PIK=with GKJ=early GIX=0 PIX=fall',
            'GIK=0 PIK=with GKJ=with GIX=0 PIX=fall',
            'GIK=early PIK=0 GKJ=0 GIX=0 PIX=fall',
            'GIK=with PIK=0 GKJ=0 GIX=0 PIX=fall',
            'GIK=early PIK=0 GKJ=early GIX=0 PIX=fall',
            'GIK=early PIK=0 GKJ=with GIX=0 PIX=fall',
            'GIK=with PIK=0 GKJ=early GIX=0 PIX=fall',
            'GIK=with PIK=0 GKJ=with GIX=0 PIX=fall',
            'GIK=early PIK=early GKJ=0 GIX=0 PIX=fall',
            'GIK=early PIK=with GKJ=0 GIX=0 PIX=fall',
            'GIK=with PIK=early GKJ=0 GIX=0 PIX=fall',
            'GIK=with PIK=with GKJ=0 GIX=0 PIX=fall',
            'GIK=early PIK=early GKJ=early GIX=0 PIX=fall',
            'GIK=early PIK=early GKJ=with GIX=0 PIX=fall',
            'GIK=early PIK=with GKJ=early GIX=0 PIX=fall',
            'GIK=early PIK=with GKJ=with GIX=0 PIX=fall',
            'GIK=with PIK=early GKJ=early GIX=0 PIX=fall',
            'GIK=with PIK=early GKJ=with GIX=0 PIX=fall',
            'GIK=with PIK=with GKJ=early GIX=0 PIX=fall',
            'GIK=with PIK=with GKJ=with GIX=0 PIX=fall',
            'GIK=early PIK=0 GKJ=0 GIX=early PIX=fall',
            'GIK=with PIK=0 GKJ=0 GIX=early PIX=fall',
            'GIK=early PIK=0 GKJ=early GIX=early PIX=fall',
            'GIK=early PIK=0 GKJ=with GIX=early PIX=fall',
            'GIK=with PIK=0 GKJ=early GIX=early PIX=fall',
            'GIK=with PIK=0 GKJ=with GIX=early PIX=fall',
            'GIK=early PIK=early GKJ=0 GIX=early PIX=fall',
            'GIK=early PIK=with GKJ=0 GIX=early PIX=fall',
            'GIK=with PIK=early GKJ=0 GIX=early PIX=fall',
            'GIK=with PIK=with GKJ=0 GIX=early PIX=fall',
            'GIK=early PIK=early GKJ=early GIX=early PIX=fall',
            'GIK=early PIK=early GKJ=with GIX=early PIX=fall',
            'GIK=early PIK=with GKJ=early GIX=early PIX=fall',
            'GIK=early PIK=with GKJ=with GIX=early PIX=fall',
            'GIK=with PIK=early GKJ=early GIX=early PIX=fall',
            'GIK=with PIK=early GKJ=with GIX=early PIX=fall',
            'GIK=with PIK=with GKJ=early GIX=early PIX=fall',
            'GIK=with PIK=with GKJ=with GIX=early PIX=fall',
        ),
    },
    'wp_oe_gp_even_1': {
        'PIK_P_rise': (
            'PIK=rise PKJ=1 PIX=1',
        ),
        'PKJ_P_rise': (
            'PIK=1 PKJ=rise PIX=1',
        ),
        'PIX_P_rise': (
            'PIK=1 PKJ=1 PIX=rise',
        ),
        'PIX_P_fall': (
            'PIK=1 PKJ=1 PIX=fall',
        ),
    },
    'wp_oe_gp_even_2': {
        'PIK_P_rise': (
            'PIK=rise PKJ=1 PIX=1',
        ),
        'PKJ_P_rise': (
            'PIK=1 PKJ=rise PIX=1',
        ),
        'PIX_P_rise': (
            'PIK=1 PKJ=1 PIX=rise',
        ),
        'PIX_P_fall': (
            'PIK=1 PKJ=1 PIX=fall',
        ),
    },
    'wp_oe_gp_first_1': {
        'PIK_P_rise': (
            'PIK=rise PKJ=1',
        ),
        'PIK_P_fall': (
            'PIK=fall PKJ=early',
            'PIK=fall PKJ=with',
        ),
        'PKJ_P_rise': (
            'PIK=1 PKJ=rise',
        ),
    },
    'wp_oe_gp_first_2': {
        'PIK_P_rise': (
            'PIK=rise PKJ=1',
        ),
        'PIK_P_fall': (
            'PIK=fall PKJ=early',
            'PIK=fall PKJ=with',
        ),
        'PKJ_P_rise': (
            'PIK=1 PKJ=rise',
        ),
    },
    'wp_oe_gp_odd_1': {
        'PIK_P_rise': (
            'PIK=rise PKJ=1 PIX=1',
        ),
        'PKJ_P_rise': (
            'PIK=1 PKJ=rise PIX=1',
        ),
        'PIX_P_fall': (
            'PIK=early PKJ=early PIX=fall',
            'PIK=early PKJ=with PIX=fall',
            'PIK=with PKJ=early PIX=fall',
            'PIK=with PKJ=with PIX=fall',
        ),
    },
    'wp_oe_gp_odd_2': {
        'PIK_P_rise': (
            'PIK=rise PKJ=1 PIX=1',
        ),
        'PKJ_P_rise': (
            'PIK=1 PKJ=rise PIX=1',
        ),
        'PIX_P_fall': (
            'PIK=early PKJ=early PIX=fall',
            'PIK=early PKJ=with PIX=fall',
            'PIK=with PKJ=early PIX=fall',
            'PIK=with PKJ=with PIX=fall',
        ),
    },
    'wp_oe_p_1': {
        'A_P_rise': (
            'A=rise B=0',
        ),
        'A_P_fall': (
            'A=fall B=0',
        ),
        'B_P_rise': (
            'A=0 B=rise',
        ),
        'B_P_fall': (
            'A=0 B=fall',
        ),
    },
    'wp_oe_p_2': {
        'A_P_rise': (
            'A=rise B=0',
        ),
        'A_P_fall': (
            'A=fall B=0',
        ),
        'B_P_rise': (
            'A=0 B=rise',
        ),
        'B_P_fall': (
            'A=0 B=fall',
        ),
    },
    'wp_st_buf_1': {
        'A_X_rise': (
            'A=rise',
        ),
        'A_X_fall': (
            'A=fall',
        ),
    },
    'wp_st_buf_2': {
        'A_X_rise': (
            'A=rise',
        ),
        'A_X_fall': (
            'A=fall',
        ),
    },
    'wp_st_buf_4': {
        'A_X_rise': (
            'A=rise',
        ),
        'A_X_fall': (
            'A=fall',
        ),
    },
    'wp_st_bufdual_1': {
        'A_X_rise': (
            'A=rise',
        ),
        'A_X_fall': (
            'A=fall',
        ),
        'A_XN_rise': (
            'A=fall',
        ),
        'A_XN_fall': (
            'A=rise',
        ),
    },
    'wp_st_bufdual_2': {
        'A_X_rise': (
            'A=rise',
        ),
        'A_X_fall': (
            'A=fall',
        ),
        'A_XN_rise': (
            'A=fall',
        ),
        'A_XN_fall': (
            'A=rise',
        ),
    },
    'wp_st_bufdual_4': {
        'A_X_rise': (
            'A=rise',
        ),
        'A_X_fall': (
            'A=fall',
        ),
        'A_XN_rise': (
            'A=fall',
        ),
        'A_XN_fall': (
            'A=rise',
        ),
    },
    'wp_st_xor2_1': {
        'A_Y_rise_nB': (
            'A=rise B=0',
        ),
        'A_Y_fall_nB': (
            'A=fall B=0',
        ),
        'A_Y_rise_B': (
            'A=fall B=1',
        ),
        'A_Y_fall_B': (
            'A=rise B=1',
        ),
        'B_Y_rise_nA': (
            'A=0 B=rise',
        ),
        'B_Y_fall_nA': (
            'A=0 B=fall',
        ),
        'B_Y_rise_A': (
            'A=1 B=fall',
        ),
        'B_Y_fall_A': (
            'A=1 B=rise',
        ),
    },
    'wp_st_xor2_2': {
        'A_Y_rise_nB': (
            'A=rise B=0',
        ),
        'A_Y_fall_nB': (
            'A=fall B=0',
        ),
        'A_Y_rise_B': (
            'A=fall B=1',
        ),
        'A_Y_fall_B': (
            'A=rise B=1',
        ),
        'B_Y_rise_nA': (
            'A=0 B=rise',
        ),
        'B_Y_fall_nA': (
            'A=0 B=fall',
        ),
        'B_Y_rise_A': (
            'A=1 B=fall',
        ),
        'B_Y_fall_A': (
            'A=1 B=rise',
        ),
    },
    'wp_st_xor2_4': {
        'A_Y_rise_nB': (
            'A=rise B=0',
        ),
        'A_Y_fall_nB': (
            'A=fall B=0',
        ),
        'A_Y_rise_B': (
            'A=fall B=1',
        ),
        'A_Y_fall_B': (
            'A=rise B=1',
        ),
        'B_Y_rise_nA': (
            'A=0 B=rise',
        ),
        'B_Y_fall_nA': (
            'A=0 B=fall',
        ),
        'B_Y_rise_A': (
            'A=1 B=fall',
        ),
        'B_Y_fall_A': (
            'A=1 B=rise',
        ),
    },
}
# --- end TABLE ---


def stale(c: Cell) -> list[str]:
    """Arcs whose entry is not exactly their legal states (in ``candidate_arcs``
    order), and entries of arcs the cell does not have."""
    bad = []
    entries = TABLE.get(c.name, {})
    arcs = candidate_arcs(c)
    for arc, states in arcs:
        legal = tuple(format_vector(c, s) for s in states)
        entry = entries.get(arc.key)
        if entry != legal:
            missing = [s for s in legal if s not in (entry or ())]
            extra = [s for s in (entry or ()) if s not in legal]
            bad.append(f"{c.name} {arc.key}: table holds {len(entry or ())} states, "
                       f"{len(legal)} legal" + (f"; missing {missing}" if missing else "")
                       + (f"; not legal {extra}" if extra else "")
                       + ("; order differs" if not missing and not extra else ""))
    extra_arcs = set(entries) - {a.key for a, _ in arcs}
    bad += [f"{c.name} {k}: no such arc" for k in sorted(extra_arcs)]
    return bad


def cell_arcs(c: Cell) -> list[Arc]:
    """The cell's arcs, each with every legal state from ``TABLE`` (``Arc.states``)."""
    bad = stale(c)
    if bad:
        raise ArcError(f"liberty/vectors.py TABLE is stale for {c.name} ({'; '.join(bad)}); "
                       f"run make arc-vectors")
    out = []
    for arc, _ in candidate_arcs(c):
        arc.states = [parse_vector(c, text) for text in TABLE[c.name][arc.key]]
        out.append(arc)
    return out
