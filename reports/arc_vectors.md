# Worst side-input state of every arc, per corner

Written by `make arc-vectors` (`wuprefix.liberty.screen`); the table itself is `TABLE` in `src/wuprefix/liberty/vectors.py`, which the Liberty files, their header and the arc re-simulation check read.  Each legal state of an arc is simulated at grid points (slew, load index) (1, 1), (3, 3), (5, 5) of the corner's grid on the extracted netlist; the worst is the largest delay summed over them.  Margin: how much slower the worst state is than the next-slowest at that corner (below 0.5 % the states are a near tie).  Typ's state there: how much faster the state typ picks would be at that corner (0 where it is the same state).

| cell | arc | states | corner | worst state | sum (ps) | margin | typ's state there |
|---|---|---|---|---|---|---|---|
| wp_d3l_g_1 | A_G_fall | 2 | typ | A=fall B=early | 2003.2 | 0.59 % | 0.00 % |
| wp_d3l_g_1 | A_G_fall | 2 | slow | = typ | 3323.0 | 1.19 % | 0.00 % |
| wp_d3l_g_1 | A_G_fall | 2 | fast | A=fall B=with | 1279.9 | 4.10 % | 3.94 % |
| wp_d3l_gg_1 | GIK_G_rise | 3 | typ | GIK=rise PIK=0 GKJ=1 | 2108.2 | 0.01 % | 0.00 % |
| wp_d3l_gg_1 | GIK_G_rise | 3 | slow | GIK=rise PIK=0 GKJ=0 | 2827.2 | 0.01 % | 0.01 % |
| wp_d3l_gg_1 | GIK_G_rise | 3 | fast | = typ | 1589.2 | 0.01 % | 0.00 % |
| wp_d3l_gg_1 | GIK_G_fall | 6 | typ | GIK=fall PIK=0 GKJ=with | 2170.9 | 0.17 % | 0.00 % |
| wp_d3l_gg_1 | GIK_G_fall | 6 | slow | = typ | 3548.8 | 0.19 % | 0.00 % |
| wp_d3l_gg_1 | GIK_G_fall | 6 | fast | = typ | 1405.7 | 0.09 % | 0.00 % |
| wp_d3l_gg_1 | PIK_G_fall | 5 | typ | GIK=early PIK=fall GKJ=early | 2223.0 | 0.71 % | 0.00 % |
| wp_d3l_gg_1 | PIK_G_fall | 5 | slow | = typ | 3628.4 | 0.61 % | 0.00 % |
| wp_d3l_gg_1 | PIK_G_fall | 5 | fast | GIK=0 PIK=fall GKJ=with | 1423.3 | 0.02 % | 2.45 % |
| wp_d3l_gp_1 | PIK_P_fall | 2 | typ | PIK=fall PKJ=early | 2003.2 | 0.59 % | 0.00 % |
| wp_d3l_gp_1 | PIK_P_fall | 2 | slow | = typ | 3323.0 | 1.19 % | 0.00 % |
| wp_d3l_gp_1 | PIK_P_fall | 2 | fast | PIK=fall PKJ=with | 1279.9 | 4.10 % | 3.94 % |
| wp_dom_gg_1 | CLK_G_rise | 5 | typ | CLK=rise GIK=0 PIK=1 GKJ=1 | 1617.9 | 1.76 % | 0.00 % |
| wp_dom_gg_1 | CLK_G_rise | 5 | slow | = typ | 2283.7 | 1.78 % | 0.00 % |
| wp_dom_gg_1 | CLK_G_rise | 5 | fast | = typ | 1133.5 | 1.82 % | 0.00 % |
| wp_dom_gg_1 | CLK_G_fall | 5 | typ | CLK=fall GIK=1 PIK=1 GKJ=1 | 3011.7 | 1.26 % | 0.00 % |
| wp_dom_gg_1 | CLK_G_fall | 5 | slow | = typ | 4828.7 | 1.05 % | 0.00 % |
| wp_dom_gg_1 | CLK_G_fall | 5 | fast | = typ | 2102.4 | 1.62 % | 0.00 % |
| wp_dom_gg_1 | GIK_G_rise | 3 | typ | CLK=1 GIK=rise PIK=1 GKJ=0 | 1792.7 | 3.26 % | 0.00 % |
| wp_dom_gg_1 | GIK_G_rise | 3 | slow | = typ | 2413.2 | 3.27 % | 0.00 % |
| wp_dom_gg_1 | GIK_G_rise | 3 | fast | = typ | 1328.9 | 3.82 % | 0.00 % |
| wp_dom_p_1 | CLK_P_rise | 2 | typ | CLK=rise A=0 B=1 | 1633.3 | 0.01 % | 0.00 % |
| wp_dom_p_1 | CLK_P_rise | 2 | slow | CLK=rise A=1 B=0 | 2306.0 | 0.02 % | 0.02 % |
| wp_dom_p_1 | CLK_P_rise | 2 | fast | = typ | 1146.5 | 0.12 % | 0.00 % |
| wp_dom_p_1 | CLK_P_fall | 2 | typ | CLK=fall A=0 B=1 | 3018.2 | 0.03 % | 0.00 % |
| wp_dom_p_1 | CLK_P_fall | 2 | slow | = typ | 4848.5 | 0.08 % | 0.00 % |
| wp_dom_p_1 | CLK_P_fall | 2 | fast | = typ | 2100.7 | 0.02 % | 0.00 % |
| wp_oe_g_1 | A_G_fall | 2 | typ | A=fall B=early | 2067.8 | 0.74 % | 0.00 % |
| wp_oe_g_1 | A_G_fall | 2 | slow | = typ | 3400.5 | 1.32 % | 0.00 % |
| wp_oe_g_1 | A_G_fall | 2 | fast | A=fall B=with | 1337.0 | 3.79 % | 3.65 % |
| wp_oe_gg_even_1 | GIK_G_rise | 8 | typ | GIK=rise PIK=1 GKJ=0 GIX=0 PIX=1 | 1795.3 | 0.90 % | 0.00 % |
| wp_oe_gg_even_1 | GIK_G_rise | 8 | slow | = typ | 2418.6 | 0.77 % | 0.00 % |
| wp_oe_gg_even_1 | GIK_G_rise | 8 | fast | = typ | 1331.0 | 1.02 % | 0.00 % |
| wp_oe_gg_even_1 | GIX_G_rise | 2 | typ | GIK=1 PIK=0 GKJ=1 GIX=rise PIX=0 | 1625.4 | 1.37 % | 0.00 % |
| wp_oe_gg_even_1 | GIX_G_rise | 2 | slow | = typ | 2296.4 | 1.33 % | 0.00 % |
| wp_oe_gg_even_1 | GIX_G_rise | 2 | fast | = typ | 1148.3 | 1.57 % | 0.00 % |
| wp_oe_gg_even_1 | GIX_G_fall | 12 | typ | GIK=1 PIK=1 GKJ=with GIX=fall PIX=early | 2512.8 | 0.70 % | 0.00 % |
| wp_oe_gg_even_1 | GIX_G_fall | 12 | slow | = typ | 3997.5 | 0.93 % | 0.00 % |
| wp_oe_gg_even_1 | GIX_G_fall | 12 | fast | = typ | 1694.9 | 0.34 % | 0.00 % |
| wp_oe_gg_even_1 | PIX_G_rise | 5 | typ | GIK=0 PIK=1 GKJ=1 GIX=0 PIX=rise | 1643.1 | 1.81 % | 0.00 % |
| wp_oe_gg_even_1 | PIX_G_rise | 5 | slow | = typ | 2319.8 | 1.82 % | 0.00 % |
| wp_oe_gg_even_1 | PIX_G_rise | 5 | fast | = typ | 1159.8 | 1.87 % | 0.00 % |
| wp_oe_gg_even_1 | PIX_G_fall | 19 | typ | GIK=1 PIK=1 GKJ=with GIX=early PIX=fall | 2555.6 | 0.00 % | 0.00 % |
| wp_oe_gg_even_1 | PIX_G_fall | 19 | slow | GIK=1 PIK=1 GKJ=with GIX=0 PIX=fall | 4023.0 | 0.00 % | 0.00 % |
| wp_oe_gg_even_1 | PIX_G_fall | 19 | fast | = typ | 1748.8 | 0.00 % | 0.00 % |
| wp_oe_gg_first_1 | GIK_G_rise | 3 | typ | GIK=rise PIK=0 GKJ=1 | 2052.3 | 0.00 % | 0.00 % |
| wp_oe_gg_first_1 | GIK_G_rise | 3 | slow | GIK=rise PIK=0 GKJ=0 | 2736.5 | 0.01 % | 0.01 % |
| wp_oe_gg_first_1 | GIK_G_rise | 3 | fast | GIK=rise PIK=0 GKJ=0 | 1547.7 | 0.01 % | 0.01 % |
| wp_oe_gg_first_1 | GIK_G_fall | 6 | typ | GIK=fall PIK=0 GKJ=with | 2204.5 | 0.00 % | 0.00 % |
| wp_oe_gg_first_1 | GIK_G_fall | 6 | slow | GIK=fall PIK=0 GKJ=early | 3588.4 | 0.02 % | 0.02 % |
| wp_oe_gg_first_1 | GIK_G_fall | 6 | fast | = typ | 1442.6 | 0.02 % | 0.00 % |
| wp_oe_gg_first_1 | PIK_G_fall | 5 | typ | GIK=early PIK=fall GKJ=early | 2283.4 | 0.89 % | 0.00 % |
| wp_oe_gg_first_1 | PIK_G_fall | 5 | slow | = typ | 3704.8 | 0.79 % | 0.00 % |
| wp_oe_gg_first_1 | PIK_G_fall | 5 | fast | GIK=0 PIK=fall GKJ=with | 1474.2 | 0.01 % | 2.31 % |
| wp_oe_gg_odd_1 | GIK_G_rise | 8 | typ | GIK=rise PIK=1 GKJ=0 GIX=1 PIX=1 | 2058.5 | 0.03 % | 0.00 % |
| wp_oe_gg_odd_1 | GIK_G_rise | 8 | slow | GIK=rise PIK=0 GKJ=0 GIX=1 PIX=0 | 2745.2 | 0.01 % | 0.12 % |
| wp_oe_gg_odd_1 | GIK_G_rise | 8 | fast | = typ | 1548.5 | 0.02 % | 0.00 % |
| wp_oe_gg_odd_1 | GIX_G_fall | 24 | typ | GIK=early PIK=with GKJ=early GIX=fall PIX=early | 2298.5 | 0.79 % | 0.00 % |
| wp_oe_gg_odd_1 | GIX_G_fall | 24 | slow | = typ | 3732.8 | 0.74 % | 0.00 % |
| wp_oe_gg_odd_1 | GIX_G_fall | 24 | fast | GIK=with PIK=with GKJ=with GIX=fall PIX=early | 1510.1 | 2.24 % | 3.73 % |
| wp_oe_gg_odd_1 | PIX_G_fall | 40 | typ | GIK=early PIK=with GKJ=early GIX=early PIX=fall | 2310.6 | 0.37 % | 0.00 % |
| wp_oe_gg_odd_1 | PIX_G_fall | 40 | slow | = typ | 3741.7 | 0.33 % | 0.00 % |
| wp_oe_gg_odd_1 | PIX_G_fall | 40 | fast | GIK=with PIK=with GKJ=with GIX=0 PIX=fall | 1542.7 | 0.00 % | 5.33 % |
| wp_oe_gp_first_1 | PIK_P_fall | 2 | typ | PIK=fall PKJ=early | 2067.8 | 0.74 % | 0.00 % |
| wp_oe_gp_first_1 | PIK_P_fall | 2 | slow | = typ | 3400.5 | 1.32 % | 0.00 % |
| wp_oe_gp_first_1 | PIK_P_fall | 2 | fast | PIK=fall PKJ=with | 1337.0 | 3.79 % | 3.65 % |
| wp_oe_gp_odd_1 | PIX_P_fall | 4 | typ | PIK=with PKJ=early PIX=fall | 2076.4 | 0.84 % | 0.00 % |
| wp_oe_gp_odd_1 | PIX_P_fall | 4 | slow | = typ | 3411.8 | 0.67 % | 0.00 % |
| wp_oe_gp_odd_1 | PIX_P_fall | 4 | fast | PIK=with PKJ=with PIX=fall | 1341.6 | 3.60 % | 3.48 % |

16 arc and corner pairs pick a state other than typ's; 9 of them by 0.5 % or more: wp_d3l_g_1 A_G_fall at fast (3.9 %); wp_d3l_gg_1 PIK_G_fall at fast (2.4 %); wp_d3l_gp_1 PIK_P_fall at fast (3.9 %); wp_oe_g_1 A_G_fall at fast (3.7 %); wp_oe_gg_first_1 PIK_G_fall at fast (2.3 %); wp_oe_gg_odd_1 GIX_G_fall at fast (3.7 %); wp_oe_gg_odd_1 PIX_G_fall at fast (5.3 %); wp_oe_gp_first_1 PIK_P_fall at fast (3.7 %); wp_oe_gp_odd_1 PIX_P_fall at fast (3.5 %).  Screen time 48 s.
