# Transistor sizing (schematic level, ngspice, kit models)

Written by `make size` (`wuprefix.sizing`); the chosen widths are in `sizing.json` and are read with `wuprefix.netlists.chosen.load_sizes(style)`. Method: Frustaci et al., Sec. III–IV — equal-resistance evaluation paths of reference width *W*n, data-driven pull-up PMOS *W*p as the smallest width whose precharge delay is not greater than the evaluation delay along the adder's critical path, minimum keeper, output inverter skew 4, clock buffers by logical effort (eq. 4).

Every output carries the D-pin load of `sg13g2_dfrbp_1` from the kit Liberty: 1.5495 fF (typ), 1.4633 fF (slow). Corners: typ = `mos_tt`, 1.20 V, 25 °C (the choice); slow = `mos_ss`, 1.08 V, 125 °C (reported). Layout grid 0.005 µm, kit minimum width 0.15 µm, sweep step 0.05 µm. Run time of the whole sizing: 17 min.

## Chosen widths

| width | µm | why |
|---|---|---|
| wn | 0.3 | smallest wn on the 0.15-0.60 µm grid whose 64-bit critical-path evaluation delay, at the smallest wpre meeting precharge <= evaluation on the 8- and 64-bit chains, is within 3% of the best wn for both D3L and odd/even (typ); see reports/sizing.md, 'Reference width wn' |
| wkeep | 0.15 | keeper at the kit minimum width (paper: minimum-sized keeper) |
| winv_n | 0.3 | output inverter NMOS unchanged from the starting sizes; its PMOS is inv_ratio x this (paper: skew ratio 4) |
| wst_n | 0.74 | static gates: starting sizes, not part of this sizing |
| wst_p | 0.98 | static gates: starting sizes, not part of this sizing |
| wclk_p (dom) | 0.15 | clocked precharge PMOS at the kit minimum (the paper's choice: every domino gate precharges in parallel); worst cell precharge delay 184 ps typ, 322 ps slow |
| wpre (d3l) | 1 | smallest width on the 0.05 µm step with precharge <= evaluation delay on the critical-path chains of the 8- and 64-bit adders (typ); at 1.0 µm: 8-bit eval 579 ps, precharge 572 ps; 64-bit eval 985 ps, precharge 896 ps; 0.95 µm fails on the 8-bit chain |
| wpre (oe) | 0.75 | smallest width on the 0.05 µm step with precharge <= evaluation delay on the critical-path chains of the 8- and 64-bit adders (typ); at 0.75 µm: 8-bit eval 578 ps, precharge 568 ps; 64-bit eval 988 ps, precharge 798 ps; 0.70 µm fails on the 8-bit chain |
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
| 0.15 | 0.15/0.15 | 1427 / 1143 | 0.15/0.15 | 1463 / 940 | 0.55 | 83 / 129 |
| 0.20 | 0.45/0.30 | 1165 / 956 | 0.35/0.15 | 1173 / 876 | 0.77 | 59 / 100 |
| 0.25 | 0.70/0.50 | 1041 / 898 | 0.50/0.35 | 1041 / 831 | 0.96 | 49 / 85 |
| 0.30 **chosen** | 1.00/0.70 | 985 / 896 | 0.75/0.45 | 988 / 799 | 1.15 | 44 / 77 |
| 0.35 | 1.40/1.10 | 970 / 924 | 1.00/0.60 | 983 / 808 | 1.34 | 41 / 72 |
| 0.40 | 1.90/1.80 | 987 / 978 | 1.35/0.75 | 985 / 830 | 1.53 | 40 / 70 |
| 0.45 | 2.50/2.75 | 1074 / 1071 | 1.75/1.00 | 1005 / 868 | 1.72 | 41 / 70 |
| 0.50 | 2.75/— | infeasible | 2.05/1.15 | 1045 / 913 | — | — |
| 0.55 | —/— | infeasible | 2.50/1.50 | 1091 / 964 | — | — |
| 0.60 | —/— | infeasible | —/1.85 | infeasible | — | — |

Best 64-bit score: D3L 970 ps, odd/even 983 ps. Chosen *W*n = **0.3 µm**: D3L 985 ps (+1.5 % vs best), odd/even 988 ps (+0.4 % vs best). The next smaller grid point, 0.25 µm, is +7.3 %, +5.9 % from the best. The paper's 0.3 µm at 90 nm scales to about 0.43 µm at 130 nm by channel length; the sweep, not the scaling, sets the value here.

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
| `wp_ref_d3l` | reference: one wn NMOS | 38.3 | 72.0 | 1.00 | 58.6 | 114.3 | 1.00 |
| `wp_d3l_gg_1` | GIK | 58.7 | 95.5 | 1.53 | 92.8 | 153.9 | 1.58 |
| `wp_d3l_gg_1` | GIK (PIK=1 too, GKJ=0) | 45.5 | 84.5 | 1.19 | 70.8 | 135.9 | 1.21 |
| `wp_d3l_gg_1` | PIK*GKJ | 43.7 | 76.9 | 1.14 | 65.9 | 120.2 | 1.13 |
| `wp_d3l_gp_1` | PIK*PKJ | 42.5 | 75.0 | 1.11 | 64.1 | 117.1 | 1.09 |
| `wp_d3l_g_1` | A*B | 42.5 | 75.0 | 1.11 | 64.1 | 117.1 | 1.09 |
| `wp_d3l_p_1` | A*BN | 59.9 | 96.6 | 1.57 | 93.3 | 153.9 | 1.59 |
| `wp_d3l_p_1` | AN*B | 59.2 | 95.9 | 1.55 | 92.7 | 153.2 | 1.58 |
| `wp_ref_oe` | reference: one wn NMOS | 35.9 | 69.1 | 1.00 | 54.3 | 109.0 | 1.00 |
| `wp_oe_gg_first_1` | GIK | 52.1 | 88.1 | 1.45 | 81.6 | 141.3 | 1.50 |
| `wp_oe_gg_first_1` | GIK (PIK=1 too, GKJ=0) | 42.6 | 81.2 | 1.19 | 65.7 | 129.9 | 1.21 |
| `wp_oe_gg_first_1` | PIK*GKJ | 41.5 | 74.2 | 1.16 | 62.0 | 115.4 | 1.14 |
| `wp_oe_gg_odd_1` | GIK (PIX early) | 37.6 | 72.1 | 1.05 | 57.1 | 114.5 | 1.05 |
| `wp_oe_gg_odd_1` | PIK*GKJ (PIX early) | 40.6 | 73.2 | 1.13 | 60.4 | 113.8 | 1.11 |
| `wp_oe_gg_even_1` | GIK*PIX (PIX early) | 31.8 | 62.3 | 0.88 | 46.9 | 96.7 | 0.86 |
| `wp_oe_gg_even_1` | GIK*GIX (GIX early) | 39.2 | 71.0 | 1.09 | 59.0 | 110.8 | 1.09 |
| `wp_oe_gg_even_1` | PIK*GKJ*PIX (PIX early) | 44.6 | 77.8 | 1.24 | 66.9 | 121.0 | 1.23 |
| `wp_oe_gp_odd_1` | PIK*PKJ (PIX early) | 38.6 | 70.6 | 1.08 | 57.0 | 109.1 | 1.05 |
| `wp_oe_gp_even_1` | PIK*PKJ*PIX (PIX early) | 41.3 | 73.4 | 1.15 | 61.3 | 113.3 | 1.13 |
| `wp_oe_g_1` | A*B | 40.4 | 72.5 | 1.13 | 60.4 | 112.6 | 1.11 |

Reading: the equal-resistance rule does **not** make every path discharge within a few % of the single reference device. Two effects that the rule does not address dominate: (1) a stack of *k* devices of *k* × *W*n has *k* times the gate and diffusion area, so its internal nodes and the wider drains on the dynamic node add charge (PIK·GKJ of the D3L dot: 1.14 × the reference; the three-device odd/even even node PIK·GKJ·PIX: 1.24 ×); (2) in a series pull-up the PMOS next to the dynamic node stays on when only the other precharge input rises, so the pull-up's internal node (charged to VDD) shares its charge with the dynamic node: the D3L dot's GIK path with PIK low is 1.53 × the reference, the same device with PIK high 1.19 ×. The odd/even dots do not have the second effect because their precharge inputs (from depth m-2) have already switched the pull-up off. Within one cell the spread between paths is what the rule controls; the domino GIK path is faster than PIK·GKJ because GIK (2 *W*n) + foot (3 *W*n) is 5/6 of the reference resistance: the rule sizes by the longest path through each device, so shorter parallel paths end up stronger. Worst path: `wp_dom_p_1` A*BN, foot (dom).

## Pull-up PMOS *W*p (D3L and odd/even)

Full sweep at the chosen *W*n on both chains. "ok" = precharge ≤ evaluation. The chosen *W*p is the smallest width that is ok on both chains at typ; "governing" is the chain that fails one step smaller.

### D3L

Chosen *W*p = **1 µm** (typ), governing chain: 8-bit. 8-bit at 1 µm: eval 579 ps, precharge 572 ps; 64-bit at 1 µm: eval 985 ps, precharge 896 ps. One step smaller: 8-bit eval 573 ps, precharge 577 ps (fails); 64-bit eval 977 ps, precharge 901 ps (ok). Slow corner: the smallest width meeting the criterion there is 1.10 µm (governing 8-bit); at the typ choice the slow corner has precharge > evaluation (see the slow table).

On the 64-bit chain alone (the paper's adder) the smallest ok width would be 0.70 µm; the 8-bit chain needs more: the first levels precharge more slowly than they evaluate, and each further level precharges faster than it evaluates, so a longer chain catches up and the short 8-bit chain binds (see the arrival tables below).

Resolution check at a finer simulation step (8-bit 1 µm: eval 579.0 / pre 571.3 ps at 2 ps step vs 578.9 / 571.9 ps at the sweep's step, same verdict; 8-bit 0.95 µm: eval 573.0 / pre 576.2 ps at 2 ps step vs 573.0 / 576.8 ps at the sweep's step, same verdict).

D3L, typ:

| *W*p (µm) | 8-bit eval (ps) | 8-bit pre (ps) | 8-bit | 64-bit eval (ps) | 64-bit pre (ps) | 64-bit | last to precharge (64) |
|---|---|---|---|---|---|---|---|
| 0.15 | 487 | 898 | no | 877 | 1357 | no | G6_63 |
| 0.20 | 492 | 939 | no | 883 | 1414 | no | G6_63 |
| 0.25 | 497 | 878 | no | 888 | 1324 | no | G6_63 |
| 0.30 | 502 | 816 | no | 894 | 1233 | no | G6_63 |
| 0.35 | 507 | 766 | no | 900 | 1160 | no | G6_63 |
| 0.40 | 513 | 727 | no | 906 | 1104 | no | G6_63 |
| 0.45 | 518 | 696 | no | 912 | 1060 | no | G6_63 |
| 0.50 | 523 | 672 | no | 918 | 1025 | no | G6_63 |
| 0.55 | 528 | 652 | no | 925 | 997 | no | G6_63 |
| 0.60 | 534 | 635 | no | 931 | 975 | no | G6_63 |
| 0.65 | 539 | 622 | no | 937 | 957 | no | G6_63 |
| 0.70 | 545 | 611 | no | 944 | 942 | ok | G6_63 |
| 0.75 | 550 | 601 | no | 951 | 930 | ok | G6_63 |
| 0.80 | 556 | 594 | no | 957 | 920 | ok | G6_63 |
| 0.85 | 562 | 587 | no | 964 | 912 | ok | G6_63 |
| 0.90 | 567 | 581 | no | 971 | 906 | ok | G6_63 |
| 0.95 | 573 | 577 | no | 977 | 901 | ok | G6_63 |
| 1.00 **chosen** | 579 | 572 | ok | 985 | 896 | ok | G6_63 |
| 1.05 | 585 | 569 | ok | 992 | 893 | ok | G6_63 |
| 1.10 | 591 | 566 | ok | 999 | 890 | ok | G6_63 |
| 1.15 | 596 | 564 | ok | 1006 | 889 | ok | G6_63 |
| 1.20 | 602 | 562 | ok | 1014 | 888 | ok | G6_63 |
| 1.25 | 608 | 561 | ok | 1021 | 887 | ok | G6_63 |
| 1.30 | 614 | 560 | ok | 1028 | 887 | ok | G6_63 |
| 1.35 | 620 | 559 | ok | 1035 | 888 | ok | G6_63 |
| 1.40 | 626 | 559 | ok | 1043 | 888 | ok | G6_63 |
| 1.45 | 632 | 558 | ok | 1051 | 890 | ok | G6_63 |
| 1.50 | 638 | 558 | ok | 1058 | 891 | ok | G6_63 |
| 1.55 | 644 | 558 | ok | 1066 | 893 | ok | G6_63 |
| 1.60 | 650 | 559 | ok | 1074 | 895 | ok | G6_63 |
| 1.65 | 656 | 559 | ok | 1082 | 897 | ok | G6_63 |
| 1.70 | 662 | 560 | ok | 1090 | 899 | ok | G6_63 |
| 1.75 | 669 | 561 | ok | 1098 | 902 | ok | G6_63 |
| 1.80 | 675 | 562 | ok | 1106 | 905 | ok | G6_63 |
| 1.85 | 681 | 563 | ok | 1115 | 908 | ok | G6_63 |
| 1.90 | 687 | 564 | ok | 1123 | 911 | ok | G6_63 |
| 1.95 | 694 | 565 | ok | 1132 | 914 | ok | G6_63 |
| 2.00 | 699 | 567 | ok | 1140 | 918 | ok | G6_63 |

D3L, slow:

| *W*p (µm) | 8-bit eval (ps) | 8-bit pre (ps) | 8-bit | 64-bit eval (ps) | 64-bit pre (ps) | 64-bit | last to precharge (64) |
|---|---|---|---|---|---|---|---|
| 0.15 | 755 | 1584 | no | 1358 | 2386 | no | G6_63 |
| 0.20 | 763 | 1575 | no | 1368 | 2371 | no | G6_63 |
| 0.25 | 771 | 1438 | no | 1377 | 2169 | no | G6_63 |
| 0.30 | 779 | 1321 | no | 1387 | 1999 | no | G6_63 |
| 0.35 | 788 | 1234 | no | 1397 | 1872 | no | G6_63 |
| 0.40 | 796 | 1167 | no | 1406 | 1776 | no | G6_63 |
| 0.45 | 805 | 1116 | no | 1417 | 1704 | no | G6_63 |
| 0.50 | 813 | 1076 | no | 1427 | 1647 | no | G6_63 |
| 0.55 | 822 | 1043 | no | 1437 | 1602 | no | G6_63 |
| 0.60 | 831 | 1017 | no | 1448 | 1567 | no | G6_63 |
| 0.65 | 840 | 996 | no | 1458 | 1538 | no | G6_63 |
| 0.70 | 849 | 978 | no | 1469 | 1515 | no | G6_63 |
| 0.75 | 858 | 963 | no | 1480 | 1497 | no | G6_63 |
| 0.80 | 867 | 951 | no | 1491 | 1482 | ok | G6_63 |
| 0.85 | 876 | 941 | no | 1502 | 1470 | ok | G6_63 |
| 0.90 | 885 | 933 | no | 1513 | 1461 | ok | G6_63 |
| 0.95 | 894 | 926 | no | 1524 | 1453 | ok | G6_63 |
| 1.00 | 904 | 922 | no | 1537 | 1452 | ok | G6_63 |
| 1.05 | 913 | 917 | no | 1549 | 1447 | ok | G6_63 |
| 1.10 | 923 | 913 | ok | 1560 | 1444 | ok | G6_63 |
| 1.15 | 932 | 909 | ok | 1572 | 1441 | ok | G6_63 |
| 1.20 | 942 | 907 | ok | 1584 | 1440 | ok | G6_63 |
| 1.25 | 951 | 905 | ok | 1596 | 1440 | ok | G6_63 |
| 1.30 | 961 | 903 | ok | 1608 | 1440 | ok | G6_63 |
| 1.35 | 970 | 902 | ok | 1620 | 1441 | ok | G6_63 |
| 1.40 | 980 | 901 | ok | 1632 | 1443 | ok | G6_63 |
| 1.45 | 989 | 901 | ok | 1645 | 1446 | ok | G6_63 |
| 1.50 | 999 | 902 | ok | 1657 | 1449 | ok | G6_63 |
| 1.55 | 1009 | 902 | ok | 1670 | 1452 | ok | G6_63 |
| 1.60 | 1018 | 903 | ok | 1683 | 1456 | ok | G6_63 |
| 1.65 | 1028 | 904 | ok | 1696 | 1460 | ok | G6_63 |
| 1.70 | 1038 | 905 | ok | 1709 | 1464 | ok | G6_63 |
| 1.75 | 1048 | 907 | ok | 1722 | 1469 | ok | G6_63 |
| 1.80 | 1058 | 909 | ok | 1735 | 1474 | ok | G6_63 |
| 1.85 | 1068 | 911 | ok | 1749 | 1480 | ok | G6_63 |
| 1.90 | 1078 | 913 | ok | 1763 | 1485 | ok | G6_63 |
| 1.95 | 1088 | 915 | ok | 1777 | 1491 | ok | G6_63 |
| 2.00 | 1097 | 919 | ok | 1790 | 1499 | ok | G6_63 |

### odd/even

Chosen *W*p = **0.75 µm** (typ), governing chain: 8-bit. 8-bit at 0.75 µm: eval 578 ps, precharge 568 ps; 64-bit at 0.75 µm: eval 988 ps, precharge 798 ps. One step smaller: 8-bit eval 571 ps, precharge 576 ps (fails); 64-bit eval 980 ps, precharge 811 ps (ok). Slow corner: the smallest width meeting the criterion there is 0.80 µm (governing 8-bit); at the typ choice the slow corner has precharge > evaluation (see the slow table).

On the 64-bit chain alone (the paper's adder) the smallest ok width would be 0.45 µm; the 8-bit chain needs more: the first levels precharge more slowly than they evaluate, and each further level precharges faster than it evaluates, so a longer chain catches up and the short 8-bit chain binds (see the arrival tables below).

Resolution check at a finer simulation step (8-bit 0.75 µm: eval 577.5 / pre 568.2 ps at 2 ps step vs 577.5 / 568.5 ps at the sweep's step, same verdict; 8-bit 0.7 µm: eval 571.3 / pre 576.1 ps at 2 ps step vs 571.4 / 576.4 ps at the sweep's step, same verdict).

odd/even, typ:

| *W*p (µm) | 8-bit eval (ps) | 8-bit pre (ps) | 8-bit | 64-bit eval (ps) | 64-bit pre (ps) | 64-bit | last to precharge (64) |
|---|---|---|---|---|---|---|---|
| 0.15 | 506 | 831 | no | 906 | 1231 | no | G6_63 |
| 0.20 | 512 | 868 | no | 912 | 1278 | no | G6_63 |
| 0.25 | 517 | 811 | no | 919 | 1188 | no | G6_63 |
| 0.30 | 523 | 755 | no | 925 | 1097 | no | G6_63 |
| 0.35 | 529 | 710 | no | 932 | 1026 | no | G6_63 |
| 0.40 | 535 | 676 | no | 939 | 970 | no | G6_63 |
| 0.45 | 541 | 649 | no | 945 | 927 | ok | G6_63 |
| 0.50 | 547 | 628 | no | 952 | 893 | ok | G6_63 |
| 0.55 | 553 | 611 | no | 959 | 866 | ok | G6_63 |
| 0.60 | 559 | 597 | no | 966 | 844 | ok | G6_63 |
| 0.65 | 565 | 586 | no | 973 | 826 | ok | G6_63 |
| 0.70 | 571 | 576 | no | 981 | 811 | ok | G6_63 |
| 0.75 **chosen** | 577 | 568 | ok | 988 | 799 | ok | G6_63 |
| 0.80 | 584 | 562 | ok | 995 | 788 | ok | G6_63 |
| 0.85 | 590 | 556 | ok | 1002 | 779 | ok | G6_63 |
| 0.90 | 596 | 552 | ok | 1009 | 772 | ok | G6_63 |
| 0.95 | 602 | 548 | ok | 1017 | 766 | ok | G6_63 |
| 1.00 | 609 | 544 | ok | 1025 | 759 | ok | G6_63 |
| 1.05 | 615 | 541 | ok | 1032 | 755 | ok | G6_63 |
| 1.10 | 621 | 539 | ok | 1040 | 752 | ok | G6_63 |
| 1.15 | 627 | 537 | ok | 1047 | 749 | ok | G6_63 |
| 1.20 | 634 | 536 | ok | 1055 | 746 | ok | G6_63 |
| 1.25 | 640 | 535 | ok | 1062 | 745 | ok | G6_63 |
| 1.30 | 646 | 534 | ok | 1070 | 743 | ok | G6_63 |
| 1.35 | 652 | 534 | ok | 1077 | 742 | ok | G6_63 |
| 1.40 | 659 | 533 | ok | 1085 | 741 | ok | G6_63 |
| 1.45 | 665 | 533 | ok | 1092 | 741 | ok | G6_63 |
| 1.50 | 671 | 533 | ok | 1100 | 741 | ok | G6_63 |
| 1.55 | 677 | 534 | ok | 1108 | 741 | ok | G6_63 |
| 1.60 | 684 | 534 | ok | 1116 | 741 | ok | G6_63 |
| 1.65 | 690 | 535 | ok | 1124 | 742 | ok | G6_63 |
| 1.70 | 696 | 535 | ok | 1132 | 743 | ok | G6_63 |
| 1.75 | 702 | 536 | ok | 1140 | 744 | ok | G6_63 |
| 1.80 | 709 | 537 | ok | 1148 | 745 | ok | G6_63 |
| 1.85 | 715 | 538 | ok | 1156 | 746 | ok | G6_63 |
| 1.90 | 721 | 539 | ok | 1164 | 747 | ok | G6_63 |
| 1.95 | 728 | 540 | ok | 1173 | 749 | ok | G6_63 |
| 2.00 | 733 | 542 | ok | 1181 | 750 | ok | G6_63 |

odd/even, slow:

| *W*p (µm) | 8-bit eval (ps) | 8-bit pre (ps) | 8-bit | 64-bit eval (ps) | 64-bit pre (ps) | 64-bit | last to precharge (64) |
|---|---|---|---|---|---|---|---|
| 0.15 | 782 | 1460 | no | 1400 | 2155 | no | G6_63 |
| 0.20 | 791 | 1451 | no | 1410 | 2131 | no | G6_63 |
| 0.25 | 800 | 1324 | no | 1421 | 1932 | no | G6_63 |
| 0.30 | 810 | 1220 | no | 1432 | 1765 | no | G6_63 |
| 0.35 | 819 | 1143 | no | 1443 | 1642 | no | G6_63 |
| 0.40 | 829 | 1086 | no | 1454 | 1550 | no | G6_63 |
| 0.45 | 838 | 1042 | no | 1465 | 1480 | no | G6_63 |
| 0.50 | 848 | 1007 | no | 1476 | 1425 | ok | G6_63 |
| 0.55 | 858 | 980 | no | 1487 | 1382 | ok | G6_63 |
| 0.60 | 868 | 957 | no | 1499 | 1348 | ok | G6_63 |
| 0.65 | 877 | 939 | no | 1510 | 1319 | ok | G6_63 |
| 0.70 | 887 | 924 | no | 1522 | 1296 | ok | G6_63 |
| 0.75 | 897 | 912 | no | 1533 | 1277 | ok | G6_63 |
| 0.80 | 907 | 902 | ok | 1545 | 1261 | ok | G6_63 |
| 0.85 | 917 | 893 | ok | 1557 | 1248 | ok | G6_63 |
| 0.90 | 927 | 886 | ok | 1568 | 1237 | ok | G6_63 |
| 0.95 | 937 | 880 | ok | 1580 | 1228 | ok | G6_63 |
| 1.00 | 947 | 878 | ok | 1594 | 1224 | ok | G6_63 |
| 1.05 | 957 | 874 | ok | 1606 | 1217 | ok | G6_63 |
| 1.10 | 967 | 870 | ok | 1618 | 1211 | ok | G6_63 |
| 1.15 | 977 | 867 | ok | 1630 | 1207 | ok | G6_63 |
| 1.20 | 987 | 865 | ok | 1642 | 1203 | ok | G6_63 |
| 1.25 | 997 | 864 | ok | 1654 | 1201 | ok | G6_63 |
| 1.30 | 1007 | 862 | ok | 1666 | 1199 | ok | G6_63 |
| 1.35 | 1017 | 862 | ok | 1678 | 1197 | ok | G6_63 |
| 1.40 | 1027 | 861 | ok | 1690 | 1197 | ok | G6_63 |
| 1.45 | 1037 | 861 | ok | 1703 | 1196 | ok | G6_63 |
| 1.50 | 1047 | 862 | ok | 1715 | 1196 | ok | G6_63 |
| 1.55 | 1057 | 862 | ok | 1728 | 1197 | ok | G6_63 |
| 1.60 | 1067 | 863 | ok | 1740 | 1198 | ok | G6_63 |
| 1.65 | 1077 | 864 | ok | 1753 | 1199 | ok | G6_63 |
| 1.70 | 1087 | 866 | ok | 1766 | 1201 | ok | G6_63 |
| 1.75 | 1097 | 867 | ok | 1779 | 1203 | ok | G6_63 |
| 1.80 | 1107 | 869 | ok | 1792 | 1205 | ok | G6_63 |
| 1.85 | 1117 | 871 | ok | 1805 | 1207 | ok | G6_63 |
| 1.90 | 1127 | 873 | ok | 1818 | 1210 | ok | G6_63 |
| 1.95 | 1137 | 875 | ok | 1831 | 1212 | ok | G5_31 |
| 2.00 | 1146 | 878 | ok | 1845 | 1218 | ok | G5_31 |

## Arrival per chain net at the chosen widths (typ)

Evaluation (first evaluation, rising) / precharge (falling) arrival in ps from the input edge. D3L's precharge ripples through every level of the propagate chain; odd/even's only through every other level (P^m precharges when P^{m-2} falls).

8-bit:

| net | D3L eval / pre | odd/even eval / pre |
|---|---|---|
| g_0 | 180 / 191 | 172 / 193 |
| G1_1 | 353 / 448 | 357 / 521 |
| G2_3 | 482 / 537 | 485 / 557 |
| G3_7 | 583 / 572 | 583 / 568 |
| p_7 | 212 / 247 | 209 / 286 |
| P1_7 | 345 / 377 | 347 / 444 |
| P2_7 | 443 / 466 | 431 / 448 |

64-bit:

| net | D3L eval / pre | odd/even eval / pre |
|---|---|---|
| g_0 | 187 / 210 | 180 / 213 |
| G1_1 | 363 / 466 | 368 / 539 |
| G2_3 | 505 / 558 | 510 / 579 |
| G3_7 | 640 / 659 | 642 / 642 |
| G4_15 | 770 / 760 | 774 / 721 |
| G5_31 | 895 / 861 | 897 / 771 |
| G6_63 | 996 / 896 | 999 / 799 |
| p_63 | 212 / 248 | 209 / 287 |
| P1_63 | 345 / 377 | 352 / 450 |
| P2_63 | 453 / 486 | 462 / 498 |
| P3_63 | 559 / 593 | 573 / 582 |
| P4_63 | 664 / 701 | 673 / 649 |
| P5_63 | 759 / 790 | 757 / 685 |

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

## What remains

- Post-layout re-check (the paper's figures are post-layout); plots need matplotlib, which is not installed — the tables above carry the data.

