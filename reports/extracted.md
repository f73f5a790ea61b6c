# Extracted cells (Magic R+C) under their protocol

Each cell's layout extracted by Magic (kit magicrc, `ext2spice` with R and C), simulated in ngspice with the truth-table bench of `reports/cells.md` (every legal vector, precharge before each evaluate, flip-flop D-pin load) and compared with the cell's logic function. Delays: worst over vectors, ps; schematic / extracted.

| cell | corner | truth table | evaluate (ps) | precharge (ps) |
|---|---|---|---|---|
| wp_d3l_g_1 | slow | pass | 110.9 / 166.7 | 125.0 / 150.1 |
| wp_d3l_g_1 | typ | pass | 71.5 / 106.3 | 80.9 / 94.9 |
| wp_d3l_gg_1 | slow | pass | 128.8 / 198.3 | 221.5 / 200.7 |
| wp_d3l_gg_1 | typ | pass | 80.8 / 122.4 | 140.9 / 127.4 |
| wp_d3l_gp_1 | slow | pass | 110.9 / 166.7 | 125.0 / 150.1 |
| wp_d3l_gp_1 | typ | pass | 71.5 / 106.3 | 80.9 / 94.9 |
| wp_dom_clkinv_1 | slow | pass | 25.7 / 33.3 | 30.3 / 40.6 |
| wp_dom_clkinv_1 | typ | pass | 18.7 / 23.3 | 21.9 / 28.5 |
| wp_dom_clkinv_2 | slow | pass | 22.7 / 26.2 | 26.2 / 30.9 |
| wp_dom_clkinv_2 | typ | pass | 16.8 / 19.0 | 19.3 / 22.4 |
| wp_dom_clkinv_4 | slow | pass | 21.1 / 23.4 | 24.1 / 27.2 |
| wp_dom_clkinv_4 | typ | pass | 15.8 / 17.3 | 17.9 / 20.0 |
| wp_dom_clkinv_8 | slow | pass | 20.1 / 22.0 | 23.1 / 25.6 |
| wp_dom_clkinv_8 | typ | pass | 15.2 / 16.6 | 17.2 / 19.1 |
| wp_dom_g_1 | slow | pass | 113.7 / 141.1 | 191.0 / 331.0 |
| wp_dom_g_1 | typ | pass | 74.1 / 91.6 | 121.1 / 189.4 |
| wp_dom_gg_1 | slow | pass | 123.2 / 172.0 | 225.0 / 443.8 |
| wp_dom_gg_1 | typ | pass | 79.7 / 109.5 | 141.0 / 249.8 |
| wp_dom_gp_1 | slow | pass | 113.7 / 141.1 | 191.0 / 331.0 |
| wp_dom_gp_1 | typ | pass | 74.1 / 91.6 | 121.1 / 189.4 |
| wp_dom_p_1 | slow | pass | 127.6 / 166.7 | 239.8 / 418.2 |
| wp_dom_p_1 | typ | pass | 82.4 / 107.1 | 150.6 / 237.4 |
| wp_oe_g_1 | slow | pass | 110.9 / 151.4 | 125.0 / 142.4 |
| wp_oe_g_1 | typ | pass | 71.5 / 96.3 | 80.9 / 91.4 |
| wp_oe_gg_even_1 | slow | pass | 128.7 / 193.2 | 274.7 / 311.9 |
| wp_oe_gg_even_1 | typ | pass | 83.0 / 122.5 | 173.0 / 196.8 |
| wp_oe_gg_first_1 | slow | pass | 128.8 / 185.9 | 221.5 / 241.9 |
| wp_oe_gg_first_1 | typ | pass | 80.8 / 115.1 | 140.9 / 153.6 |
| wp_oe_gg_odd_1 | slow | pass | 128.8 / 170.3 | 221.5 / 222.0 |
| wp_oe_gg_odd_1 | typ | pass | 80.8 / 106.0 | 140.9 / 141.4 |
| wp_oe_gp_even_1 | slow | pass | 120.9 / 155.7 | 139.8 / 151.0 |
| wp_oe_gp_even_1 | typ | pass | 78.7 / 100.2 | 90.6 / 97.0 |
| wp_oe_gp_first_1 | slow | pass | 110.9 / 151.4 | 125.0 / 142.4 |
| wp_oe_gp_first_1 | typ | pass | 71.5 / 96.3 | 80.9 / 91.4 |
| wp_oe_gp_odd_1 | slow | pass | 110.9 / 156.1 | 125.0 / 146.1 |
| wp_oe_gp_odd_1 | typ | pass | 71.5 / 99.1 | 80.9 / 93.7 |
| wp_st_buf_1 | slow | pass | 63.5 / 77.0 | 70.7 / 83.9 |
| wp_st_buf_1 | typ | pass | 42.6 / 51.0 | 47.5 / 55.6 |
| wp_st_bufdual_1 | slow | pass | 72.7 / 97.4 | 82.7 / 110.4 |
| wp_st_bufdual_1 | typ | pass | 48.3 / 63.5 | 55.4 / 72.6 |

Run time: 10 s.
