# Side-input states of every arc and their envelope, per corner

Written by `make lib` (`wuprefix.liberty.statereport`).  Every legal state of an arc (`TABLE` in `src/wuprefix/liberty/vectors.py`) is characterised at all 49 points of the corner's grid on the extracted netlist, and each of the arc's tables holds, point by point, the largest value over the states (`wuprefix.liberty.envelope`).  Per arc with more than one legal state and per corner: how many states are the slowest (delay) at one point or more; the state slowest at most points (how many of 49); the best single state (the one whose largest shortfall of the envelope's delay is smallest) and that shortfall, i.e. what a table built from any one state would lose at its worst point.

| cell | arc | states | corner | slowest somewhere | slowest at most points | best single state | its largest shortfall |
|---|---|---|---|---|---|---|---|
| wp_d3l_g_1 | A_G_fall | 2 | typ | 2 | A=fall B=early (35) | A=fall B=with | 11.4 ps (0.9 %) at 0.6408 ns, 0.18 pF |
| wp_d3l_gg_1 | GIK_G_rise | 3 | typ | 2 | GIK=rise PIK=0 GKJ=1 (30) | GIK=rise PIK=0 GKJ=1 | 0.1 ps (0.0 %) at 0.6408 ns, 0.108 pF |
| wp_d3l_gg_1 | GIK_G_fall | 6 | typ | 1 | GIK=fall PIK=0 GKJ=with (49) | GIK=fall PIK=0 GKJ=with | 0 |
| wp_d3l_gg_1 | PIK_G_fall | 5 | typ | 3 | GIK=early PIK=fall GKJ=early (42) | GIK=0 PIK=fall GKJ=with | 22.6 ps (1.2 %) at 0.6408 ns, 0.3 pF |
| wp_d3l_gg_2 | GIK_G_rise | 3 | typ | 2 | GIK=rise PIK=0 GKJ=1 (26) | GIK=rise PIK=0 GKJ=1 | 0.2 ps (0.1 %) at 0.0966 ns, 0.108 pF |
| wp_d3l_gg_2 | GIK_G_fall | 6 | typ | 2 | GIK=fall PIK=0 GKJ=with (48) | GIK=fall PIK=0 GKJ=with | 0.3 ps (0.1 %) at 2.5074 ns, 0.001 pF |
| wp_d3l_gg_2 | PIK_G_fall | 5 | typ | 3 | GIK=early PIK=fall GKJ=early (42) | GIK=0 PIK=fall GKJ=with | 19.1 ps (8.4 %) at 0.6408 ns, 0.001 pF |
| wp_d3l_gp_1 | PIK_P_fall | 2 | typ | 2 | PIK=fall PKJ=early (35) | PIK=fall PKJ=with | 11.4 ps (0.9 %) at 0.6408 ns, 0.18 pF |
| wp_d3l_gp_2 | PIK_P_fall | 2 | typ | 2 | PIK=fall PKJ=early (35) | PIK=fall PKJ=with | 10.5 ps (1.1 %) at 0.3294 ns, 0.3 pF |
| wp_dom_gg_1 | CLK_G_rise | 5 | typ | 2 | CLK=rise GIK=0 PIK=1 GKJ=1 (47) | CLK=rise GIK=0 PIK=1 GKJ=1 | 0.5 ps (0.1 %) at 2.5074 ns, 0.0234 pF |
| wp_dom_gg_1 | CLK_G_fall | 5 | typ | 1 | CLK=fall GIK=1 PIK=1 GKJ=1 (49) | CLK=fall GIK=1 PIK=1 GKJ=1 | 0 |
| wp_dom_gg_1 | GIK_G_rise | 3 | typ | 1 | CLK=1 GIK=rise PIK=1 GKJ=0 (49) | CLK=1 GIK=rise PIK=1 GKJ=0 | 0 |
| wp_dom_gg_2 | CLK_G_rise | 5 | typ | 2 | CLK=rise GIK=0 PIK=1 GKJ=1 (39) | CLK=rise GIK=0 PIK=1 GKJ=1 | 5.4 ps (0.8 %) at 2.5074 ns, 0.0648 pF |
| wp_dom_gg_2 | CLK_G_fall | 5 | typ | 1 | CLK=fall GIK=1 PIK=1 GKJ=1 (49) | CLK=fall GIK=1 PIK=1 GKJ=1 | 0 |
| wp_dom_gg_2 | GIK_G_rise | 3 | typ | 1 | CLK=1 GIK=rise PIK=1 GKJ=0 (49) | CLK=1 GIK=rise PIK=1 GKJ=0 | 0 |
| wp_dom_p_1 | CLK_P_rise | 2 | typ | 2 | CLK=rise A=0 B=1 (38) | CLK=rise A=0 B=1 | 0.1 ps (0.0 %) at 0.6408 ns, 0.108 pF |
| wp_dom_p_1 | CLK_P_fall | 2 | typ | 1 | CLK=fall A=0 B=1 (49) | CLK=fall A=0 B=1 | 0 |
| wp_dom_p_2 | CLK_P_rise | 2 | typ | 2 | CLK=rise A=0 B=1 (30) | CLK=rise A=0 B=1 | 0.2 ps (0.1 %) at 1.263 ns, 0.0234 pF |
| wp_dom_p_2 | CLK_P_fall | 2 | typ | 2 | CLK=fall A=0 B=1 (46) | CLK=fall A=0 B=1 | 0.0 ps (0.0 %) at 0.6408 ns, 0.108 pF |
| wp_oe_g_1 | A_G_fall | 2 | typ | 2 | A=fall B=early (35) | A=fall B=with | 13.1 ps (1.1 %) at 0.6408 ns, 0.18 pF |
| wp_oe_gg_even_1 | GIK_G_rise | 8 | typ | 2 | GIK=rise PIK=1 GKJ=0 GIX=0 PIX=1 (42) | GIK=rise PIK=1 GKJ=0 GIX=0 PIX=1 | 13.1 ps (1.4 %) at 2.5074 ns, 0.001 pF |
| wp_oe_gg_even_1 | GIX_G_rise | 2 | typ | 1 | GIK=1 PIK=0 GKJ=1 GIX=rise PIX=0 (49) | GIK=1 PIK=0 GKJ=1 GIX=rise PIX=0 | 0 |
| wp_oe_gg_even_1 | GIX_G_fall | 12 | typ | 2 | GIK=1 PIK=1 GKJ=with GIX=fall PIX=early (40) | GIK=1 PIK=1 GKJ=with GIX=fall PIX=early | 5.8 ps (0.9 %) at 2.5074 ns, 0.001 pF |
| wp_oe_gg_even_1 | PIX_G_rise | 5 | typ | 2 | GIK=0 PIK=1 GKJ=1 GIX=0 PIX=rise (48) | GIK=0 PIK=1 GKJ=1 GIX=0 PIX=rise | 0.2 ps (0.0 %) at 2.5074 ns, 0.0234 pF |
| wp_oe_gg_even_1 | PIX_G_fall | 19 | typ | 4 | GIK=1 PIK=1 GKJ=with GIX=early PIX=fall (21) | GIK=1 PIK=1 GKJ=with GIX=early PIX=fall | 6.0 ps (0.9 %) at 2.5074 ns, 0.001 pF |
| wp_oe_gg_even_2 | GIK_G_rise | 8 | typ | 3 | GIK=rise PIK=0 GKJ=0 GIX=1 PIX=0 (23) | GIK=rise PIK=0 GKJ=0 GIX=1 PIX=0 | 16.8 ps (1.3 %) at 2.5074 ns, 0.3 pF |
| wp_oe_gg_even_2 | GIX_G_rise | 2 | typ | 1 | GIK=1 PIK=0 GKJ=1 GIX=rise PIX=0 (49) | GIK=1 PIK=0 GKJ=1 GIX=rise PIX=0 | 0 |
| wp_oe_gg_even_2 | GIX_G_fall | 12 | typ | 2 | GIK=1 PIK=1 GKJ=with GIX=fall PIX=early (36) | GIK=1 PIK=1 GKJ=with GIX=fall PIX=early | 7.0 ps (1.3 %) at 2.5074 ns, 0.001 pF |
| wp_oe_gg_even_2 | PIX_G_rise | 5 | typ | 2 | GIK=0 PIK=1 GKJ=1 GIX=0 PIX=rise (39) | GIK=0 PIK=1 GKJ=1 GIX=0 PIX=rise | 4.6 ps (0.7 %) at 2.5074 ns, 0.0648 pF |
| wp_oe_gg_even_2 | PIX_G_fall | 19 | typ | 4 | GIK=1 PIK=1 GKJ=with GIX=early PIX=fall (19) | GIK=1 PIK=1 GKJ=with GIX=0 PIX=fall | 7.5 ps (1.3 %) at 2.5074 ns, 0.001 pF |
| wp_oe_gg_first_1 | GIK_G_rise | 3 | typ | 3 | GIK=rise PIK=0 GKJ=1 (24) | GIK=rise PIK=0 GKJ=1 | 6.9 ps (0.3 %) at 2.5074 ns, 0.3 pF |
| wp_oe_gg_first_1 | GIK_G_fall | 6 | typ | 4 | GIK=fall PIK=0 GKJ=with (22) | GIK=fall PIK=0 GKJ=early | 0.4 ps (0.1 %) at 0.0186 ns, 0.0648 pF |
| wp_oe_gg_first_1 | PIK_G_fall | 5 | typ | 3 | GIK=early PIK=fall GKJ=early (42) | GIK=early PIK=fall GKJ=with | 26.0 ps (1.3 %) at 0.6408 ns, 0.3 pF |
| wp_oe_gg_first_2 | GIK_G_rise | 3 | typ | 2 | GIK=rise PIK=0 GKJ=1 (25) | GIK=rise PIK=0 GKJ=0 | 0.2 ps (0.0 %) at 0.3294 ns, 0.108 pF |
| wp_oe_gg_first_2 | GIK_G_fall | 6 | typ | 5 | GIK=fall PIK=0 GKJ=with (32) | GIK=fall PIK=0 GKJ=with | 0.4 ps (0.1 %) at 2.5074 ns, 0.0234 pF |
| wp_oe_gg_first_2 | PIK_G_fall | 5 | typ | 3 | GIK=early PIK=fall GKJ=early (42) | GIK=0 PIK=fall GKJ=with | 21.3 ps (1.9 %) at 0.6408 ns, 0.3 pF |
| wp_oe_gg_odd_1 | GIK_G_rise | 8 | typ | 3 | GIK=rise PIK=0 GKJ=0 GIX=1 PIX=0 (19) | GIK=rise PIK=0 GKJ=1 GIX=1 PIX=0 | 9.4 ps (0.4 %) at 2.5074 ns, 0.3 pF |
| wp_oe_gg_odd_1 | GIX_G_fall | 24 | typ | 2 | GIK=early PIK=with GKJ=early GIX=fall PIX=early (42) | GIK=with PIK=with GKJ=with GIX=fall PIX=early | 21.0 ps (1.1 %) at 0.6408 ns, 0.3 pF |
| wp_oe_gg_odd_1 | PIX_G_fall | 40 | typ | 3 | GIK=early PIK=with GKJ=early GIX=early PIX=fall (35) | GIK=with PIK=with GKJ=with GIX=0 PIX=fall | 19.5 ps (1.6 %) at 0.3294 ns, 0.18 pF |
| wp_oe_gg_odd_2 | GIK_G_rise | 8 | typ | 3 | GIK=rise PIK=0 GKJ=1 GIX=1 PIX=0 (25) | GIK=rise PIK=0 GKJ=0 GIX=1 PIX=0 | 3.8 ps (0.2 %) at 2.5074 ns, 0.3 pF |
| wp_oe_gg_odd_2 | GIX_G_fall | 24 | typ | 2 | GIK=early PIK=with GKJ=early GIX=fall PIX=early (35) | GIK=with PIK=with GKJ=with GIX=fall PIX=early | 16.8 ps (1.5 %) at 0.6408 ns, 0.3 pF |
| wp_oe_gg_odd_2 | PIX_G_fall | 40 | typ | 4 | GIK=early PIK=with GKJ=early GIX=early PIX=fall (30) | GIK=with PIK=with GKJ=with GIX=early PIX=fall | 16.5 ps (1.6 %) at 0.3294 ns, 0.3 pF |
| wp_oe_gp_first_1 | PIK_P_fall | 2 | typ | 2 | PIK=fall PKJ=early (35) | PIK=fall PKJ=with | 13.1 ps (1.1 %) at 0.6408 ns, 0.18 pF |
| wp_oe_gp_first_2 | PIK_P_fall | 2 | typ | 2 | PIK=fall PKJ=early (35) | PIK=fall PKJ=with | 12.4 ps (1.2 %) at 0.6408 ns, 0.3 pF |
| wp_oe_gp_odd_1 | PIX_P_fall | 4 | typ | 2 | PIK=with PKJ=early PIX=fall (35) | PIK=with PKJ=with PIX=fall | 14.0 ps (0.7 %) at 0.6408 ns, 0.3 pF |
| wp_oe_gp_odd_2 | PIX_P_fall | 4 | typ | 2 | PIK=with PKJ=early PIX=fall (35) | PIK=with PKJ=with PIX=fall | 13.3 ps (1.3 %) at 0.6408 ns, 0.3 pF |
| wp_d3l_g_1 | A_G_fall | 2 | slow | 2 | A=fall B=early (42) | A=fall B=early | 7.3 ps (1.1 %) at 2.5074 ns, 0.0234 pF |
| wp_d3l_gg_1 | GIK_G_rise | 3 | slow | 2 | GIK=rise PIK=0 GKJ=1 (27) | GIK=rise PIK=0 GKJ=1 | 0.2 ps (0.0 %) at 0.6408 ns, 0.0648 pF |
| wp_d3l_gg_1 | GIK_G_fall | 6 | slow | 1 | GIK=fall PIK=0 GKJ=with (49) | GIK=fall PIK=0 GKJ=with | 0 |
| wp_d3l_gg_1 | PIK_G_fall | 5 | slow | 1 | GIK=early PIK=fall GKJ=early (49) | GIK=early PIK=fall GKJ=early | 0 |
| wp_d3l_gg_2 | GIK_G_rise | 3 | slow | 2 | GIK=rise PIK=0 GKJ=0 (33) | GIK=rise PIK=0 GKJ=1 | 0.2 ps (0.0 %) at 0.0966 ns, 0.108 pF |
| wp_d3l_gg_2 | GIK_G_fall | 6 | slow | 1 | GIK=fall PIK=0 GKJ=with (49) | GIK=fall PIK=0 GKJ=with | 0 |
| wp_d3l_gg_2 | PIK_G_fall | 5 | slow | 1 | GIK=early PIK=fall GKJ=early (49) | GIK=early PIK=fall GKJ=early | 0 |
| wp_d3l_gp_1 | PIK_P_fall | 2 | slow | 2 | PIK=fall PKJ=early (42) | PIK=fall PKJ=early | 7.3 ps (1.1 %) at 2.5074 ns, 0.0234 pF |
| wp_d3l_gp_2 | PIK_P_fall | 2 | slow | 2 | PIK=fall PKJ=early (42) | PIK=fall PKJ=early | 15.1 ps (2.3 %) at 2.5074 ns, 0.0648 pF |
| wp_dom_gg_1 | CLK_G_rise | 5 | slow | 2 | CLK=rise GIK=0 PIK=1 GKJ=1 (48) | CLK=rise GIK=0 PIK=1 GKJ=1 | 0.1 ps (0.0 %) at 2.5074 ns, 0.0234 pF |
| wp_dom_gg_1 | CLK_G_fall | 5 | slow | 1 | CLK=fall GIK=1 PIK=1 GKJ=1 (49) | CLK=fall GIK=1 PIK=1 GKJ=1 | 0 |
| wp_dom_gg_1 | GIK_G_rise | 3 | slow | 1 | CLK=1 GIK=rise PIK=1 GKJ=0 (49) | CLK=1 GIK=rise PIK=1 GKJ=0 | 0 |
| wp_dom_gg_2 | CLK_G_rise | 5 | slow | 2 | CLK=rise GIK=0 PIK=1 GKJ=1 (44) | CLK=rise GIK=0 PIK=1 GKJ=1 | 4.6 ps (0.5 %) at 2.5074 ns, 0.0648 pF |
| wp_dom_gg_2 | CLK_G_fall | 5 | slow | 1 | CLK=fall GIK=1 PIK=1 GKJ=1 (49) | CLK=fall GIK=1 PIK=1 GKJ=1 | 0 |
| wp_dom_gg_2 | GIK_G_rise | 3 | slow | 1 | CLK=1 GIK=rise PIK=1 GKJ=0 (49) | CLK=1 GIK=rise PIK=1 GKJ=0 | 0 |
| wp_dom_p_1 | CLK_P_rise | 2 | slow | 2 | CLK=rise A=1 B=0 (39) | CLK=rise A=1 B=0 | 0.2 ps (0.0 %) at 0.0186 ns, 0.108 pF |
| wp_dom_p_1 | CLK_P_fall | 2 | slow | 1 | CLK=fall A=0 B=1 (49) | CLK=fall A=0 B=1 | 0 |
| wp_dom_p_2 | CLK_P_rise | 2 | slow | 2 | CLK=rise A=1 B=0 (44) | CLK=rise A=1 B=0 | 0.3 ps (0.1 %) at 1.263 ns, 0.001 pF |
| wp_dom_p_2 | CLK_P_fall | 2 | slow | 1 | CLK=fall A=0 B=1 (49) | CLK=fall A=0 B=1 | 0 |
| wp_oe_g_1 | A_G_fall | 2 | slow | 2 | A=fall B=early (42) | A=fall B=early | 3.1 ps (0.4 %) at 2.5074 ns, 0.0234 pF |
| wp_oe_gg_even_1 | GIK_G_rise | 8 | slow | 2 | GIK=rise PIK=1 GKJ=0 GIX=0 PIX=1 (42) | GIK=rise PIK=1 GKJ=0 GIX=0 PIX=1 | 18.3 ps (1.7 %) at 2.5074 ns, 0.001 pF |
| wp_oe_gg_even_1 | GIX_G_rise | 2 | slow | 1 | GIK=1 PIK=0 GKJ=1 GIX=rise PIX=0 (49) | GIK=1 PIK=0 GKJ=1 GIX=rise PIX=0 | 0 |
| wp_oe_gg_even_1 | GIX_G_fall | 12 | slow | 2 | GIK=1 PIK=1 GKJ=with GIX=fall PIX=early (47) | GIK=1 PIK=1 GKJ=with GIX=fall PIX=early | 1.7 ps (0.2 %) at 2.5074 ns, 0.001 pF |
| wp_oe_gg_even_1 | PIX_G_rise | 5 | slow | 1 | GIK=0 PIK=1 GKJ=1 GIX=0 PIX=rise (49) | GIK=0 PIK=1 GKJ=1 GIX=0 PIX=rise | 0 |
| wp_oe_gg_even_1 | PIX_G_fall | 19 | slow | 3 | GIK=1 PIK=1 GKJ=with GIX=early PIX=fall (31) | GIK=1 PIK=1 GKJ=with GIX=early PIX=fall | 1.5 ps (0.2 %) at 2.5074 ns, 0.001 pF |
| wp_oe_gg_even_2 | GIK_G_rise | 8 | slow | 3 | GIK=rise PIK=1 GKJ=0 GIX=0 PIX=1 (23) | GIK=rise PIK=0 GKJ=0 GIX=1 PIX=0 | 20.3 ps (1.2 %) at 2.5074 ns, 0.3 pF |
| wp_oe_gg_even_2 | GIX_G_rise | 2 | slow | 1 | GIK=1 PIK=0 GKJ=1 GIX=rise PIX=0 (49) | GIK=1 PIK=0 GKJ=1 GIX=rise PIX=0 | 0 |
| wp_oe_gg_even_2 | GIX_G_fall | 12 | slow | 2 | GIK=1 PIK=1 GKJ=with GIX=fall PIX=early (43) | GIK=1 PIK=1 GKJ=with GIX=fall PIX=early | 3.8 ps (0.5 %) at 2.5074 ns, 0.001 pF |
| wp_oe_gg_even_2 | PIX_G_rise | 5 | slow | 2 | GIK=0 PIK=1 GKJ=1 GIX=0 PIX=rise (44) | GIK=0 PIK=1 GKJ=1 GIX=0 PIX=rise | 4.1 ps (0.4 %) at 2.5074 ns, 0.0648 pF |
| wp_oe_gg_even_2 | PIX_G_fall | 19 | slow | 4 | GIK=1 PIK=1 GKJ=with GIX=early PIX=fall (24) | GIK=1 PIK=1 GKJ=with GIX=early PIX=fall | 4.0 ps (0.5 %) at 2.5074 ns, 0.001 pF |
| wp_oe_gg_first_1 | GIK_G_rise | 3 | slow | 3 | GIK=rise PIK=0 GKJ=1 (24) | GIK=rise PIK=0 GKJ=1 | 7.3 ps (0.2 %) at 2.5074 ns, 0.3 pF |
| wp_oe_gg_first_1 | GIK_G_fall | 6 | slow | 2 | GIK=fall PIK=0 GKJ=early (37) | GIK=fall PIK=0 GKJ=early | 0.5 ps (0.0 %) at 0.0186 ns, 0.18 pF |
| wp_oe_gg_first_1 | PIK_G_fall | 5 | slow | 1 | GIK=early PIK=fall GKJ=early (49) | GIK=early PIK=fall GKJ=early | 0 |
| wp_oe_gg_first_2 | GIK_G_rise | 3 | slow | 2 | GIK=rise PIK=0 GKJ=0 (28) | GIK=rise PIK=0 GKJ=1 | 0.2 ps (0.0 %) at 0.6408 ns, 0.001 pF |
| wp_oe_gg_first_2 | GIK_G_fall | 6 | slow | 2 | GIK=fall PIK=0 GKJ=with (28) | GIK=fall PIK=0 GKJ=with | 0.4 ps (0.0 %) at 0.6408 ns, 0.3 pF |
| wp_oe_gg_first_2 | PIK_G_fall | 5 | slow | 1 | GIK=early PIK=fall GKJ=early (49) | GIK=early PIK=fall GKJ=early | 0 |
| wp_oe_gg_odd_1 | GIK_G_rise | 8 | slow | 3 | GIK=rise PIK=0 GKJ=0 GIX=1 PIX=0 (18) | GIK=rise PIK=0 GKJ=1 GIX=1 PIX=0 | 11.0 ps (0.4 %) at 2.5074 ns, 0.3 pF |
| wp_oe_gg_odd_1 | GIX_G_fall | 24 | slow | 1 | GIK=early PIK=with GKJ=early GIX=fall PIX=early (49) | GIK=early PIK=with GKJ=early GIX=fall PIX=early | 0 |
| wp_oe_gg_odd_1 | PIX_G_fall | 40 | slow | 3 | GIK=early PIK=with GKJ=early GIX=early PIX=fall (42) | GIK=early PIK=with GKJ=early GIX=early PIX=fall | 10.2 ps (0.4 %) at 2.5074 ns, 0.18 pF |
| wp_oe_gg_odd_2 | GIK_G_rise | 8 | slow | 3 | GIK=rise PIK=0 GKJ=1 GIX=1 PIX=0 (33) | GIK=rise PIK=0 GKJ=0 GIX=1 PIX=0 | 4.0 ps (0.2 %) at 2.5074 ns, 0.3 pF |
| wp_oe_gg_odd_2 | GIX_G_fall | 24 | slow | 2 | GIK=early PIK=with GKJ=early GIX=fall PIX=early (42) | GIK=early PIK=with GKJ=early GIX=fall PIX=early | 4.5 ps (0.6 %) at 2.5074 ns, 0.0234 pF |
| wp_oe_gg_odd_2 | PIX_G_fall | 40 | slow | 4 | GIK=early PIK=with GKJ=early GIX=early PIX=fall (34) | GIK=with PIK=with GKJ=with GIX=0 PIX=fall | 29.8 ps (8.0 %) at 0.6408 ns, 0.001 pF |
| wp_oe_gp_first_1 | PIK_P_fall | 2 | slow | 2 | PIK=fall PKJ=early (42) | PIK=fall PKJ=early | 3.1 ps (0.4 %) at 2.5074 ns, 0.0234 pF |
| wp_oe_gp_first_2 | PIK_P_fall | 2 | slow | 2 | PIK=fall PKJ=early (42) | PIK=fall PKJ=early | 7.6 ps (0.8 %) at 2.5074 ns, 0.108 pF |
| wp_oe_gp_odd_1 | PIX_P_fall | 4 | slow | 2 | PIK=with PKJ=early PIX=fall (46) | PIK=with PKJ=early PIX=fall | 0.2 ps (0.0 %) at 2.5074 ns, 0.0234 pF |
| wp_oe_gp_odd_2 | PIX_P_fall | 4 | slow | 2 | PIK=with PKJ=early PIX=fall (42) | PIK=with PKJ=early PIX=fall | 4.0 ps (0.5 %) at 2.5074 ns, 0.0648 pF |
| wp_d3l_g_1 | A_G_fall | 2 | fast | 2 | A=fall B=early (28) | A=fall B=with | 5.8 ps (0.8 %) at 0.174 ns, 0.18 pF |
| wp_d3l_gg_1 | GIK_G_rise | 3 | fast | 2 | GIK=rise PIK=0 GKJ=0 (26) | GIK=rise PIK=0 GKJ=1 | 0.2 ps (0.1 %) at 0.0966 ns, 0.108 pF |
| wp_d3l_gg_1 | GIK_G_fall | 6 | fast | 2 | GIK=fall PIK=0 GKJ=with (45) | GIK=fall PIK=0 GKJ=with | 0.1 ps (0.0 %) at 2.5074 ns, 0.0648 pF |
| wp_d3l_gg_1 | PIK_G_fall | 5 | fast | 3 | GIK=early PIK=fall GKJ=early (28) | GIK=early PIK=fall GKJ=with | 10.4 ps (1.3 %) at 0.174 ns, 0.18 pF |
| wp_d3l_gg_2 | GIK_G_rise | 3 | fast | 2 | GIK=rise PIK=0 GKJ=1 (29) | GIK=rise PIK=0 GKJ=1 | 0.3 ps (0.1 %) at 0.3294 ns, 0.18 pF |
| wp_d3l_gg_2 | GIK_G_fall | 6 | fast | 2 | GIK=fall PIK=0 GKJ=with (42) | GIK=fall PIK=0 GKJ=with | 0.2 ps (0.1 %) at 2.5074 ns, 0.0234 pF |
| wp_d3l_gg_2 | PIK_G_fall | 5 | fast | 3 | GIK=early PIK=fall GKJ=early (28) | GIK=early PIK=fall GKJ=with | 9.7 ps (2.2 %) at 0.174 ns, 0.18 pF |
| wp_d3l_gp_1 | PIK_P_fall | 2 | fast | 2 | PIK=fall PKJ=early (28) | PIK=fall PKJ=with | 5.8 ps (0.8 %) at 0.174 ns, 0.18 pF |
| wp_d3l_gp_2 | PIK_P_fall | 2 | fast | 2 | PIK=fall PKJ=early (28) | PIK=fall PKJ=with | 5.4 ps (1.3 %) at 0.174 ns, 0.18 pF |
| wp_dom_gg_1 | CLK_G_rise | 5 | fast | 2 | CLK=rise GIK=0 PIK=1 GKJ=1 (47) | CLK=rise GIK=0 PIK=1 GKJ=1 | 0.4 ps (0.1 %) at 2.5074 ns, 0.0234 pF |
| wp_dom_gg_1 | CLK_G_fall | 5 | fast | 1 | CLK=fall GIK=1 PIK=1 GKJ=1 (49) | CLK=fall GIK=1 PIK=1 GKJ=1 | 0 |
| wp_dom_gg_1 | GIK_G_rise | 3 | fast | 1 | CLK=1 GIK=rise PIK=1 GKJ=0 (49) | CLK=1 GIK=rise PIK=1 GKJ=0 | 0 |
| wp_dom_gg_2 | CLK_G_rise | 5 | fast | 2 | CLK=rise GIK=0 PIK=1 GKJ=1 (38) | CLK=rise GIK=0 PIK=1 GKJ=1 | 4.9 ps (1.1 %) at 2.5074 ns, 0.0648 pF |
| wp_dom_gg_2 | CLK_G_fall | 5 | fast | 1 | CLK=fall GIK=1 PIK=1 GKJ=1 (49) | CLK=fall GIK=1 PIK=1 GKJ=1 | 0 |
| wp_dom_gg_2 | GIK_G_rise | 3 | fast | 1 | CLK=1 GIK=rise PIK=1 GKJ=0 (49) | CLK=1 GIK=rise PIK=1 GKJ=0 | 0 |
| wp_dom_p_1 | CLK_P_rise | 2 | fast | 2 | CLK=rise A=0 B=1 (31) | CLK=rise A=0 B=1 | 0.4 ps (0.0 %) at 2.5074 ns, 0.3 pF |
| wp_dom_p_1 | CLK_P_fall | 2 | fast | 2 | CLK=fall A=0 B=1 (48) | CLK=fall A=0 B=1 | 0.0 ps (0.0 %) at 0.0186 ns, 0.108 pF |
| wp_dom_p_2 | CLK_P_rise | 2 | fast | 2 | CLK=rise A=0 B=1 (37) | CLK=rise A=0 B=1 | 0.3 ps (0.1 %) at 1.263 ns, 0.3 pF |
| wp_dom_p_2 | CLK_P_fall | 2 | fast | 2 | CLK=fall A=1 B=0 (29) | CLK=fall A=1 B=0 | 0.1 ps (0.0 %) at 1.263 ns, 0.001 pF |
| wp_oe_g_1 | A_G_fall | 2 | fast | 2 | A=fall B=early (28) | A=fall B=with | 6.5 ps (1.9 %) at 0.174 ns, 0.0648 pF |
| wp_oe_gg_even_1 | GIK_G_rise | 8 | fast | 2 | GIK=rise PIK=1 GKJ=0 GIX=0 PIX=1 (42) | GIK=rise PIK=1 GKJ=0 GIX=0 PIX=1 | 8.0 ps (1.1 %) at 2.5074 ns, 0.001 pF |
| wp_oe_gg_even_1 | GIX_G_rise | 2 | fast | 1 | GIK=1 PIK=0 GKJ=1 GIX=rise PIX=0 (49) | GIK=1 PIK=0 GKJ=1 GIX=rise PIX=0 | 0 |
| wp_oe_gg_even_1 | GIX_G_fall | 12 | fast | 2 | GIK=1 PIK=1 GKJ=with GIX=fall PIX=early (33) | GIK=1 PIK=1 GKJ=with GIX=fall PIX=early | 7.6 ps (1.6 %) at 2.5074 ns, 0.001 pF |
| wp_oe_gg_even_1 | PIX_G_rise | 5 | fast | 1 | GIK=0 PIK=1 GKJ=1 GIX=0 PIX=rise (49) | GIK=0 PIK=1 GKJ=1 GIX=0 PIX=rise | 0 |
| wp_oe_gg_even_1 | PIX_G_fall | 19 | fast | 4 | GIK=1 PIK=1 GKJ=with GIX=early PIX=fall (18) | GIK=1 PIK=1 GKJ=1 GIX=0 PIX=fall | 7.8 ps (6.3 %) at 0.0186 ns, 0.001 pF |
| wp_oe_gg_even_2 | GIK_G_rise | 8 | fast | 3 | GIK=rise PIK=0 GKJ=0 GIX=1 PIX=0 (27) | GIK=rise PIK=0 GKJ=0 GIX=1 PIX=0 | 13.8 ps (1.4 %) at 2.5074 ns, 0.3 pF |
| wp_oe_gg_even_2 | GIX_G_rise | 2 | fast | 1 | GIK=1 PIK=0 GKJ=1 GIX=rise PIX=0 (49) | GIK=1 PIK=0 GKJ=1 GIX=rise PIX=0 | 0 |
| wp_oe_gg_even_2 | GIX_G_fall | 12 | fast | 2 | GIK=1 PIK=1 GKJ=with GIX=fall PIX=early (30) | GIK=1 PIK=1 GKJ=1 GIX=fall PIX=early | 6.1 ps (5.6 %) at 0.0186 ns, 0.001 pF |
| wp_oe_gg_even_2 | PIX_G_rise | 5 | fast | 2 | GIK=0 PIK=1 GKJ=1 GIX=0 PIX=rise (40) | GIK=0 PIK=1 GKJ=1 GIX=0 PIX=rise | 3.5 ps (0.7 %) at 2.5074 ns, 0.0648 pF |
| wp_oe_gg_even_2 | PIX_G_fall | 19 | fast | 4 | GIK=1 PIK=1 GKJ=with GIX=early PIX=fall (18) | GIK=1 PIK=1 GKJ=1 GIX=early PIX=fall | 6.0 ps (5.7 %) at 0.0186 ns, 0.001 pF |
| wp_oe_gg_first_1 | GIK_G_rise | 3 | fast | 3 | GIK=rise PIK=0 GKJ=0 (29) | GIK=rise PIK=0 GKJ=1 | 0.2 ps (0.0 %) at 0.6408 ns, 0.18 pF |
| wp_oe_gg_first_1 | GIK_G_fall | 6 | fast | 6 | GIK=fall PIK=0 GKJ=with (28) | GIK=fall PIK=0 GKJ=with | 0.2 ps (0.1 %) at 2.5074 ns, 0.001 pF |
| wp_oe_gg_first_1 | PIK_G_fall | 5 | fast | 3 | GIK=early PIK=fall GKJ=early (28) | GIK=0 PIK=fall GKJ=with | 12.3 ps (1.5 %) at 0.3294 ns, 0.18 pF |
| wp_oe_gg_first_2 | GIK_G_rise | 3 | fast | 2 | GIK=rise PIK=0 GKJ=0 (28) | GIK=rise PIK=0 GKJ=0 | 0.2 ps (0.0 %) at 1.263 ns, 0.001 pF |
| wp_oe_gg_first_2 | GIK_G_fall | 6 | fast | 6 | GIK=fall PIK=0 GKJ=with (32) | GIK=fall PIK=0 GKJ=early | 0.2 ps (0.1 %) at 1.263 ns, 0.108 pF |
| wp_oe_gg_first_2 | PIK_G_fall | 5 | fast | 3 | GIK=early PIK=fall GKJ=early (28) | GIK=early PIK=fall GKJ=with | 10.8 ps (1.6 %) at 0.174 ns, 0.3 pF |
| wp_oe_gg_odd_1 | GIK_G_rise | 8 | fast | 3 | GIK=rise PIK=0 GKJ=1 GIX=1 PIX=0 (21) | GIK=rise PIK=0 GKJ=0 GIX=1 PIX=0 | 5.9 ps (0.3 %) at 2.5074 ns, 0.3 pF |
| wp_oe_gg_odd_1 | GIX_G_fall | 24 | fast | 2 | GIK=early PIK=with GKJ=early GIX=fall PIX=early (28) | GIK=with PIK=with GKJ=with GIX=fall PIX=early | 10.2 ps (1.3 %) at 0.174 ns, 0.18 pF |
| wp_oe_gg_odd_1 | PIX_G_fall | 40 | fast | 3 | GIK=early PIK=with GKJ=early GIX=early PIX=fall (28) | GIK=with PIK=with GKJ=with GIX=0 PIX=fall | 10.5 ps (1.3 %) at 0.174 ns, 0.18 pF |
| wp_oe_gg_odd_2 | GIK_G_rise | 8 | fast | 3 | GIK=rise PIK=0 GKJ=1 GIX=1 PIX=0 (29) | GIK=rise PIK=0 GKJ=1 GIX=1 PIX=0 | 2.1 ps (0.2 %) at 2.5074 ns, 0.3 pF |
| wp_oe_gg_odd_2 | GIX_G_fall | 24 | fast | 2 | GIK=early PIK=with GKJ=early GIX=fall PIX=early (28) | GIK=with PIK=with GKJ=with GIX=fall PIX=early | 8.3 ps (1.8 %) at 0.174 ns, 0.18 pF |
| wp_oe_gg_odd_2 | PIX_G_fall | 40 | fast | 4 | GIK=early PIK=with GKJ=early GIX=early PIX=fall (24) | GIK=with PIK=with GKJ=with GIX=early PIX=fall | 8.2 ps (1.2 %) at 0.174 ns, 0.3 pF |
| wp_oe_gp_first_1 | PIK_P_fall | 2 | fast | 2 | PIK=fall PKJ=early (28) | PIK=fall PKJ=with | 6.5 ps (1.9 %) at 0.174 ns, 0.0648 pF |
| wp_oe_gp_first_2 | PIK_P_fall | 2 | fast | 2 | PIK=fall PKJ=early (28) | PIK=fall PKJ=with | 6.6 ps (1.5 %) at 0.174 ns, 0.18 pF |
| wp_oe_gp_odd_1 | PIX_P_fall | 4 | fast | 2 | PIK=with PKJ=early PIX=fall (28) | PIK=with PKJ=with PIX=fall | 6.8 ps (2.0 %) at 0.174 ns, 0.0648 pF |
| wp_oe_gp_odd_2 | PIX_P_fall | 4 | fast | 2 | PIK=with PKJ=early PIX=fall (28) | PIK=with PKJ=with PIX=fall | 7.0 ps (1.6 %) at 0.174 ns, 0.18 pF |

138 arc and corner pairs; in 107 no single state is the slowest at every point, in 7 the best single state falls more than 2 % short somewhere; the largest: wp_d3l_gg_2 PIK_G_fall at typ 8.4 %; wp_oe_gg_odd_2 PIX_G_fall at slow 8.0 %; wp_oe_gg_even_1 PIX_G_fall at fast 6.3 %; wp_oe_gg_even_2 PIX_G_fall at fast 5.7 %; wp_oe_gg_even_2 GIX_G_fall at fast 5.6 %.  Characterisation (1668 loop decks, three corners): 1191 s.
