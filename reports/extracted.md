# Extracted cells (Magic R+C) under their protocol

Each cell's layout extracted by Magic (kit magicrc, `ext2spice` with R and C), simulated in ngspice with the truth-table bench of `reports/cells.md` (every legal vector, precharge before each evaluate, flip-flop D-pin load) and compared with the cell's logic function. Delays: worst over vectors, ps; schematic / extracted.

| cell | corner | truth table | evaluate (ps) | precharge (ps) |
|---|---|---|---|---|
| wp_d3l_g_1 | slow | pass | 119.7 / 151.1 | 94.6 / 113.6 |
| wp_d3l_g_1 | typ | pass | 76.5 / 95.5 | 61.5 / 73.4 |
| wp_d3l_gg_1 | slow | pass | 153.9 / 196.8 | 153.8 / 185.1 |
| wp_d3l_gg_1 | typ | pass | 95.5 / 121.4 | 98.8 / 118.3 |
| wp_d3l_gp_1 | slow | pass | 119.7 / 151.1 | 94.6 / 113.6 |
| wp_d3l_gp_1 | typ | pass | 76.5 / 95.5 | 61.5 / 73.4 |
| wp_d3l_p_1 | slow | pass | 153.9 / 196.8 | 167.8 / 198.8 |
| wp_d3l_p_1 | typ | pass | 96.6 / 123.2 | 106.3 / 126.0 |
| wp_dom_clkinv_1 | slow | pass | 25.7 / 29.1 | 30.3 / 34.8 |
| wp_dom_clkinv_1 | typ | pass | 18.7 / 20.7 | 21.9 / 24.9 |
| wp_dom_clkinv_2 | slow | pass | 22.7 / 23.4 | 26.2 / 27.2 |
| wp_dom_clkinv_2 | typ | pass | 16.8 / 17.4 | 19.3 / 20.1 |
| wp_dom_clkinv_4 | slow | pass | 21.1 / 21.5 | 24.1 / 24.8 |
| wp_dom_clkinv_4 | typ | pass | 15.8 / 16.2 | 17.9 / 18.6 |
| wp_dom_clkinv_8 | slow | pass | 20.1 / 20.6 | 23.1 / 23.7 |
| wp_dom_clkinv_8 | typ | pass | 15.2 / 15.8 | 17.2 / 17.9 |
| wp_dom_g_1 | slow | pass | 111.3 / 137.1 | 250.5 / 330.1 |
| wp_dom_g_1 | typ | pass | 72.8 / 88.8 | 144.9 / 188.5 |
| wp_dom_gg_1 | slow | pass | 120.8 / 149.1 | 301.1 / 385.1 |
| wp_dom_gg_1 | typ | pass | 78.4 / 96.2 | 171.4 / 218.2 |
| wp_dom_gp_1 | slow | pass | 111.3 / 137.1 | 250.5 / 330.1 |
| wp_dom_gp_1 | typ | pass | 72.8 / 88.8 | 144.9 / 188.5 |
| wp_dom_p_1 | slow | pass | 125.2 / 155.4 | 321.5 / 390.3 |
| wp_dom_p_1 | typ | pass | 81.0 / 100.5 | 183.5 / 222.9 |
| wp_oe_g_1 | slow | pass | 115.2 / 144.2 | 104.6 / 123.7 |
| wp_oe_g_1 | typ | pass | 74.0 / 91.6 | 68.1 / 80.1 |
| wp_oe_gg_even_1 | slow | pass | 132.6 / 161.4 | 212.1 / 243.1 |
| wp_oe_gg_even_1 | typ | pass | 85.2 / 103.3 | 135.2 / 154.7 |
| wp_oe_gg_first_1 | slow | pass | 141.3 / 173.8 | 176.8 / 206.1 |
| wp_oe_gg_first_1 | typ | pass | 88.1 / 107.8 | 113.7 / 132.0 |
| wp_oe_gg_odd_1 | slow | pass | 141.3 / 179.0 | 176.8 / 211.6 |
| wp_oe_gg_odd_1 | typ | pass | 88.1 / 110.7 | 113.7 / 135.3 |
| wp_oe_gp_even_1 | slow | pass | 124.6 / 153.3 | 114.3 / 135.1 |
| wp_oe_gp_even_1 | typ | pass | 80.7 / 98.4 | 74.6 / 87.5 |
| wp_oe_gp_first_1 | slow | pass | 115.2 / 144.2 | 104.6 / 123.7 |
| wp_oe_gp_first_1 | typ | pass | 74.0 / 91.6 | 68.1 / 80.1 |
| wp_oe_gp_odd_1 | slow | pass | 115.2 / 145.6 | 104.6 / 124.6 |
| wp_oe_gp_odd_1 | typ | pass | 74.0 / 92.4 | 68.1 / 80.6 |
| wp_oe_p_1 | slow | pass | 139.4 / 173.1 | 195.1 / 221.9 |
| wp_oe_p_1 | typ | pass | 88.0 / 109.0 | 124.1 / 141.3 |
| wp_st_buf_1 | slow | pass | 63.5 / 69.9 | 70.7 / 78.1 |
| wp_st_buf_1 | typ | pass | 42.6 / 46.6 | 47.5 / 52.2 |
| wp_st_bufdual_1 | slow | pass | 72.7 / 87.8 | 82.7 / 100.7 |
| wp_st_bufdual_1 | typ | pass | 48.3 / 57.5 | 55.4 / 66.7 |
| wp_st_xor2_1 | slow | pass | 121.7 / 124.2 | 123.3 / 146.8 |
| wp_st_xor2_1 | typ | pass | 79.1 / 81.8 | 80.3 / 95.4 |

Run time: 131 s.
