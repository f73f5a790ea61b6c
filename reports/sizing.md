# Transistor sizing (schematic level, ngspice, kit models)

Written by `make size` (`wuprefix.sizing`); the chosen widths are in `sizing.json` and are read with `wuprefix.netlists.chosen.load_sizes(style)`. Method: Frustaci et al., Sec. III–IV — equal-resistance evaluation paths of reference width *W*n, data-driven pull-up PMOS *W*p as the smallest width whose precharge delay is not greater than the evaluation delay along the adder's critical path, minimum keeper, output inverter skew 4, clock buffers by logical effort (eq. 4).

Every output carries the D-pin load of `sg13g2_dfrbp_1` from the kit Liberty: 1.5495 fF (typ), 1.4633 fF (slow). Corners: typ = `mos_tt`, 1.20 V, 25 °C (the choice); slow = `mos_ss`, 1.08 V, 125 °C (reported). Layout grid 0.005 µm, kit minimum width 0.15 µm, sweep step 0.05 µm. Run time of the whole sizing: 63 min.

## Chosen widths

| width | µm | why |
|---|---|---|
| wn | 0.3 | smallest wn on the 0.15-0.60 µm grid whose 64-bit critical-path evaluation delay, at the smallest wpre meeting precharge <= evaluation on the 8- and 64-bit chains, is within 3% of the best wn for both D3L and odd/even (typ); see reports/sizing.md, 'Reference width wn' |
| wkeep | 0.15 | keeper at the kit minimum width (paper: minimum-sized keeper) |
| winv_n | 0.3 | output inverter NMOS unchanged from the starting sizes; its PMOS is inv_ratio x this (paper: skew ratio 4) |
| wst_n | 0.74 | static gates (XOR2, buffers): one width for every device, series devices not widened, and the XOR as NOR + AOI21, as in the kit's static cells (issue 12); not part of this sizing, but their lighter load on the chains moved wpre |
| wst_p | 0.98 | static gates (XOR2, buffers): one width for every device, series devices not widened, and the XOR as NOR + AOI21, as in the kit's static cells (issue 12); not part of this sizing, but their lighter load on the chains moved wpre |
| wclk_p (dom) | 0.15 | clocked precharge PMOS at the kit minimum (the paper's choice: every domino gate precharges in parallel); worst cell precharge delay 184 ps typ, 322 ps slow |
| wpre (d3l) | 1.1 | smallest width on the 0.05 µm step with precharge <= evaluation delay on the critical-path chains of the 8- and 64-bit adders (typ); at 1.1 µm: 8-bit eval 553 ps, precharge 549 ps; 64-bit eval 922 ps, precharge 873 ps; 1.05 µm fails on the 8-bit chain |
| wpre (oe) | 0.85 | smallest width on the 0.05 µm step with precharge <= evaluation delay on the critical-path chains of the 8- and 64-bit adders (typ); at 0.85 µm: 8-bit eval 550 ps, precharge 540 ps; 64-bit eval 922 ps, precharge 762 ps; 0.80 µm fails on the 8-bit chain |
| inverter PMOS/NMOS | 4 (ratio) | output inverter PMOS/NMOS (paper: skew ratio 4) |

Series devices are widened by the generator: a device on a longest path of *k* devices is *k* × *W*n (`cells.leaves`), including the domino foot and the even node's extra NMOS. Per-style sizes: `widths.common` plus the style's own pull-up (`dom.wclk_p`, `d3l.wpre`, `oe.wpre`); `load_sizes(style)` merges them and sets a field the style's cells never use to the kit minimum. Widths are per device; the generator draws a device wider than the layout template's finger limit (`netlists.sizes.FINGER_MAX`) as equal parallel fingers, and every simulation here uses those netlists.

## The critical-path chains

Cut out of the generated adder (`tree.verilog.instances`), so cell variants and precharge wiring are the generator's. Vector A = all ones, B = 1: bit 0 generates, every other bit propagates, so G_{n-1,0} rises through the series PIK·GKJ path of the diagonal g_0 → G1_1 → G2_3 → … → top node of column n-1; PIK of each path node (and PIX for odd/even) is fed by column n-1's propagate chain p_{n-1} → P1 → … → P^{L-1}, which in D3L is also the precharge chain. Inputs A[0], B[0], A[n-1], B[n-1] drive the real input buffers; delays are from the input source's 50 % point (30 ps edges). The evaluation delay is that of the evaluation *after* a precharge (as in operation; it is 1–2 % faster than the first one from the DC operating point, so the comparison is the stricter); the precharge delay is the last chain net (any G or P) falling through 50 %. Evaluation 3 ns, precharge 5 ns, evaluation 3 ns.

Fan-out: every chain net drives, besides the chain cells, one load instance for each real reader (cell, pin) in the generated adder that the chain does not already have, other inputs held at their precharge values, outputs loaded with the flip-flop. Readers the chain adds beyond the real net (the propagate chain's gp cell reads one P net on both PIK and PKJ) make it the more heavily loaded interior-column case.

| chain | chain cells | load instances | loads per net | extra readers |
|---|---|---|---|---|
| 8/d3l | 11 | 14 | G1_1: 2; G2_3: 1; G3_7: 1; a_0: 1; a_0_n: 1; a_7: 1; b_0: 1; b_0_n: 1; b_7: 1; g_0: 3; p_7: 1 | P1_7: wp_d3l_gp_1.PKJ; p_7: wp_d3l_gp_1.PKJ |
| 8/oe | 11 | 14 | G1_1: 2; G2_3: 1; G3_7: 1; a_0: 1; a_0_n: 1; a_7: 1; b_0: 1; b_0_n: 1; b_7: 1; g_0: 3; p_7: 1 | P1_7: wp_oe_gp_even_1.PKJ; p_7: wp_oe_gp_first_1.PKJ |
| 64/d3l | 17 | 29 | G1_1: 5; G2_3: 4; G3_7: 3; G4_15: 2; G5_31: 1; G6_63: 1; a_0: 1; a_0_n: 1; a_63: 1; b_0: 1; b_0_n: 1; b_63: 1; g_0: 6; p_63: 1 | P1_63: wp_d3l_gp_1.PKJ; P2_63: wp_d3l_gp_1.PKJ; P3_63: wp_d3l_gp_1.PKJ; P4_63: wp_d3l_gp_1.PKJ; p_63: wp_d3l_gp_1.PKJ |
| 64/oe | 17 | 29 | G1_1: 5; G2_3: 4; G3_7: 3; G4_15: 2; G5_31: 1; G6_63: 1; a_0: 1; a_0_n: 1; a_63: 1; b_0: 1; b_0_n: 1; b_63: 1; g_0: 6; p_63: 1 | P1_63: wp_oe_gp_even_1.PKJ; P2_63: wp_oe_gp_odd_1.PKJ; P3_63: wp_oe_gp_even_1.PKJ; P4_63: wp_oe_gp_odd_1.PKJ; p_63: wp_oe_gp_first_1.PKJ |

Chain cells of the 64-bit odd/even chain (instance: cell, pins):

- `Xubuf_a0`: `wp_st_bufdual_1` A=A_0_, X=a_0, XN=a_0_n
- `Xubuf_b0`: `wp_st_bufdual_1` A=B_0_, X=b_0, XN=b_0_n
- `Xubuf_a63`: `wp_st_bufdual_1` A=A_63_, X=a_63, XN=a_63_n
- `Xubuf_b63`: `wp_st_bufdual_1` A=B_63_, X=b_63, XN=b_63_n
- `Xug_0`: `wp_oe_g_1` A=a_0, B=b_0, G=g_0
- `Xugg_1_1`: `wp_oe_gg_first_1` GIK=VSS, PIK=p_63, GKJ=g_0, G=G1_1
- `Xugg_2_3`: `wp_oe_gg_even_1` GIK=VSS, PIK=P1_63, GKJ=G1_1, GIX=VSS, PIX=p_63, G=G2_3
- `Xugg_3_7`: `wp_oe_gg_odd_1` GIK=VSS, PIK=P2_63, GKJ=G2_3, GIX=VSS, PIX=P1_63, G=G3_7
- `Xugg_4_15`: `wp_oe_gg_even_1` GIK=VSS, PIK=P3_63, GKJ=G3_7, GIX=VSS, PIX=P2_63, G=G4_15
- `Xugg_5_31`: `wp_oe_gg_odd_1` GIK=VSS, PIK=P4_63, GKJ=G4_15, GIX=VSS, PIX=P3_63, G=G5_31
- `Xugg_6_63`: `wp_oe_gg_even_1` GIK=VSS, PIK=P5_63, GKJ=G5_31, GIX=VSS, PIX=P4_63, G=G6_63
- `Xup_63`: `wp_oe_p_1` A=a_63, AN=a_63_n, B=b_63, BN=b_63_n, P=p_63
- `Xugp_1_63`: `wp_oe_gp_first_1` PIK=p_63, PKJ=p_63, P=P1_63
- `Xugp_2_63`: `wp_oe_gp_even_1` PIK=P1_63, PKJ=P1_63, PIX=p_63, P=P2_63
- `Xugp_3_63`: `wp_oe_gp_odd_1` PIK=P2_63, PKJ=P2_63, PIX=P1_63, P=P3_63
- `Xugp_4_63`: `wp_oe_gp_even_1` PIK=P3_63, PKJ=P3_63, PIX=P2_63, P=P4_63
- `Xugp_5_63`: `wp_oe_gp_odd_1` PIK=P4_63, PKJ=P4_63, PIX=P3_63, P=P5_63

## Reference width *W*n

For each *W*n the smallest *W*p (0.05 µm grid, bisection up to 3 µm) meeting precharge ≤ evaluation on both the 8- and the 64-bit chain is found per style (typ); the 64-bit evaluation delay at that *W*p is the *W*n's score. Wider *W*n discharges faster but loads every evaluation input (the skewed inverters' weak NMOS then discharges more gate on the precharge) and so needs a wider pull-up. Rule: the smallest *W*n whose score is within 3% of the best for both styles. Cell columns: `wp_d3l_gg_1` alone (at that row's D3L *W*p): GKJ input capacitance (PIK = 1) and the PIK·GKJ discharge into the flip-flop load.

| *W*n (µm) | D3L *W*p 8/64 (µm) | D3L 64-bit eval / pre (ps) | odd/even *W*p 8/64 (µm) | odd/even 64-bit eval / pre (ps) | gg GKJ cap (fF) | gg node / out (ps) |
|---|---|---|---|---|---|---|
| 0.15 | 0.25/0.15 | 1331 / 1100 | 0.15/0.15 | 1341 / 919 | 0.58 | 85 / 132 |
| 0.20 | 0.50/0.35 | 1076 / 906 | 0.35/0.15 | 1075 / 856 | 0.77 | 60 / 101 |
| 0.25 | 0.75/0.60 | 962 / 869 | 0.55/0.40 | 962 / 788 | 0.96 | 49 / 86 |
| 0.30 **chosen** | 1.10/0.90 | 922 / 873 | 0.85/0.55 | 923 / 762 | 1.15 | 45 / 78 |
| 0.35 | 1.55/1.45 | 926 / 912 | 1.10/0.70 | 923 / 781 | 1.34 | 42 / 74 |
| 0.40 | 2.05/2.15 | 981 / 978 | 1.50/0.90 | 945 / 810 | 1.53 | 42 / 72 |
| 0.45 | 2.65/2.80 | 1061 / 1061 | 1.95/1.20 | 987 / 855 | 1.72 | 42 / 71 |
| 0.50 | 2.85/— | infeasible | 2.20/1.40 | 1028 / 901 | — | — |
| 0.55 | —/— | infeasible | 2.75/1.70 | 1094 / 959 | — | — |
| 0.60 | —/— | infeasible | —/2.05 | infeasible | — | — |

Best 64-bit score: D3L 922 ps, odd/even 923 ps. Chosen *W*n = **0.3 µm**: D3L 922 ps (+0.0 % vs best), odd/even 923 ps (+0.0 % vs best). The next smaller grid point, 0.25 µm, is +4.4 %, +4.3 % from the best. The paper's 0.3 µm at 90 nm scales to about 0.43 µm at 130 nm by channel length; the sweep, not the scaling, sets the value here.

## Equal evaluation paths

Each discharge path of each dynamic cell switched on alone from precharge (others low), flip-flop load on the output, at the chosen widths of its style. Time from the last input edge (CLK for domino; the data edge otherwise, with odd/even GIX/PIX rising 0.3 ns earlier as they come from depth m-2) to the dynamic node at 50 % and to the output at 50 %. The reference is a cell with one NMOS of width *W*n (domino: the foot alone) and the same pull-up, keeper and inverter. Ratio = node fall / reference node fall.

| cell | path | node typ (ps) | out typ (ps) | ratio typ | node slow (ps) | out slow (ps) | ratio slow |
|---|---|---|---|---|---|---|---|
| `wp_ref_dom` | reference: one wn NMOS (CLK) | 30.2 | 62.2 | 1.00 | 44.0 | 96.5 | 1.00 |
| `wp_dom_gg_1` | GIK, foot | 35.3 | 64.9 | 1.17 | 52.1 | 100.0 | 1.18 |
| `wp_dom_gg_1` | PIK*GKJ, foot | 45.7 | 78.0 | 1.51 | 67.7 | 120.0 | 1.54 |
| `wp_dom_gp_1` | PIK*PKJ, foot | 41.4 | 72.6 | 1.37 | 60.7 | 110.8 | 1.38 |
| `wp_dom_g_1` | A*B, foot | 41.4 | 72.6 | 1.37 | 60.7 | 110.8 | 1.38 |
| `wp_dom_p_1` | A*BN, foot | 47.8 | 80.7 | 1.58 | 71.1 | 124.5 | 1.61 |
| `wp_dom_p_1` | AN*B, foot | 47.6 | 80.5 | 1.58 | 70.7 | 124.1 | 1.61 |
| `wp_ref_d3l` | reference: one wn NMOS | 39.2 | 73.0 | 1.00 | 60.2 | 116.3 | 1.00 |
| `wp_d3l_gg_1` | GIK | 61.3 | 98.4 | 1.57 | 97.2 | 158.9 | 1.62 |
| `wp_d3l_gg_1` | GIK (PIK=1 too, GKJ=0) | 46.7 | 85.9 | 1.19 | 72.9 | 138.3 | 1.21 |
| `wp_d3l_gg_1` | PIK*GKJ | 44.6 | 77.9 | 1.14 | 67.4 | 122.0 | 1.12 |
| `wp_d3l_gp_1` | PIK*PKJ | 43.3 | 76.0 | 1.11 | 65.5 | 118.8 | 1.09 |
| `wp_d3l_g_1` | A*B | 43.3 | 76.0 | 1.11 | 65.5 | 118.8 | 1.09 |
| `wp_d3l_p_1` | A*BN | 62.9 | 99.9 | 1.60 | 98.2 | 159.5 | 1.63 |
| `wp_d3l_p_1` | AN*B | 61.4 | 98.4 | 1.57 | 96.3 | 157.6 | 1.60 |
| `wp_ref_oe` | reference: one wn NMOS | 36.8 | 70.2 | 1.00 | 55.9 | 111.1 | 1.00 |
| `wp_oe_gg_first_1` | GIK | 54.7 | 91.0 | 1.49 | 86.0 | 146.3 | 1.54 |
| `wp_oe_gg_first_1` | GIK (PIK=1 too, GKJ=0) | 43.8 | 82.5 | 1.19 | 67.8 | 132.3 | 1.21 |
| `wp_oe_gg_first_1` | PIK*GKJ | 42.4 | 75.3 | 1.15 | 63.5 | 117.3 | 1.14 |
| `wp_oe_gg_odd_1` | GIK (PIX early) | 38.2 | 72.9 | 1.04 | 58.2 | 115.9 | 1.04 |
| `wp_oe_gg_odd_1` | PIK*GKJ (PIX early) | 41.1 | 74.0 | 1.12 | 61.4 | 115.1 | 1.10 |
| `wp_oe_gg_even_1` | GIK*PIX (PIX early) | 32.2 | 62.8 | 0.87 | 47.7 | 97.7 | 0.85 |
| `wp_oe_gg_even_1` | GIK*GIX (GIX early) | 40.7 | 72.7 | 1.11 | 61.4 | 113.7 | 1.10 |
| `wp_oe_gg_even_1` | PIK*GKJ*PIX (PIX early) | 45.1 | 78.5 | 1.22 | 67.7 | 122.2 | 1.21 |
| `wp_oe_gp_odd_1` | PIK*PKJ (PIX early) | 39.2 | 71.3 | 1.06 | 58.0 | 110.4 | 1.04 |
| `wp_oe_gp_even_1` | PIK*PKJ*PIX (PIX early) | 41.8 | 74.0 | 1.13 | 62.2 | 114.5 | 1.11 |
| `wp_oe_g_1` | A*B | 41.2 | 73.4 | 1.12 | 61.8 | 114.3 | 1.11 |

Reading: the equal-resistance rule does **not** make every path discharge within a few % of the single reference device. Two effects that the rule does not address dominate: (1) a stack of *k* devices of *k* × *W*n has *k* times the gate and diffusion area, so its internal nodes and the wider drains on the dynamic node add charge (PIK·GKJ of the D3L dot: 1.14 × the reference; the three-device odd/even even node PIK·GKJ·PIX: 1.22 ×); (2) in a series pull-up the PMOS next to the dynamic node stays on when only the other precharge input rises, so the pull-up's internal node (charged to VDD) shares its charge with the dynamic node: the D3L dot's GIK path with PIK low is 1.57 × the reference, the same device with PIK high 1.19 ×. The odd/even dots do not have the second effect because their precharge inputs (from depth m-2) have already switched the pull-up off. Within one cell the spread between paths is what the rule controls; the domino GIK path is faster than PIK·GKJ because GIK (2 *W*n) + foot (3 *W*n) is 5/6 of the reference resistance: the rule sizes by the longest path through each device, so shorter parallel paths end up stronger. Worst path: `wp_d3l_p_1` A*BN (d3l).

## Pull-up PMOS *W*p (D3L and odd/even)

Full sweep at the chosen *W*n on both chains. "ok" = precharge ≤ evaluation. The chosen *W*p is the smallest width that is ok on both chains at typ; "governing" is the chain that fails one step smaller.

### D3L

Chosen *W*p = **1.1 µm** (typ), governing chain: 8-bit. 8-bit at 1.1 µm: eval 553 ps, precharge 549 ps; 64-bit at 1.1 µm: eval 922 ps, precharge 873 ps. One step smaller: 8-bit eval 547 ps, precharge 551 ps (fails); 64-bit eval 914 ps, precharge 875 ps (ok). Slow corner: the smallest width meeting the criterion there is 1.20 µm (governing 8-bit); at the typ choice the slow corner has precharge > evaluation (see the slow table).

On the 64-bit chain alone (the paper's adder) the smallest ok width would be 0.90 µm; the 8-bit chain needs more: the first levels precharge more slowly than they evaluate, and each further level precharges faster than it evaluates, so a longer chain catches up and the short 8-bit chain binds (see the arrival tables below).

Resolution check at a finer simulation step (8-bit 1.1 µm: eval 553.2 / pre 548.3 ps at 2 ps step vs 553.2 / 548.9 ps at the sweep's step, same verdict; 8-bit 1.05 µm: eval 547.0 / pre 550.8 ps at 2 ps step vs 546.9 / 551.4 ps at the sweep's step, same verdict).

D3L, typ:

| *W*p (µm) | 8-bit eval (ps) | 8-bit pre (ps) | 8-bit | 64-bit eval (ps) | 64-bit pre (ps) | 64-bit | last to precharge (64) |
|---|---|---|---|---|---|---|---|
| 0.15 | 446 | 876 | no | 797 | 1335 | no | G6_63 |
| 0.20 | 451 | 917 | no | 803 | 1391 | no | G6_63 |
| 0.25 | 456 | 856 | no | 808 | 1302 | no | G6_63 |
| 0.30 | 461 | 794 | no | 814 | 1211 | no | G6_63 |
| 0.35 | 466 | 745 | no | 819 | 1139 | no | G6_63 |
| 0.40 | 471 | 706 | no | 825 | 1083 | no | G6_63 |
| 0.45 | 476 | 676 | no | 831 | 1039 | no | G6_63 |
| 0.50 | 482 | 652 | no | 837 | 1005 | no | G6_63 |
| 0.55 | 488 | 632 | no | 844 | 978 | no | G6_63 |
| 0.60 | 493 | 616 | no | 850 | 956 | no | G6_63 |
| 0.65 | 499 | 603 | no | 856 | 938 | no | G6_63 |
| 0.70 | 505 | 592 | no | 863 | 924 | no | G6_63 |
| 0.75 | 511 | 583 | no | 870 | 912 | no | G6_63 |
| 0.80 | 516 | 575 | no | 877 | 902 | no | G6_63 |
| 0.85 | 523 | 569 | no | 884 | 894 | no | G6_63 |
| 0.90 | 528 | 564 | no | 891 | 888 | ok | G6_63 |
| 0.95 | 535 | 559 | no | 898 | 883 | ok | G6_63 |
| 1.00 | 541 | 554 | no | 906 | 878 | ok | G6_63 |
| 1.05 | 547 | 551 | no | 914 | 875 | ok | G6_63 |
| 1.10 **chosen** | 553 | 549 | ok | 922 | 873 | ok | G6_63 |
| 1.15 | 559 | 547 | ok | 929 | 872 | ok | G6_63 |
| 1.20 | 566 | 545 | ok | 937 | 871 | ok | G6_63 |
| 1.25 | 572 | 544 | ok | 946 | 870 | ok | G6_63 |
| 1.30 | 578 | 543 | ok | 954 | 871 | ok | G6_63 |
| 1.35 | 585 | 543 | ok | 962 | 871 | ok | G6_63 |
| 1.40 | 591 | 542 | ok | 971 | 872 | ok | G6_63 |
| 1.45 | 597 | 542 | ok | 980 | 874 | ok | G6_63 |
| 1.50 | 604 | 542 | ok | 989 | 875 | ok | G6_63 |
| 1.55 | 610 | 543 | ok | 998 | 877 | ok | G6_63 |
| 1.60 | 617 | 543 | ok | 1008 | 879 | ok | G6_63 |
| 1.65 | 623 | 544 | ok | 1017 | 881 | ok | G6_63 |
| 1.70 | 629 | 545 | ok | 1027 | 884 | ok | G6_63 |
| 1.75 | 636 | 545 | ok | 1037 | 886 | ok | G6_63 |
| 1.80 | 643 | 546 | ok | 1047 | 889 | ok | G6_63 |
| 1.85 | 649 | 548 | ok | 1058 | 892 | ok | G6_63 |
| 1.90 | 656 | 549 | ok | 1068 | 895 | ok | G6_63 |
| 1.95 | 662 | 550 | ok | 1079 | 899 | ok | G6_63 |
| 2.00 | 668 | 551 | ok | 1089 | 902 | ok | G6_63 |

D3L, slow:

| *W*p (µm) | 8-bit eval (ps) | 8-bit pre (ps) | 8-bit | 64-bit eval (ps) | 64-bit pre (ps) | 64-bit | last to precharge (64) |
|---|---|---|---|---|---|---|---|
| 0.15 | 694 | 1546 | no | 1240 | 2348 | no | G6_63 |
| 0.20 | 702 | 1538 | no | 1249 | 2334 | no | G6_63 |
| 0.25 | 710 | 1402 | no | 1258 | 2133 | no | G6_63 |
| 0.30 | 718 | 1286 | no | 1267 | 1963 | no | G6_63 |
| 0.35 | 727 | 1199 | no | 1276 | 1837 | no | G6_63 |
| 0.40 | 735 | 1133 | no | 1286 | 1742 | no | G6_63 |
| 0.45 | 744 | 1082 | no | 1296 | 1669 | no | G6_63 |
| 0.50 | 753 | 1042 | no | 1306 | 1613 | no | G6_63 |
| 0.55 | 762 | 1010 | no | 1317 | 1569 | no | G6_63 |
| 0.60 | 771 | 985 | no | 1327 | 1534 | no | G6_63 |
| 0.65 | 780 | 964 | no | 1338 | 1506 | no | G6_63 |
| 0.70 | 790 | 947 | no | 1349 | 1484 | no | G6_63 |
| 0.75 | 799 | 932 | no | 1360 | 1466 | no | G6_63 |
| 0.80 | 808 | 921 | no | 1372 | 1451 | no | G6_63 |
| 0.85 | 818 | 911 | no | 1383 | 1440 | no | G6_63 |
| 0.90 | 828 | 903 | no | 1395 | 1431 | no | G6_63 |
| 0.95 | 837 | 896 | no | 1407 | 1424 | no | G6_63 |
| 1.00 | 848 | 892 | no | 1421 | 1422 | no | G6_63 |
| 1.05 | 857 | 888 | no | 1433 | 1417 | ok | G6_63 |
| 1.10 | 867 | 884 | no | 1446 | 1414 | ok | G6_63 |
| 1.15 | 877 | 881 | no | 1459 | 1412 | ok | G6_63 |
| 1.20 | 887 | 878 | ok | 1472 | 1411 | ok | G6_63 |
| 1.25 | 897 | 876 | ok | 1485 | 1411 | ok | G6_63 |
| 1.30 | 907 | 875 | ok | 1498 | 1412 | ok | G6_63 |
| 1.35 | 917 | 874 | ok | 1512 | 1414 | ok | G6_63 |
| 1.40 | 928 | 874 | ok | 1526 | 1416 | ok | G6_63 |
| 1.45 | 938 | 874 | ok | 1540 | 1418 | ok | G6_63 |
| 1.50 | 948 | 875 | ok | 1554 | 1421 | ok | G6_63 |
| 1.55 | 958 | 875 | ok | 1569 | 1425 | ok | G6_63 |
| 1.60 | 969 | 876 | ok | 1584 | 1429 | ok | G6_63 |
| 1.65 | 979 | 878 | ok | 1599 | 1433 | ok | G6_63 |
| 1.70 | 989 | 879 | ok | 1615 | 1438 | ok | G6_63 |
| 1.75 | 1000 | 881 | ok | 1630 | 1443 | ok | G6_63 |
| 1.80 | 1010 | 883 | ok | 1646 | 1448 | ok | G6_63 |
| 1.85 | 1020 | 885 | ok | 1663 | 1453 | ok | G6_63 |
| 1.90 | 1031 | 887 | ok | 1679 | 1459 | ok | G6_63 |
| 1.95 | 1041 | 890 | ok | 1696 | 1465 | ok | G6_63 |
| 2.00 | 1051 | 893 | ok | 1712 | 1473 | ok | G6_63 |

### odd/even

Chosen *W*p = **0.85 µm** (typ), governing chain: 8-bit. 8-bit at 0.85 µm: eval 550 ps, precharge 540 ps; 64-bit at 0.85 µm: eval 922 ps, precharge 762 ps. One step smaller: 8-bit eval 544 ps, precharge 545 ps (fails); 64-bit eval 915 ps, precharge 770 ps (ok). Slow corner: the smallest width meeting the criterion there is 0.90 µm (governing 8-bit); at the typ choice the slow corner has precharge > evaluation (see the slow table).

On the 64-bit chain alone (the paper's adder) the smallest ok width would be 0.55 µm; the 8-bit chain needs more: the first levels precharge more slowly than they evaluate, and each further level precharges faster than it evaluates, so a longer chain catches up and the short 8-bit chain binds (see the arrival tables below).

Resolution check at a finer simulation step (8-bit 0.85 µm: eval 550.5 / pre 539.7 ps at 2 ps step vs 550.5 / 540.0 ps at the sweep's step, same verdict; 8-bit 0.8 µm: eval 544.2 / pre 545.0 ps at 2 ps step vs 544.2 / 545.3 ps at the sweep's step, same verdict).

odd/even, typ:

| *W*p (µm) | 8-bit eval (ps) | 8-bit pre (ps) | 8-bit | 64-bit eval (ps) | 64-bit pre (ps) | 64-bit | last to precharge (64) |
|---|---|---|---|---|---|---|---|
| 0.15 | 465 | 811 | no | 826 | 1211 | no | G6_63 |
| 0.20 | 470 | 847 | no | 832 | 1259 | no | G6_63 |
| 0.25 | 476 | 790 | no | 838 | 1169 | no | G6_63 |
| 0.30 | 482 | 734 | no | 844 | 1078 | no | G6_63 |
| 0.35 | 488 | 690 | no | 851 | 1007 | no | G6_63 |
| 0.40 | 494 | 657 | no | 858 | 952 | no | G6_63 |
| 0.45 | 500 | 631 | no | 865 | 909 | no | G6_63 |
| 0.50 | 507 | 610 | no | 872 | 875 | no | G6_63 |
| 0.55 | 513 | 593 | no | 879 | 848 | ok | G6_63 |
| 0.60 | 519 | 579 | no | 886 | 826 | ok | G6_63 |
| 0.65 | 525 | 568 | no | 893 | 808 | ok | G6_63 |
| 0.70 | 532 | 559 | no | 900 | 793 | ok | G6_63 |
| 0.75 | 538 | 552 | no | 907 | 781 | ok | G6_63 |
| 0.80 | 544 | 545 | no | 915 | 770 | ok | G6_63 |
| 0.85 **chosen** | 551 | 540 | ok | 923 | 762 | ok | G6_63 |
| 0.90 | 557 | 536 | ok | 930 | 755 | ok | G6_63 |
| 0.95 | 563 | 532 | ok | 938 | 748 | ok | G6_63 |
| 1.00 | 570 | 528 | ok | 946 | 742 | ok | G6_63 |
| 1.05 | 576 | 526 | ok | 954 | 738 | ok | G6_63 |
| 1.10 | 583 | 524 | ok | 963 | 735 | ok | G6_63 |
| 1.15 | 589 | 522 | ok | 971 | 732 | ok | G6_63 |
| 1.20 | 595 | 521 | ok | 979 | 730 | ok | G6_63 |
| 1.25 | 602 | 520 | ok | 987 | 728 | ok | G6_63 |
| 1.30 | 608 | 519 | ok | 996 | 727 | ok | G6_63 |
| 1.35 | 614 | 519 | ok | 1005 | 726 | ok | G6_63 |
| 1.40 | 621 | 519 | ok | 1013 | 725 | ok | G6_63 |
| 1.45 | 627 | 519 | ok | 1022 | 725 | ok | G6_63 |
| 1.50 | 634 | 519 | ok | 1031 | 725 | ok | G6_63 |
| 1.55 | 640 | 519 | ok | 1040 | 725 | ok | G6_63 |
| 1.60 | 646 | 520 | ok | 1049 | 725 | ok | G6_63 |
| 1.65 | 653 | 521 | ok | 1059 | 726 | ok | G6_63 |
| 1.70 | 659 | 521 | ok | 1068 | 727 | ok | G6_63 |
| 1.75 | 666 | 522 | ok | 1077 | 728 | ok | G6_63 |
| 1.80 | 672 | 523 | ok | 1087 | 729 | ok | G6_63 |
| 1.85 | 678 | 524 | ok | 1097 | 730 | ok | G6_63 |
| 1.90 | 685 | 526 | ok | 1106 | 732 | ok | G6_63 |
| 1.95 | 691 | 527 | ok | 1116 | 734 | ok | G6_63 |
| 2.00 | 697 | 528 | ok | 1125 | 735 | ok | G6_63 |

odd/even, slow:

| *W*p (µm) | 8-bit eval (ps) | 8-bit pre (ps) | 8-bit | 64-bit eval (ps) | 64-bit pre (ps) | 64-bit | last to precharge (64) |
|---|---|---|---|---|---|---|---|
| 0.15 | 721 | 1425 | no | 1281 | 2121 | no | G6_63 |
| 0.20 | 730 | 1416 | no | 1291 | 2097 | no | G6_63 |
| 0.25 | 740 | 1290 | no | 1301 | 1898 | no | G6_63 |
| 0.30 | 749 | 1186 | no | 1312 | 1733 | no | G6_63 |
| 0.35 | 759 | 1110 | no | 1323 | 1610 | no | G6_63 |
| 0.40 | 769 | 1053 | no | 1334 | 1518 | no | G6_63 |
| 0.45 | 779 | 1010 | no | 1345 | 1448 | no | G6_63 |
| 0.50 | 789 | 976 | no | 1356 | 1394 | no | G6_63 |
| 0.55 | 799 | 949 | no | 1367 | 1351 | ok | G6_63 |
| 0.60 | 809 | 928 | no | 1379 | 1317 | ok | G6_63 |
| 0.65 | 819 | 910 | no | 1391 | 1289 | ok | G6_63 |
| 0.70 | 829 | 895 | no | 1402 | 1266 | ok | G6_63 |
| 0.75 | 839 | 884 | no | 1414 | 1247 | ok | G6_63 |
| 0.80 | 849 | 874 | no | 1426 | 1231 | ok | G6_63 |
| 0.85 | 859 | 866 | no | 1439 | 1219 | ok | G6_63 |
| 0.90 | 869 | 859 | ok | 1451 | 1208 | ok | G6_63 |
| 0.95 | 879 | 854 | ok | 1464 | 1199 | ok | G6_63 |
| 1.00 | 890 | 851 | ok | 1477 | 1194 | ok | G6_63 |
| 1.05 | 900 | 847 | ok | 1490 | 1188 | ok | G6_63 |
| 1.10 | 910 | 844 | ok | 1503 | 1183 | ok | G6_63 |
| 1.15 | 920 | 841 | ok | 1516 | 1178 | ok | G6_63 |
| 1.20 | 930 | 839 | ok | 1530 | 1175 | ok | G6_63 |
| 1.25 | 940 | 838 | ok | 1543 | 1173 | ok | G6_63 |
| 1.30 | 950 | 837 | ok | 1556 | 1171 | ok | G6_63 |
| 1.35 | 961 | 837 | ok | 1570 | 1170 | ok | G6_63 |
| 1.40 | 971 | 837 | ok | 1584 | 1169 | ok | G6_63 |
| 1.45 | 981 | 837 | ok | 1598 | 1169 | ok | G6_63 |
| 1.50 | 991 | 837 | ok | 1612 | 1169 | ok | G6_63 |
| 1.55 | 1001 | 838 | ok | 1626 | 1170 | ok | G6_63 |
| 1.60 | 1011 | 839 | ok | 1641 | 1171 | ok | G6_63 |
| 1.65 | 1022 | 841 | ok | 1655 | 1173 | ok | G6_63 |
| 1.70 | 1032 | 842 | ok | 1670 | 1174 | ok | G6_63 |
| 1.75 | 1042 | 844 | ok | 1685 | 1176 | ok | G6_63 |
| 1.80 | 1052 | 846 | ok | 1699 | 1179 | ok | G6_63 |
| 1.85 | 1062 | 848 | ok | 1714 | 1181 | ok | G6_63 |
| 1.90 | 1073 | 850 | ok | 1730 | 1184 | ok | G6_63 |
| 1.95 | 1083 | 852 | ok | 1745 | 1187 | ok | G6_63 |
| 2.00 | 1092 | 855 | ok | 1759 | 1191 | ok | G6_63 |

## Arrival per chain net at the chosen widths (typ)

Evaluation (first evaluation, rising) / precharge (falling) arrival in ps from the input edge. D3L's precharge ripples through every level of the propagate chain; odd/even's only through every other level (P^m precharges when P^{m-2} falls).

8-bit:

| net | D3L eval / pre | odd/even eval / pre |
|---|---|---|
| g_0 | 174 / 176 | 167 / 177 |
| G1_1 | 338 / 411 | 345 / 479 |
| G2_3 | 459 / 499 | 462 / 511 |
| G3_7 | 558 / 549 | 556 / 540 |
| p_7 | 211 / 234 | 209 / 271 |
| P1_7 | 341 / 358 | 345 / 421 |
| P2_7 | 442 / 446 | 431 / 421 |

64-bit:

| net | D3L eval / pre | odd/even eval / pre |
|---|---|---|
| g_0 | 182 / 195 | 175 / 196 |
| G1_1 | 348 / 429 | 355 / 498 |
| G2_3 | 480 / 520 | 487 / 533 |
| G3_7 | 605 / 622 | 609 / 598 |
| G4_15 | 723 / 723 | 729 / 672 |
| G5_31 | 836 / 824 | 838 / 722 |
| G6_63 | 933 / 873 | 936 / 762 |
| p_63 | 211 / 235 | 209 / 272 |
| P1_63 | 341 / 358 | 350 / 429 |
| P2_63 | 453 / 466 | 464 / 472 |
| P3_63 | 564 / 574 | 578 / 559 |
| P4_63 | 674 / 682 | 681 / 619 |
| P5_63 | 772 / 770 | 768 / 656 |

## Domino precharge PMOS

*W*clk,p = 0.15 µm (kit minimum), the paper's choice: every domino gate precharges in parallel when CLK falls, so the adder's precharge time is one gate's, not a chain's. Truth-table bench of each domino cell at the chosen widths (`spice.bench`):

| cell | corner | truth table | evaluate (ps) | precharge (ps) |
|---|---|---|---|---|
| `wp_dom_g_1` | slow | pass | 111 | 251 |
| `wp_dom_g_1` | typ | pass | 73 | 145 |
| `wp_dom_gg_1` | slow | pass | 121 | 301 |
| `wp_dom_gg_1` | typ | pass | 78 | 171 |
| `wp_dom_gp_1` | slow | pass | 111 | 251 |
| `wp_dom_gp_1` | typ | pass | 73 | 145 |
| `wp_dom_p_1` | slow | pass | 125 | 322 |
| `wp_dom_p_1` | typ | pass | 81 | 184 |
- typ: slowest domino precharge 184 ps; the 8-bit domino adder evaluates through at least 4 cells (g/p and 3 dot levels), at least 4 × 73 ps = 291 ps (fastest cell evaluation): the precharge is shorter.
- slow: slowest domino precharge 322 ps; the 8-bit domino adder evaluates through at least 4 cells (g/p and 3 dot levels), at least 4 × 111 ps = 445 ps (fastest cell evaluation): the precharge is shorter.

## Domino clock buffers (eq. 4)

CLK pin capacitance of each clocked cell (charge over a full edge / VDD, data inputs low, typ) and the input of `wp_dom_clkinv_1` (= *C*g1):

| pin | fF |
|---|---|
| `wp_dom_clkinv_1` | 3.49 |
| `wp_dom_g_1` | 1.67 |
| `wp_dom_gg_1` | 1.69 |
| `wp_dom_gp_1` | 1.67 |
| `wp_dom_p_1` | 1.74 |

Eq. 4, C_g2/C_g1 = 6 C_g3/C_g2 = C_g4/C_g3 = C_L^m/C_g4, is a four-inverter chain with equal stage effort *f* whose stages 1–2 are shared and whose stage 2 branches to one stage-3/4 pair per depth level (the 6 is that branching with six equal levels). With unequal levels: *f* = (Σ_m C_L^m / C_g1)^(1/4), C_g2 = f C_g1, C_g3^m = C_L^m / f², C_g4^m = C_L^m / f. Four stages also keep CLK's polarity. Drives are in units of `wp_dom_clkinv_1` (its input = C_g1) and mapped to the nearest whole drive as parallel clkinv_8/4/2/1 cells.

### 8-bit

Σ C_L = 72.7 fF, C_g1 = 3.49 fF, stage effort *f* = 2.14; stage 2: 2.14 → 2 = 2 (realised C_g2/C_g1 = 2.00, ΣC_g3/C_g2 = 2.50).

| level | clocked cells | C_L (fF) | stage 3 drive | mapped | stage 4 drive | mapped | realised C_g4/C_g3 | realised C_L/C_g4 |
|---|---|---|---|---|---|---|---|---|
| 0 | 8 g, 8 p | 27.3 | 1.72 | 2 = 2 | 3.67 | 4 = 4 | 2.00 | 1.96 |
| 1 | 7 gg, 6 gp | 21.8 | 1.37 | 1 = 1 | 2.93 | 3 = 2+1 | 3.00 | 2.09 |
| 2 | 6 gg, 4 gp | 16.8 | 1.06 | 1 = 1 | 2.26 | 2 = 2 | 2.00 | 2.41 |
| 3 | 4 gg | 6.7 | 0.42 | 1 = 1 | 0.91 | 1 = 1 | 1.00 | 1.93 |

### 64-bit

Σ C_L = 1191.2 fF, C_g1 = 3.49 fF, stage effort *f* = 4.30; stage 2: 4.30 → 4 = 4 (realised C_g2/C_g1 = 4.00, ΣC_g3/C_g2 = 4.50).

| level | clocked cells | C_L (fF) | stage 3 drive | mapped | stage 4 drive | mapped | realised C_g4/C_g3 | realised C_L/C_g4 |
|---|---|---|---|---|---|---|---|---|
| 0 | 64 g, 64 p | 218.6 | 3.39 | 3 = 2+1 | 14.59 | 15 = 8+4+2+1 | 5.00 | 4.18 |
| 1 | 63 gg, 62 gp | 209.9 | 3.26 | 3 = 2+1 | 14.00 | 14 = 8+4+2 | 4.67 | 4.30 |
| 2 | 62 gg, 60 gp | 204.9 | 3.18 | 3 = 2+1 | 13.67 | 14 = 8+4+2 | 4.67 | 4.20 |
| 3 | 60 gg, 56 gp | 194.8 | 3.02 | 3 = 2+1 | 12.99 | 13 = 8+4+1 | 4.33 | 4.30 |
| 4 | 56 gg, 48 gp | 174.7 | 2.71 | 3 = 2+1 | 11.65 | 12 = 8+4 | 4.00 | 4.17 |
| 5 | 48 gg, 32 gp | 134.4 | 2.09 | 2 = 2 | 8.97 | 9 = 8+1 | 4.50 | 4.28 |
| 6 | 32 gg | 53.9 | 0.84 | 1 = 1 | 3.60 | 4 = 4 | 4.00 | 3.87 |

`tree/clock.py` builds every domino adder's clock tree by this eq. 4 sizing (stage 2 and the per-level stages 3/4 as parallel clkinv cells), from the pin capacitances recorded in `sizing.json` (`clock_pin_fF`); a test checks that it reproduces these tables.

## Input buffers (drives 1, 2, 4)

Not swept: static CMOS, every finger at `wst_n` / `wst_p` (one finger pair = 1x). `wp_st_buf_<d>` keeps its first stage (A → XN) at 1x and puts the drive in its output stage (XN → X), the kit's pattern: `sg13g2_buf_2`/`_4` grow the first stage far less than the output stage (widths below, from the kit's CDL); at drive 4 a 1x first stage makes the stage fan-out larger than the kit's, a 2x one would make it smaller and double the input. `wp_st_bufdual_<d>` scales both stages: XN is an output too, feeding the propagate cells' complement inputs with a load like X's, and X's delay contains XN's, so a 1x XN stage would slow both outputs; the price is an input *d* times `wp_st_bufdual_1`'s. Widths in µm, fingers summed: NMOS (fingers) / PMOS (fingers); stage fan-out = output-stage gate width over first-stage gate width.

| cell | first stage → XN | output stage → X | stage fan-out | kit cell | kit first stage | kit output stage | kit fan-out |
|---|---|---|---|---|---|---|---|
| `wp_st_buf_1` | 0.74 (1) / 0.98 (1) | 0.74 (1) / 0.98 (1) | 1.00 | `sg13g2_buf_1` | 0.55 (1) / 0.84 (1) | 0.74 (1) / 1.12 (1) | 1.34 |
| `wp_st_buf_2` | 0.74 (1) / 0.98 (1) | 1.48 (2) / 1.96 (2) | 2.00 | `sg13g2_buf_2` | 0.64 (1) / 1.00 (1) | 1.48 (2) / 2.24 (2) | 2.27 |
| `wp_st_buf_4` | 0.74 (1) / 0.98 (1) | 2.96 (4) / 3.92 (4) | 4.00 | `sg13g2_buf_4` | 0.74 (1) / 1.68 (2) | 2.96 (4) / 4.48 (4) | 3.07 |
| `wp_st_bufdual_1` | 0.74 (1) / 0.98 (1) | 0.74 (1) / 0.98 (1) | 1.00 | `sg13g2_buf_1` | 0.55 (1) / 0.84 (1) | 0.74 (1) / 1.12 (1) | 1.34 |
| `wp_st_bufdual_2` | 1.48 (2) / 1.96 (2) | 1.48 (2) / 1.96 (2) | 1.00 | `sg13g2_buf_2` | 0.64 (1) / 1.00 (1) | 1.48 (2) / 2.24 (2) | 2.27 |
| `wp_st_bufdual_4` | 2.96 (4) / 3.92 (4) | 2.96 (4) / 3.92 (4) | 1.00 | `sg13g2_buf_4` | 0.74 (1) / 1.68 (2) | 2.96 (4) / 4.48 (4) | 3.07 |

## Drives 2 and 4

Written by `make size-drives` (the last step of `make size`, `sizing.drive_sweep`, 8 min). The paper's rules at each drive *d*: reference NMOS *d* × *W*n, so every evaluation path is still one reference device of that drive (series devices *k* × *d* × *W*n); output inverter *d* × the drive-1 inverter, PMOS/NMOS still 4; keeper *d* × the drive-1 (kit minimum) keeper, so the keeper-to-pull-down ratio is drive 1's; the pull-up measured, not scaled: the smallest width on the 0.05 µm step with precharge ≤ evaluation on the 8- and 64-bit critical-path chains of the adder the generator builds with every cell that has the drive at *d* (`DRIVE=d`: the dots and propagate cells at the largest drive up to *d* the catalogue draws; its generate cells and input buffers stay at drive 1). Drawn as copies (`netlists.generate`): the pull-down of a drive-*d* cell is *d* copies of the drive-1 pull-down, the data-driven pull-up the smallest multiple of *d* copies of its network whose devices fit the template's 0.98 µm PMOS band, each copy with internal nodes of its own; the widths below are the totals.

| style | drive | *W*n × d (µm) | inverter N / P (µm) | keeper (µm) | pull-up (µm) | ×drive-1 | 8-bit eval / pre (ps) | 64-bit eval / pre (ps) | one step smaller | slow minimum (µm) |
|---|---|---|---|---|---|---|---|---|---|---|
| D3L | 1 | 0.3 | 0.3 / 1.2 | 0.15 | 1.1 | 1.00 | see above | see above | see above | see above |
| D3L | 2 | 0.6 | 0.6 / 2.4 | 0.3 | **2.6** | 2.36 | 567 / 566 | 927 / 892 | 8-bit 564 / 566 fails; 64-bit 924 / 892 ok | 2.60 |
| odd/even | 1 | 0.3 | 0.3 / 1.2 | 0.15 | 0.85 | 1.00 | see above | see above | see above | see above |
| odd/even | 2 | 0.6 | 0.6 / 2.4 | 0.3 | **1.95** | 2.29 | 552 / 548 | 911 / 763 | 8-bit 549 / 550 fails; 64-bit 908 / 766 ok | 1.95 |

The pull-up does not scale with the drive: the ratio column is the measured factor over the drive-1 width.

Domino (clocked PMOS, checked as at drive 1):

| drive | *W*clk,p (µm) | corner | slowest precharge (ps) | fastest evaluation (ps) | 8-bit evaluation ≥ (ps) | check |
|---|---|---|---|---|---|---|
| 2 | 0.3 | typ | 246 | 65 | 4 × 65 = 258 | precharge shorter |
| 2 | 0.3 | slow | 391 | 100 | 4 × 100 = 400 | precharge shorter |

Equal evaluation paths at each drive (as the drive-1 table above: node fall from the last input edge, flip-flop load; ratio over a reference cell with one NMOS of *d* × *W*n and the same pull-up, keeper and inverter):

| cell | path | drive | node typ (ps) | ratio typ | node slow (ps) | ratio slow |
|---|---|---|---|---|---|---|
| `wp_d3l_gg_2` | GIK | 2 | 59.8 | 1.59 | 97.5 | 1.65 |
| `wp_d3l_gg_2` | GIK (PIK=1 too, GKJ=0) | 2 | 45.7 | 1.22 | 72.6 | 1.23 |
| `wp_d3l_gg_2` | PIK*GKJ | 2 | 43.6 | 1.16 | 67.1 | 1.14 |
| `wp_d3l_gp_2` | PIK*PKJ | 2 | 42.4 | 1.13 | 65.3 | 1.10 |
| `wp_d3l_p_2` | A*BN | 2 | 62.4 | 1.66 | 100.3 | 1.70 |
| `wp_d3l_p_2` | AN*B | 2 | 59.3 | 1.58 | 95.9 | 1.62 |
| `wp_dom_gg_2` | GIK, foot | 2 | 33.4 | 1.22 | 49.7 | 1.23 |
| `wp_dom_gg_2` | PIK*GKJ, foot | 2 | 43.0 | 1.58 | 64.3 | 1.59 |
| `wp_dom_gp_2` | PIK*PKJ, foot | 2 | 39.0 | 1.43 | 57.8 | 1.43 |
| `wp_dom_p_2` | A*BN, foot | 2 | 44.9 | 1.64 | 67.5 | 1.67 |
| `wp_dom_p_2` | AN*B, foot | 2 | 44.7 | 1.64 | 67.1 | 1.66 |
| `wp_oe_gg_even_2` | GIK*GIX (GIX early) | 2 | 39.4 | 1.14 | 61.0 | 1.13 |
| `wp_oe_gg_even_2` | GIK*PIX (PIX early) | 2 | 30.6 | 0.88 | 46.1 | 0.86 |
| `wp_oe_gg_even_2` | PIK*GKJ*PIX (PIX early) | 2 | 43.1 | 1.24 | 65.7 | 1.22 |
| `wp_oe_gg_first_2` | GIK | 2 | 52.1 | 1.50 | 84.0 | 1.56 |
| `wp_oe_gg_first_2` | GIK (PIK=1 too, GKJ=0) | 2 | 42.1 | 1.21 | 66.2 | 1.23 |
| `wp_oe_gg_first_2` | PIK*GKJ | 2 | 40.9 | 1.18 | 62.2 | 1.15 |
| `wp_oe_gg_odd_2` | GIK (PIX early) | 2 | 35.0 | 1.01 | 54.5 | 1.01 |
| `wp_oe_gg_odd_2` | PIK*GKJ (PIX early) | 2 | 38.9 | 1.12 | 59.1 | 1.10 |
| `wp_oe_gp_even_2` | PIK*PKJ*PIX (PIX early) | 2 | 40.1 | 1.16 | 60.6 | 1.12 |
| `wp_oe_gp_odd_2` | PIK*PKJ (PIX early) | 2 | 37.1 | 1.07 | 55.9 | 1.04 |
| `wp_ref_d3l_2` | reference: one wn NMOS | 2 | 37.6 | 1.00 | 59.1 | 1.00 |
| `wp_ref_dom_2` | reference: one wn NMOS (CLK) | 2 | 27.3 | 1.00 | 40.4 | 1.00 |
| `wp_ref_oe_2` | reference: one wn NMOS | 2 | 34.7 | 1.00 | 53.9 | 1.00 |

Input capacitance (fF, typ; `pin_fF`, what the generator's drive choice reads), largest pin of each cell at its drives:

| cell (drive 1) | largest pin | fF at drive 1 / 2 / 4 | over drive 1 |
|---|---|---|---|
| `wp_d3l_gg_1` | GIK | 2.56 / 5.81 | 2.27 |
| `wp_d3l_gp_1` | PIK | 2.13 / 4.85 | 2.27 |
| `wp_d3l_p_1` | B | 3.30 / 7.35 | 2.23 |
| `wp_dom_clkinv_1` | A | 3.49 / 6.97 / 13.95 | 2.00 / 4.00 |
| `wp_dom_gg_1` | GKJ | 0.96 / 1.91 | 2.00 |
| `wp_dom_gp_1` | PKJ | 0.89 / 1.78 | 2.00 |
| `wp_dom_p_1` | B | 1.08 / 2.17 | 2.00 |
| `wp_oe_gg_even_1` | GIX | 2.70 / 5.76 | 2.13 |
| `wp_oe_gg_first_1` | GIK | 2.14 / 4.72 | 2.20 |
| `wp_oe_gg_odd_1` | GIX | 1.21 / 2.78 | 2.30 |
| `wp_oe_gp_even_1` | PIX | 2.68 / 5.72 | 2.13 |
| `wp_oe_gp_first_1` | PIK | 1.79 / 3.94 | 2.20 |
| `wp_oe_gp_odd_1` | PIX | 1.21 / 2.78 | 2.30 |
| `wp_oe_p_1` | B | 2.85 / 6.17 | 2.16 |
| `wp_st_buf_1` | A | 3.49 / 3.49 / 3.49 | 1.00 / 1.00 |
| `wp_st_bufdual_1` | A | 3.49 / 6.97 / 13.95 | 2.00 / 4.00 |
| `wp_st_xor2_1` | B | 6.09 / 12.18 / 24.37 | 2.00 / 4.00 |

## What remains

- Post-layout re-check (the paper's figures are post-layout); plots need matplotlib, which is not installed — the tables above carry the data.

