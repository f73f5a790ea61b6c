"""The side-input vector of every arc at every corner: one table drives the
characterisation, the arc re-simulation check and the Liberty header, so they
cannot disagree.

``TABLE[cell][arc key]`` is ``(legal states, {corner: vector})``: the state
each arc is characterised in at each corner (``views.CORNER_NAMES``), one
token per true input (``arcs`` explains the tokens).  Where an arc has more
than one legal state (``arcs.candidate_arcs``), each corner holds the worst
at that corner: the one with the largest delay summed over three points of
that corner's grid (``screen.py``, which also rewrites this table: ``make
arc-vectors``).  The number of legal states is recorded beside the vectors,
and tests check that each entry is still legal and still the worst at its
corner.  Worst by that sum is not slowest at every table point: at large
input slews another legal state can be slower (UNMET.md, lib-state-envelope).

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
from .views import CORNER_NAMES

# (legal states, {corner: vector}) per arc; written by `make arc-vectors`.
# --- TABLE (generated) ---
TABLE: dict[str, dict[str, tuple[int, dict[str, str]]]] = {
    'wp_d3l_g_1': {
        'A_G_rise': (1, {
            'typ': 'A=rise B=1',
            'slow': 'A=rise B=1',
            'fast': 'A=rise B=1',
        }),
        'A_G_fall': (2, {
            'typ': 'A=fall B=early',
            'slow': 'A=fall B=early',
            'fast': 'A=fall B=with',
        }),
        'B_G_rise': (1, {
            'typ': 'A=1 B=rise',
            'slow': 'A=1 B=rise',
            'fast': 'A=1 B=rise',
        }),
    },
    'wp_d3l_gg_1': {
        'GIK_G_rise': (3, {
            'typ': 'GIK=rise PIK=0 GKJ=1',
            'slow': 'GIK=rise PIK=0 GKJ=0',
            'fast': 'GIK=rise PIK=0 GKJ=1',
        }),
        'GIK_G_fall': (6, {
            'typ': 'GIK=fall PIK=0 GKJ=with',
            'slow': 'GIK=fall PIK=0 GKJ=with',
            'fast': 'GIK=fall PIK=0 GKJ=with',
        }),
        'PIK_G_rise': (1, {
            'typ': 'GIK=0 PIK=rise GKJ=1',
            'slow': 'GIK=0 PIK=rise GKJ=1',
            'fast': 'GIK=0 PIK=rise GKJ=1',
        }),
        'PIK_G_fall': (5, {
            'typ': 'GIK=early PIK=fall GKJ=early',
            'slow': 'GIK=early PIK=fall GKJ=early',
            'fast': 'GIK=0 PIK=fall GKJ=with',
        }),
        'GKJ_G_rise': (1, {
            'typ': 'GIK=0 PIK=1 GKJ=rise',
            'slow': 'GIK=0 PIK=1 GKJ=rise',
            'fast': 'GIK=0 PIK=1 GKJ=rise',
        }),
    },
    'wp_d3l_gp_1': {
        'PIK_P_rise': (1, {
            'typ': 'PIK=rise PKJ=1',
            'slow': 'PIK=rise PKJ=1',
            'fast': 'PIK=rise PKJ=1',
        }),
        'PIK_P_fall': (2, {
            'typ': 'PIK=fall PKJ=early',
            'slow': 'PIK=fall PKJ=early',
            'fast': 'PIK=fall PKJ=with',
        }),
        'PKJ_P_rise': (1, {
            'typ': 'PIK=1 PKJ=rise',
            'slow': 'PIK=1 PKJ=rise',
            'fast': 'PIK=1 PKJ=rise',
        }),
    },
    'wp_d3l_p_1': {
        'A_P_rise': (1, {
            'typ': 'A=rise B=0',
            'slow': 'A=rise B=0',
            'fast': 'A=rise B=0',
        }),
        'A_P_fall': (1, {
            'typ': 'A=fall B=0',
            'slow': 'A=fall B=0',
            'fast': 'A=fall B=0',
        }),
        'B_P_rise': (1, {
            'typ': 'A=0 B=rise',
            'slow': 'A=0 B=rise',
            'fast': 'A=0 B=rise',
        }),
        'B_P_fall': (1, {
            'typ': 'A=0 B=fall',
            'slow': 'A=0 B=fall',
            'fast': 'A=0 B=fall',
        }),
    },
    'wp_dom_clkinv_1': {
        'A_Y_rise': (1, {
            'typ': 'A=fall',
            'slow': 'A=fall',
            'fast': 'A=fall',
        }),
        'A_Y_fall': (1, {
            'typ': 'A=rise',
            'slow': 'A=rise',
            'fast': 'A=rise',
        }),
    },
    'wp_dom_clkinv_2': {
        'A_Y_rise': (1, {
            'typ': 'A=fall',
            'slow': 'A=fall',
            'fast': 'A=fall',
        }),
        'A_Y_fall': (1, {
            'typ': 'A=rise',
            'slow': 'A=rise',
            'fast': 'A=rise',
        }),
    },
    'wp_dom_clkinv_4': {
        'A_Y_rise': (1, {
            'typ': 'A=fall',
            'slow': 'A=fall',
            'fast': 'A=fall',
        }),
        'A_Y_fall': (1, {
            'typ': 'A=rise',
            'slow': 'A=rise',
            'fast': 'A=rise',
        }),
    },
    'wp_dom_clkinv_8': {
        'A_Y_rise': (1, {
            'typ': 'A=fall',
            'slow': 'A=fall',
            'fast': 'A=fall',
        }),
        'A_Y_fall': (1, {
            'typ': 'A=rise',
            'slow': 'A=rise',
            'fast': 'A=rise',
        }),
    },
    'wp_dom_g_1': {
        'CLK_G_rise': (1, {
            'typ': 'CLK=rise A=1 B=1',
            'slow': 'CLK=rise A=1 B=1',
            'fast': 'CLK=rise A=1 B=1',
        }),
        'CLK_G_fall': (1, {
            'typ': 'CLK=fall A=1 B=1',
            'slow': 'CLK=fall A=1 B=1',
            'fast': 'CLK=fall A=1 B=1',
        }),
        'A_G_rise': (1, {
            'typ': 'CLK=1 A=rise B=1',
            'slow': 'CLK=1 A=rise B=1',
            'fast': 'CLK=1 A=rise B=1',
        }),
        'B_G_rise': (1, {
            'typ': 'CLK=1 A=1 B=rise',
            'slow': 'CLK=1 A=1 B=rise',
            'fast': 'CLK=1 A=1 B=rise',
        }),
    },
    'wp_dom_gg_1': {
        'CLK_G_rise': (5, {
            'typ': 'CLK=rise GIK=0 PIK=1 GKJ=1',
            'slow': 'CLK=rise GIK=0 PIK=1 GKJ=1',
            'fast': 'CLK=rise GIK=0 PIK=1 GKJ=1',
        }),
        'CLK_G_fall': (5, {
            'typ': 'CLK=fall GIK=1 PIK=1 GKJ=1',
            'slow': 'CLK=fall GIK=1 PIK=1 GKJ=1',
            'fast': 'CLK=fall GIK=1 PIK=1 GKJ=1',
        }),
        'GIK_G_rise': (3, {
            'typ': 'CLK=1 GIK=rise PIK=1 GKJ=0',
            'slow': 'CLK=1 GIK=rise PIK=1 GKJ=0',
            'fast': 'CLK=1 GIK=rise PIK=1 GKJ=0',
        }),
        'PIK_G_rise': (1, {
            'typ': 'CLK=1 GIK=0 PIK=rise GKJ=1',
            'slow': 'CLK=1 GIK=0 PIK=rise GKJ=1',
            'fast': 'CLK=1 GIK=0 PIK=rise GKJ=1',
        }),
        'GKJ_G_rise': (1, {
            'typ': 'CLK=1 GIK=0 PIK=1 GKJ=rise',
            'slow': 'CLK=1 GIK=0 PIK=1 GKJ=rise',
            'fast': 'CLK=1 GIK=0 PIK=1 GKJ=rise',
        }),
    },
    'wp_dom_gp_1': {
        'CLK_P_rise': (1, {
            'typ': 'CLK=rise PIK=1 PKJ=1',
            'slow': 'CLK=rise PIK=1 PKJ=1',
            'fast': 'CLK=rise PIK=1 PKJ=1',
        }),
        'CLK_P_fall': (1, {
            'typ': 'CLK=fall PIK=1 PKJ=1',
            'slow': 'CLK=fall PIK=1 PKJ=1',
            'fast': 'CLK=fall PIK=1 PKJ=1',
        }),
        'PIK_P_rise': (1, {
            'typ': 'CLK=1 PIK=rise PKJ=1',
            'slow': 'CLK=1 PIK=rise PKJ=1',
            'fast': 'CLK=1 PIK=rise PKJ=1',
        }),
        'PKJ_P_rise': (1, {
            'typ': 'CLK=1 PIK=1 PKJ=rise',
            'slow': 'CLK=1 PIK=1 PKJ=rise',
            'fast': 'CLK=1 PIK=1 PKJ=rise',
        }),
    },
    'wp_dom_p_1': {
        'CLK_P_rise': (2, {
            'typ': 'CLK=rise A=0 B=1',
            'slow': 'CLK=rise A=1 B=0',
            'fast': 'CLK=rise A=0 B=1',
        }),
        'CLK_P_fall': (2, {
            'typ': 'CLK=fall A=0 B=1',
            'slow': 'CLK=fall A=0 B=1',
            'fast': 'CLK=fall A=0 B=1',
        }),
        'A_P_rise': (1, {
            'typ': 'CLK=1 A=rise B=0',
            'slow': 'CLK=1 A=rise B=0',
            'fast': 'CLK=1 A=rise B=0',
        }),
        'B_P_rise': (1, {
            'typ': 'CLK=1 A=0 B=rise',
            'slow': 'CLK=1 A=0 B=rise',
            'fast': 'CLK=1 A=0 B=rise',
        }),
    },
    'wp_oe_g_1': {
        'A_G_rise': (1, {
            'typ': 'A=rise B=1',
            'slow': 'A=rise B=1',
            'fast': 'A=rise B=1',
        }),
        'A_G_fall': (2, {
            'typ': 'A=fall B=early',
            'slow': 'A=fall B=early',
            'fast': 'A=fall B=with',
        }),
        'B_G_rise': (1, {
            'typ': 'A=1 B=rise',
            'slow': 'A=1 B=rise',
            'fast': 'A=1 B=rise',
        }),
    },
    'wp_oe_gg_even_1': {
        'GIK_G_rise': (8, {
            'typ': 'GIK=rise PIK=1 GKJ=0 GIX=0 PIX=1',
            'slow': 'GIK=rise PIK=1 GKJ=0 GIX=0 PIX=1',
            'fast': 'GIK=rise PIK=1 GKJ=0 GIX=0 PIX=1',
        }),
        'PIK_G_rise': (1, {
            'typ': 'GIK=0 PIK=rise GKJ=1 GIX=0 PIX=1',
            'slow': 'GIK=0 PIK=rise GKJ=1 GIX=0 PIX=1',
            'fast': 'GIK=0 PIK=rise GKJ=1 GIX=0 PIX=1',
        }),
        'GKJ_G_rise': (1, {
            'typ': 'GIK=0 PIK=1 GKJ=rise GIX=0 PIX=1',
            'slow': 'GIK=0 PIK=1 GKJ=rise GIX=0 PIX=1',
            'fast': 'GIK=0 PIK=1 GKJ=rise GIX=0 PIX=1',
        }),
        'GIX_G_rise': (2, {
            'typ': 'GIK=1 PIK=0 GKJ=1 GIX=rise PIX=0',
            'slow': 'GIK=1 PIK=0 GKJ=1 GIX=rise PIX=0',
            'fast': 'GIK=1 PIK=0 GKJ=1 GIX=rise PIX=0',
        }),
        'GIX_G_fall': (12, {
            'typ': 'GIK=1 PIK=1 GKJ=with GIX=fall PIX=early',
            'slow': 'GIK=1 PIK=1 GKJ=with GIX=fall PIX=early',
            'fast': 'GIK=1 PIK=1 GKJ=with GIX=fall PIX=early',
        }),
        'PIX_G_rise': (5, {
            'typ': 'GIK=0 PIK=1 GKJ=1 GIX=0 PIX=rise',
            'slow': 'GIK=0 PIK=1 GKJ=1 GIX=0 PIX=rise',
            'fast': 'GIK=0 PIK=1 GKJ=1 GIX=0 PIX=rise',
        }),
        'PIX_G_fall': (19, {
            'typ': 'GIK=1 PIK=1 GKJ=with GIX=early PIX=fall',
            'slow': 'GIK=1 PIK=1 GKJ=with GIX=0 PIX=fall',
            'fast': 'GIK=1 PIK=1 GKJ=with GIX=early PIX=fall',
        }),
    },
    'wp_oe_gg_first_1': {
        'GIK_G_rise': (3, {
            'typ': 'GIK=rise PIK=0 GKJ=1',
            'slow': 'GIK=rise PIK=0 GKJ=0',
            'fast': 'GIK=rise PIK=0 GKJ=0',
        }),
        'GIK_G_fall': (6, {
            'typ': 'GIK=fall PIK=0 GKJ=with',
            'slow': 'GIK=fall PIK=0 GKJ=early',
            'fast': 'GIK=fall PIK=0 GKJ=with',
        }),
        'PIK_G_rise': (1, {
            'typ': 'GIK=0 PIK=rise GKJ=1',
            'slow': 'GIK=0 PIK=rise GKJ=1',
            'fast': 'GIK=0 PIK=rise GKJ=1',
        }),
        'PIK_G_fall': (5, {
            'typ': 'GIK=early PIK=fall GKJ=early',
            'slow': 'GIK=early PIK=fall GKJ=early',
            'fast': 'GIK=0 PIK=fall GKJ=with',
        }),
        'GKJ_G_rise': (1, {
            'typ': 'GIK=0 PIK=1 GKJ=rise',
            'slow': 'GIK=0 PIK=1 GKJ=rise',
            'fast': 'GIK=0 PIK=1 GKJ=rise',
        }),
    },
    'wp_oe_gg_odd_1': {
        'GIK_G_rise': (8, {
            'typ': 'GIK=rise PIK=1 GKJ=0 GIX=1 PIX=1',
            'slow': 'GIK=rise PIK=0 GKJ=0 GIX=1 PIX=0',
            'fast': 'GIK=rise PIK=1 GKJ=0 GIX=1 PIX=1',
        }),
        'PIK_G_rise': (1, {
            'typ': 'GIK=0 PIK=rise GKJ=1 GIX=0 PIX=1',
            'slow': 'GIK=0 PIK=rise GKJ=1 GIX=0 PIX=1',
            'fast': 'GIK=0 PIK=rise GKJ=1 GIX=0 PIX=1',
        }),
        'GKJ_G_rise': (1, {
            'typ': 'GIK=0 PIK=1 GKJ=rise GIX=0 PIX=1',
            'slow': 'GIK=0 PIK=1 GKJ=rise GIX=0 PIX=1',
            'fast': 'GIK=0 PIK=1 GKJ=rise GIX=0 PIX=1',
        }),
        'GIX_G_fall': (24, {
            'typ': 'GIK=early PIK=with GKJ=early GIX=fall PIX=early',
            'slow': 'GIK=early PIK=with GKJ=early GIX=fall PIX=early',
            'fast': 'GIK=with PIK=with GKJ=with GIX=fall PIX=early',
        }),
        'PIX_G_fall': (40, {
            'typ': 'GIK=early PIK=with GKJ=early GIX=early PIX=fall',
            'slow': 'GIK=early PIK=with GKJ=early GIX=early PIX=fall',
            'fast': 'GIK=with PIK=with GKJ=with GIX=0 PIX=fall',
        }),
    },
    'wp_oe_gp_even_1': {
        'PIK_P_rise': (1, {
            'typ': 'PIK=rise PKJ=1 PIX=1',
            'slow': 'PIK=rise PKJ=1 PIX=1',
            'fast': 'PIK=rise PKJ=1 PIX=1',
        }),
        'PKJ_P_rise': (1, {
            'typ': 'PIK=1 PKJ=rise PIX=1',
            'slow': 'PIK=1 PKJ=rise PIX=1',
            'fast': 'PIK=1 PKJ=rise PIX=1',
        }),
        'PIX_P_rise': (1, {
            'typ': 'PIK=1 PKJ=1 PIX=rise',
            'slow': 'PIK=1 PKJ=1 PIX=rise',
            'fast': 'PIK=1 PKJ=1 PIX=rise',
        }),
        'PIX_P_fall': (1, {
            'typ': 'PIK=1 PKJ=1 PIX=fall',
            'slow': 'PIK=1 PKJ=1 PIX=fall',
            'fast': 'PIK=1 PKJ=1 PIX=fall',
        }),
    },
    'wp_oe_gp_first_1': {
        'PIK_P_rise': (1, {
            'typ': 'PIK=rise PKJ=1',
            'slow': 'PIK=rise PKJ=1',
            'fast': 'PIK=rise PKJ=1',
        }),
        'PIK_P_fall': (2, {
            'typ': 'PIK=fall PKJ=early',
            'slow': 'PIK=fall PKJ=early',
            'fast': 'PIK=fall PKJ=with',
        }),
        'PKJ_P_rise': (1, {
            'typ': 'PIK=1 PKJ=rise',
            'slow': 'PIK=1 PKJ=rise',
            'fast': 'PIK=1 PKJ=rise',
        }),
    },
    'wp_oe_gp_odd_1': {
        'PIK_P_rise': (1, {
            'typ': 'PIK=rise PKJ=1 PIX=1',
            'slow': 'PIK=rise PKJ=1 PIX=1',
            'fast': 'PIK=rise PKJ=1 PIX=1',
        }),
        'PKJ_P_rise': (1, {
            'typ': 'PIK=1 PKJ=rise PIX=1',
            'slow': 'PIK=1 PKJ=rise PIX=1',
            'fast': 'PIK=1 PKJ=rise PIX=1',
        }),
        'PIX_P_fall': (4, {
            'typ': 'PIK=with PKJ=early PIX=fall',
            'slow': 'PIK=with PKJ=early PIX=fall',
            'fast': 'PIK=with PKJ=with PIX=fall',
        }),
    },
    'wp_oe_p_1': {
        'A_P_rise': (1, {
            'typ': 'A=rise B=0',
            'slow': 'A=rise B=0',
            'fast': 'A=rise B=0',
        }),
        'A_P_fall': (1, {
            'typ': 'A=fall B=0',
            'slow': 'A=fall B=0',
            'fast': 'A=fall B=0',
        }),
        'B_P_rise': (1, {
            'typ': 'A=0 B=rise',
            'slow': 'A=0 B=rise',
            'fast': 'A=0 B=rise',
        }),
        'B_P_fall': (1, {
            'typ': 'A=0 B=fall',
            'slow': 'A=0 B=fall',
            'fast': 'A=0 B=fall',
        }),
    },
    'wp_st_buf_1': {
        'A_X_rise': (1, {
            'typ': 'A=rise',
            'slow': 'A=rise',
            'fast': 'A=rise',
        }),
        'A_X_fall': (1, {
            'typ': 'A=fall',
            'slow': 'A=fall',
            'fast': 'A=fall',
        }),
    },
    'wp_st_buf_2': {
        'A_X_rise': (1, {
            'typ': 'A=rise',
            'slow': 'A=rise',
            'fast': 'A=rise',
        }),
        'A_X_fall': (1, {
            'typ': 'A=fall',
            'slow': 'A=fall',
            'fast': 'A=fall',
        }),
    },
    'wp_st_buf_4': {
        'A_X_rise': (1, {
            'typ': 'A=rise',
            'slow': 'A=rise',
            'fast': 'A=rise',
        }),
        'A_X_fall': (1, {
            'typ': 'A=fall',
            'slow': 'A=fall',
            'fast': 'A=fall',
        }),
    },
    'wp_st_bufdual_1': {
        'A_X_rise': (1, {
            'typ': 'A=rise',
            'slow': 'A=rise',
            'fast': 'A=rise',
        }),
        'A_X_fall': (1, {
            'typ': 'A=fall',
            'slow': 'A=fall',
            'fast': 'A=fall',
        }),
        'A_XN_rise': (1, {
            'typ': 'A=fall',
            'slow': 'A=fall',
            'fast': 'A=fall',
        }),
        'A_XN_fall': (1, {
            'typ': 'A=rise',
            'slow': 'A=rise',
            'fast': 'A=rise',
        }),
    },
    'wp_st_bufdual_2': {
        'A_X_rise': (1, {
            'typ': 'A=rise',
            'slow': 'A=rise',
            'fast': 'A=rise',
        }),
        'A_X_fall': (1, {
            'typ': 'A=fall',
            'slow': 'A=fall',
            'fast': 'A=fall',
        }),
        'A_XN_rise': (1, {
            'typ': 'A=fall',
            'slow': 'A=fall',
            'fast': 'A=fall',
        }),
        'A_XN_fall': (1, {
            'typ': 'A=rise',
            'slow': 'A=rise',
            'fast': 'A=rise',
        }),
    },
    'wp_st_bufdual_4': {
        'A_X_rise': (1, {
            'typ': 'A=rise',
            'slow': 'A=rise',
            'fast': 'A=rise',
        }),
        'A_X_fall': (1, {
            'typ': 'A=fall',
            'slow': 'A=fall',
            'fast': 'A=fall',
        }),
        'A_XN_rise': (1, {
            'typ': 'A=fall',
            'slow': 'A=fall',
            'fast': 'A=fall',
        }),
        'A_XN_fall': (1, {
            'typ': 'A=rise',
            'slow': 'A=rise',
            'fast': 'A=rise',
        }),
    },
    'wp_st_xor2_1': {
        'A_Y_rise_nB': (1, {
            'typ': 'A=rise B=0',
            'slow': 'A=rise B=0',
            'fast': 'A=rise B=0',
        }),
        'A_Y_fall_nB': (1, {
            'typ': 'A=fall B=0',
            'slow': 'A=fall B=0',
            'fast': 'A=fall B=0',
        }),
        'A_Y_rise_B': (1, {
            'typ': 'A=fall B=1',
            'slow': 'A=fall B=1',
            'fast': 'A=fall B=1',
        }),
        'A_Y_fall_B': (1, {
            'typ': 'A=rise B=1',
            'slow': 'A=rise B=1',
            'fast': 'A=rise B=1',
        }),
        'B_Y_rise_nA': (1, {
            'typ': 'A=0 B=rise',
            'slow': 'A=0 B=rise',
            'fast': 'A=0 B=rise',
        }),
        'B_Y_fall_nA': (1, {
            'typ': 'A=0 B=fall',
            'slow': 'A=0 B=fall',
            'fast': 'A=0 B=fall',
        }),
        'B_Y_rise_A': (1, {
            'typ': 'A=1 B=fall',
            'slow': 'A=1 B=fall',
            'fast': 'A=1 B=fall',
        }),
        'B_Y_fall_A': (1, {
            'typ': 'A=1 B=rise',
            'slow': 'A=1 B=rise',
            'fast': 'A=1 B=rise',
        }),
    },
}
# --- end TABLE ---


def cell_arcs(c: Cell, corner: str) -> list[Arc]:
    """The cell's arcs, each with its vector at ``corner`` from ``TABLE``."""
    entries = TABLE.get(c.name, {})
    out = []
    for arc, states in candidate_arcs(c):
        vectors = entries.get(arc.key, (0, {}))[1]
        if corner not in vectors:
            raise ArcError(f"{c.name}: arc {arc.key} has no {corner} vector in "
                           f"liberty/vectors.py TABLE; run make arc-vectors")
        arc.vector = parse_vector(c, vectors[corner])
        out.append(arc)
    return out


def legal_count(c: Cell, key: str) -> int:
    return TABLE[c.name][key][0]


def stale(c: Cell) -> list[str]:
    """Entries that are not a legal state of their arc at some corner, miss or add a
    corner, or count the states wrongly."""
    bad = []
    entries = TABLE.get(c.name, {})
    arcs = candidate_arcs(c)
    for arc, states in arcs:
        entry = entries.get(arc.key)
        legal = [format_vector(c, s) for s in states]
        if entry is None or entry[0] != len(states) or sorted(entry[1]) != sorted(CORNER_NAMES):
            bad.append(f"{c.name} {arc.key}: {entry} (legal: {len(states)}, corners: "
                       f"{', '.join(CORNER_NAMES)})")
            continue
        bad += [f"{c.name} {arc.key} at {k}: '{v}' is not a legal state"
                for k, v in entry[1].items() if v not in legal]
    extra = set(entries) - {a.key for a, _ in arcs}
    bad += [f"{c.name} {k}: no such arc" for k in sorted(extra)]
    return bad
