# Cells at schematic level (ngspice, kit models)

Load on every output: `sg13g2_dfrbp_1` pin D from the kit's Liberty: 1.5495 fF (typ), 1.4633 fF (slow), 1.6516 fF (fast). Corners: typ = `mos_tt`, 1.20 V, 25 °C; slow = `mos_ss`, 1.08 V, 125 °C; fast = `mos_ff`, 1.32 V, -40 °C. Delays are the worst over all vectors, 50 % to 50 %, from CLK (domino) or the data edge (D3L, odd/even, static). Widths: the starting sizes in `src/wuprefix/netlists/sizes.py` (before the sizing sweeps).

| cell | corner | vectors | truth table | evaluate (ps) | precharge (ps) |
|---|---|---|---|---|---|
| wp_d3l_g_1 | fast | 4 | pass | 53.7 | 41.2 |
| wp_d3l_g_1 | slow | 4 | pass | 121.4 | 91.8 |
| wp_d3l_g_1 | typ | 4 | pass | 77.4 | 59.8 |
| wp_d3l_gg_1 | fast | 8 | pass | 65.3 | 63.8 |
| wp_d3l_gg_1 | slow | 8 | pass | 158.9 | 147.6 |
| wp_d3l_gg_1 | typ | 8 | pass | 98.4 | 95.1 |
| wp_d3l_gg_2 | fast | 8 | pass | 61.1 | 56.7 |
| wp_d3l_gg_2 | slow | 8 | pass | 149.5 | 127.8 |
| wp_d3l_gg_2 | typ | 8 | pass | 90.1 | 83.6 |
| wp_d3l_gp_1 | fast | 4 | pass | 53.7 | 41.2 |
| wp_d3l_gp_1 | slow | 4 | pass | 121.4 | 91.8 |
| wp_d3l_gp_1 | typ | 4 | pass | 77.4 | 59.8 |
| wp_d3l_gp_2 | fast | 4 | pass | 49.6 | 36.2 |
| wp_d3l_gp_2 | slow | 4 | pass | 112.6 | 78.5 |
| wp_d3l_gp_2 | typ | 4 | pass | 70.4 | 51.9 |
| wp_d3l_p_1 | fast | 4 | pass | 68.3 | 66.7 |
| wp_d3l_p_1 | slow | 4 | pass | 159.5 | 160.3 |
| wp_d3l_p_1 | typ | 4 | pass | 99.9 | 101.7 |
| wp_d3l_p_2 | fast | 4 | pass | 64.5 | 58.6 |
| wp_d3l_p_2 | slow | 4 | pass | 152.5 | 137.7 |
| wp_d3l_p_2 | typ | 4 | pass | 93.0 | 88.5 |
| wp_dom_clkinv_1 | fast | 2 | pass | 14.9 | 16.5 |
| wp_dom_clkinv_1 | slow | 2 | pass | 25.7 | 30.3 |
| wp_dom_clkinv_1 | typ | 2 | pass | 18.7 | 21.9 |
| wp_dom_clkinv_2 | fast | 2 | pass | 13.2 | 14.7 |
| wp_dom_clkinv_2 | slow | 2 | pass | 22.7 | 26.2 |
| wp_dom_clkinv_2 | typ | 2 | pass | 16.8 | 19.3 |
| wp_dom_clkinv_4 | fast | 2 | pass | 12.3 | 13.6 |
| wp_dom_clkinv_4 | slow | 2 | pass | 21.1 | 24.1 |
| wp_dom_clkinv_4 | typ | 2 | pass | 15.8 | 17.9 |
| wp_dom_clkinv_8 | fast | 2 | pass | 11.7 | 12.9 |
| wp_dom_clkinv_8 | slow | 2 | pass | 20.1 | 23.1 |
| wp_dom_clkinv_8 | typ | 2 | pass | 15.2 | 17.2 |
| wp_dom_g_1 | fast | 4 | pass | 51.6 | 102.7 |
| wp_dom_g_1 | slow | 4 | pass | 111.3 | 250.5 |
| wp_dom_g_1 | typ | 4 | pass | 72.8 | 144.9 |
| wp_dom_gg_1 | fast | 8 | pass | 55.3 | 120.9 |
| wp_dom_gg_1 | slow | 8 | pass | 120.8 | 301.1 |
| wp_dom_gg_1 | typ | 8 | pass | 78.4 | 171.4 |
| wp_dom_gg_2 | fast | 8 | pass | 49.8 | 145.9 |
| wp_dom_gg_2 | slow | 8 | pass | 108.7 | 365.3 |
| wp_dom_gg_2 | typ | 8 | pass | 69.5 | 228.0 |
| wp_dom_gp_1 | fast | 4 | pass | 51.6 | 102.7 |
| wp_dom_gp_1 | slow | 4 | pass | 111.3 | 250.5 |
| wp_dom_gp_1 | typ | 4 | pass | 72.8 | 144.9 |
| wp_dom_gp_2 | fast | 4 | pass | 46.5 | 123.2 |
| wp_dom_gp_2 | slow | 4 | pass | 100.0 | 300.3 |
| wp_dom_gp_2 | typ | 4 | pass | 64.5 | 190.2 |
| wp_dom_p_1 | fast | 4 | pass | 57.0 | 129.4 |
| wp_dom_p_1 | slow | 4 | pass | 125.2 | 321.5 |
| wp_dom_p_1 | typ | 4 | pass | 81.0 | 183.5 |
| wp_dom_p_2 | fast | 4 | pass | 51.4 | 157.9 |
| wp_dom_p_2 | slow | 4 | pass | 112.7 | 391.1 |
| wp_dom_p_2 | typ | 4 | pass | 71.9 | 245.9 |
| wp_oe_g_1 | fast | 4 | pass | 52.1 | 44.7 |
| wp_oe_g_1 | slow | 4 | pass | 116.9 | 99.9 |
| wp_oe_g_1 | typ | 4 | pass | 74.9 | 65.1 |
| wp_oe_gg_even_1 | fast | 16 | pass | 60.6 | 82.9 |
| wp_oe_gg_even_1 | slow | 16 | pass | 134.1 | 197.5 |
| wp_oe_gg_even_1 | typ | 16 | pass | 86.1 | 126.2 |
| wp_oe_gg_even_2 | fast | 16 | pass | 56.2 | 73.7 |
| wp_oe_gg_even_2 | slow | 16 | pass | 124.4 | 172.0 |
| wp_oe_gg_even_2 | typ | 16 | pass | 78.8 | 111.2 |
| wp_oe_gg_first_1 | fast | 8 | pass | 60.6 | 71.6 |
| wp_oe_gg_first_1 | slow | 8 | pass | 146.3 | 166.4 |
| wp_oe_gg_first_1 | typ | 8 | pass | 91.0 | 107.2 |
| wp_oe_gg_first_2 | fast | 8 | pass | 55.5 | 64.0 |
| wp_oe_gg_first_2 | slow | 8 | pass | 134.5 | 145.4 |
| wp_oe_gg_first_2 | typ | 8 | pass | 81.6 | 94.9 |
| wp_oe_gg_odd_1 | fast | 16 | pass | 60.6 | 71.6 |
| wp_oe_gg_odd_1 | slow | 16 | pass | 146.3 | 166.4 |
| wp_oe_gg_odd_1 | typ | 16 | pass | 91.0 | 107.2 |
| wp_oe_gg_odd_2 | fast | 16 | pass | 55.5 | 64.0 |
| wp_oe_gg_odd_2 | slow | 16 | pass | 134.5 | 145.4 |
| wp_oe_gg_odd_2 | typ | 16 | pass | 81.6 | 94.9 |
| wp_oe_gp_even_1 | fast | 6 | pass | 57.8 | 48.5 |
| wp_oe_gp_even_1 | slow | 6 | pass | 126.1 | 108.5 |
| wp_oe_gp_even_1 | typ | 6 | pass | 81.6 | 70.8 |
| wp_oe_gp_even_2 | fast | 6 | pass | 53.5 | 42.8 |
| wp_oe_gp_even_2 | slow | 6 | pass | 116.9 | 93.5 |
| wp_oe_gp_even_2 | typ | 6 | pass | 74.6 | 61.9 |
| wp_oe_gp_first_1 | fast | 4 | pass | 52.1 | 44.7 |
| wp_oe_gp_first_1 | slow | 4 | pass | 116.9 | 99.9 |
| wp_oe_gp_first_1 | typ | 4 | pass | 74.9 | 65.1 |
| wp_oe_gp_first_2 | fast | 4 | pass | 47.8 | 39.6 |
| wp_oe_gp_first_2 | slow | 4 | pass | 107.1 | 86.2 |
| wp_oe_gp_first_2 | typ | 4 | pass | 67.4 | 57.0 |
| wp_oe_gp_odd_1 | fast | 6 | pass | 52.1 | 44.7 |
| wp_oe_gp_odd_1 | slow | 6 | pass | 116.9 | 99.9 |
| wp_oe_gp_odd_1 | typ | 6 | pass | 74.9 | 65.1 |
| wp_oe_gp_odd_2 | fast | 6 | pass | 47.8 | 39.6 |
| wp_oe_gp_odd_2 | slow | 6 | pass | 107.1 | 86.2 |
| wp_oe_gp_odd_2 | typ | 6 | pass | 67.4 | 57.0 |
| wp_oe_p_1 | fast | 4 | pass | 62.6 | 76.0 |
| wp_oe_p_1 | slow | 4 | pass | 145.0 | 182.4 |
| wp_oe_p_1 | typ | 4 | pass | 91.3 | 116.2 |
| wp_oe_p_2 | fast | 4 | pass | 57.9 | 67.4 |
| wp_oe_p_2 | slow | 4 | pass | 135.2 | 158.5 |
| wp_oe_p_2 | typ | 4 | pass | 83.0 | 102.1 |
| wp_st_buf_1 | fast | 2 | pass | 30.7 | 33.1 |
| wp_st_buf_1 | slow | 2 | pass | 63.5 | 70.7 |
| wp_st_buf_1 | typ | 2 | pass | 42.6 | 47.5 |
| wp_st_buf_2 | fast | 2 | pass | 35.2 | 40.0 |
| wp_st_buf_2 | slow | 2 | pass | 74.3 | 87.2 |
| wp_st_buf_2 | typ | 2 | pass | 49.0 | 58.3 |
| wp_st_buf_4 | fast | 2 | pass | 45.8 | 55.0 |
| wp_st_buf_4 | slow | 2 | pass | 100.1 | 122.5 |
| wp_st_buf_4 | typ | 2 | pass | 64.8 | 81.6 |
| wp_st_bufdual_1 | fast | 2 | pass | 34.8 | 38.4 |
| wp_st_bufdual_1 | slow | 2 | pass | 72.7 | 82.7 |
| wp_st_bufdual_1 | typ | 2 | pass | 48.3 | 55.4 |
| wp_st_bufdual_2 | fast | 2 | pass | 30.7 | 33.8 |
| wp_st_bufdual_2 | slow | 2 | pass | 63.6 | 72.5 |
| wp_st_bufdual_2 | typ | 2 | pass | 42.4 | 48.7 |
| wp_st_bufdual_4 | fast | 2 | pass | 28.5 | 31.5 |
| wp_st_bufdual_4 | slow | 2 | pass | 59.0 | 67.3 |
| wp_st_bufdual_4 | typ | 2 | pass | 39.4 | 45.2 |
| wp_st_xor2_1 | fast | 4 | pass | 53.5 | 59.3 |
| wp_st_xor2_1 | slow | 4 | pass | 119.9 | 138.5 |
| wp_st_xor2_1 | typ | 4 | pass | 78.3 | 89.8 |
| wp_st_xor2_2 | fast | 4 | pass | 49.9 | 56.9 |
| wp_st_xor2_2 | slow | 4 | pass | 111.8 | 133.3 |
| wp_st_xor2_2 | typ | 4 | pass | 72.9 | 86.3 |
| wp_st_xor2_4 | fast | 4 | pass | 48.1 | 55.6 |
| wp_st_xor2_4 | slow | 4 | pass | 107.7 | 130.4 |
| wp_st_xor2_4 | typ | 4 | pass | 70.1 | 84.4 |

## Propagate cells: A = B = 1 arriving with skew (B minus A)

Output peak during evaluation / lowest dynamic-node voltage, volts. "Ends low": P is low at the end of evaluation for every skew.

| cell | corner | ends low | no glitch for abs(skew) up to (ps) | -300 ps | -150 ps | -60 ps | -20 ps | 0 ps | 20 ps | 60 ps | 150 ps | 300 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| wp_d3l_p_1 | fast | yes | 60 | 1.37/-0.03 | 1.37/-0.03 | 0.62/0.56 | 0.01/1.14 | 0.01/1.21 | 0.01/1.21 | 0.64/0.52 | 1.37/-0.01 | 1.37/-0.02 |
| wp_d3l_p_1 | slow | yes | 60 | 1.14/-0.02 | 0.90/0.30 | 0.02/0.79 | 0.01/0.97 | 0.01/0.98 | 0.00/1.00 | 0.02/0.78 | 0.85/0.26 | 1.14/-0.02 |
| wp_d3l_p_1 | typ | yes | 60 | 1.26/-0.03 | 1.26/0.00 | 0.05/0.71 | 0.01/1.07 | 0.01/1.09 | 0.00/1.11 | 0.06/0.67 | 1.26/0.01 | 1.26/-0.02 |
| wp_d3l_p_2 | fast | yes | 20 | 1.39/-0.03 | 1.39/-0.02 | 1.02/0.53 | 0.01/1.13 | 0.01/1.20 | 0.01/1.22 | 0.89/0.51 | 1.39/-0.01 | 1.39/-0.02 |
| wp_d3l_p_2 | slow | yes | 60 | 1.15/-0.02 | 1.10/0.29 | 0.02/0.78 | 0.01/0.96 | 0.01/0.99 | 0.01/1.01 | 0.02/0.80 | 1.02/0.27 | 1.15/-0.02 |
| wp_d3l_p_2 | typ | yes | 60 | 1.27/-0.03 | 1.27/-0.00 | 0.08/0.69 | 0.01/1.06 | 0.01/1.09 | 0.00/1.12 | 0.07/0.66 | 1.27/0.00 | 1.27/-0.02 |
| wp_dom_p_1 | fast | yes | 300 | 0.00/1.30 | 0.00/1.26 | 0.00/1.26 | 0.00/1.26 | 0.00/1.23 | 0.00/1.22 | 0.00/1.23 | 0.00/1.23 | 0.00/1.23 |
| wp_dom_p_1 | slow | yes | 300 | 0.00/0.98 | 0.01/0.97 | 0.01/0.97 | 0.01/0.97 | 0.01/0.97 | 0.01/0.97 | 0.01/0.97 | 0.01/0.97 | 0.01/0.97 |
| wp_dom_p_1 | typ | yes | 300 | 0.00/1.13 | 0.01/1.13 | 0.01/1.13 | 0.01/1.13 | 0.01/1.11 | 0.01/1.10 | 0.01/1.12 | 0.01/1.12 | 0.01/1.12 |
| wp_dom_p_2 | fast | yes | 300 | 0.00/1.29 | 0.01/1.24 | 0.01/1.23 | 0.01/1.24 | 0.01/1.21 | 0.01/1.19 | 0.01/1.21 | 0.01/1.21 | 0.01/1.21 |
| wp_dom_p_2 | slow | yes | 300 | 0.00/0.96 | 0.01/0.93 | 0.01/0.93 | 0.01/0.93 | 0.01/0.93 | 0.01/0.93 | 0.01/0.93 | 0.01/0.93 | 0.01/0.93 |
| wp_dom_p_2 | typ | yes | 300 | 0.00/1.11 | 0.01/1.09 | 0.01/1.09 | 0.01/1.09 | 0.01/1.08 | 0.01/1.07 | 0.01/1.08 | 0.01/1.09 | 0.01/1.09 |
| wp_oe_p_1 | fast | yes | 20 | 1.36/-0.03 | 1.36/-0.03 | 0.97/0.49 | 0.01/1.15 | 0.01/1.20 | 0.01/1.17 | 1.07/0.43 | 1.36/-0.02 | 1.36/-0.02 |
| wp_oe_p_1 | slow | yes | 60 | 1.13/-0.03 | 1.10/0.22 | 0.02/0.77 | 0.01/0.97 | 0.01/0.98 | 0.00/0.99 | 0.02/0.72 | 1.11/0.19 | 1.13/-0.03 |
| wp_oe_p_1 | typ | yes | 60 | 1.25/-0.03 | 1.25/-0.01 | 0.06/0.66 | 0.01/1.08 | 0.01/1.09 | 0.01/1.09 | 0.11/0.59 | 1.25/-0.01 | 1.25/-0.03 |
| wp_oe_p_2 | fast | yes | 20 | 1.37/-0.03 | 1.37/-0.03 | 1.33/0.44 | 0.01/1.13 | 0.01/1.20 | 0.01/1.18 | 1.32/0.40 | 1.37/-0.02 | 1.37/-0.02 |
| wp_oe_p_2 | slow | yes | 60 | 1.13/-0.02 | 1.13/0.21 | 0.03/0.75 | 0.01/0.96 | 0.01/0.98 | 0.01/0.99 | 0.03/0.72 | 1.13/0.19 | 1.13/-0.03 |
| wp_oe_p_2 | typ | yes | 60 | 1.25/-0.03 | 1.25/-0.02 | 0.14/0.63 | 0.01/1.06 | 0.01/1.09 | 0.01/1.09 | 0.21/0.56 | 1.25/-0.01 | 1.25/-0.02 |

Domino applies its data while CLK is low (footed), so skew inside the setup window cannot discharge the node. The data-driven propagate cells have no clock: with single-rail inputs that are low in precharge, one XOR path conducts while the later input is still low, so a large skew discharges the node; their pull-up also conducts when A = B = 1 and restores it, so the cell always ends right. Downstream, a transient p = 1 occurs only where g = 1, which leaves every carry unchanged (p acts as the transmit a + b).

Run time: 42 s.
