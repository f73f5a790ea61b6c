# Extracted cells (Magic R+C) under their protocol

Each cell's layout extracted by Magic (kit magicrc, `ext2spice` with R and C), simulated in ngspice with the truth-table bench of `reports/cells.md` (every legal vector, precharge before each evaluate, flip-flop D-pin load) and compared with the cell's logic function. Delays: worst over vectors, ps; schematic / extracted.

| cell | corner | truth table | evaluate (ps) | precharge (ps) |
|---|---|---|---|---|
| wp_d3l_g_1 | slow | pass | 110.9 / 139.7 | 125.0 / 161.2 |
| wp_d3l_g_1 | typ | pass | 71.5 / 89.2 | 80.9 / 103.2 |
| wp_d3l_gg_1 | slow | pass | 128.8 / 158.4 | 221.5 / 278.7 |
| wp_d3l_gg_1 | typ | pass | 80.8 / 98.8 | 140.9 / 175.8 |
| wp_d3l_gp_1 | slow | pass | 110.9 / 139.7 | 125.0 / 161.2 |
| wp_d3l_gp_1 | typ | pass | 71.5 / 89.2 | 80.9 / 103.2 |
| wp_dom_clkinv_1 | slow | pass | 25.7 / 29.7 | 30.3 / 35.6 |
| wp_dom_clkinv_1 | typ | pass | 18.7 / 21.1 | 21.9 / 25.3 |
| wp_dom_clkinv_2 | slow | pass | 22.7 / 24.0 | 26.2 / 28.0 |
| wp_dom_clkinv_2 | typ | pass | 16.8 / 17.7 | 19.3 / 20.5 |
| wp_dom_clkinv_4 | slow | pass | 21.1 / 22.2 | 24.1 / 25.7 |
| wp_dom_clkinv_4 | typ | pass | 15.8 / 16.6 | 17.9 / 19.1 |
| wp_dom_clkinv_8 | slow | pass | 20.1 / 21.4 | 23.1 / 24.7 |
| wp_dom_clkinv_8 | typ | pass | 15.2 / 16.1 | 17.2 / 18.5 |
| wp_dom_g_1 | slow | pass | 113.7 / 144.7 | 191.0 / 254.7 |
| wp_dom_g_1 | typ | pass | 74.1 / 93.5 | 121.1 / 159.4 |
| wp_dom_gg_1 | slow | pass | 123.2 / 165.5 | 225.0 / 304.7 |
| wp_dom_gg_1 | typ | pass | 79.7 / 105.5 | 141.0 / 189.0 |
| wp_dom_gp_1 | slow | pass | 113.7 / 144.7 | 191.0 / 254.7 |
| wp_dom_gp_1 | typ | pass | 74.1 / 93.5 | 121.1 / 159.4 |
| wp_dom_p_1 | slow | pass | 127.6 / 163.6 | 239.8 / 301.2 |
| wp_dom_p_1 | typ | pass | 82.4 / 105.0 | 150.6 / 188.0 |
| wp_oe_g_1 | slow | pass | 110.9 / 139.7 | 125.0 / 161.2 |
| wp_oe_g_1 | typ | pass | 71.5 / 89.2 | 80.9 / 103.2 |
| wp_oe_gg_even_1 | slow | pass | 128.7 / 170.3 | 274.7 / 369.1 |
| wp_oe_gg_even_1 | typ | pass | 83.0 / 108.7 | 173.0 / 230.7 |
| wp_oe_gg_first_1 | slow | pass | 128.8 / 158.4 | 221.5 / 278.7 |
| wp_oe_gg_first_1 | typ | pass | 80.8 / 98.8 | 140.9 / 175.8 |
| wp_oe_gg_odd_1 | slow | pass | 128.8 / 161.5 | 221.5 / 284.3 |
| wp_oe_gg_odd_1 | typ | pass | 80.8 / 100.6 | 140.9 / 179.3 |
| wp_oe_gp_even_1 | slow | pass | 120.9 / 153.0 | 139.8 / 185.0 |
| wp_oe_gp_even_1 | typ | pass | 78.7 / 98.5 | 90.6 / 118.3 |
| wp_oe_gp_first_1 | slow | pass | 110.9 / 139.7 | 125.0 / 161.2 |
| wp_oe_gp_first_1 | typ | pass | 71.5 / 89.2 | 80.9 / 103.2 |
| wp_oe_gp_odd_1 | slow | pass | 110.9 / 142.6 | 125.0 / 164.2 |
| wp_oe_gp_odd_1 | typ | pass | 71.5 / 90.9 | 80.9 / 105.1 |
| wp_st_buf_1 | slow | pass | 63.5 / 70.9 | 70.7 / 79.1 |
| wp_st_buf_1 | typ | pass | 42.6 / 47.0 | 47.5 / 52.7 |
| wp_st_bufdual_1 | slow | pass | 72.7 / 87.5 | 82.7 / 100.4 |
| wp_st_bufdual_1 | typ | pass | 48.3 / 57.2 | 55.4 / 66.4 |

Run time: 18 s.
