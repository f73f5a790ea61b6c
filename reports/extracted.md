# Extracted cells (Magic R+C) under their protocol

Each cell's layout extracted by Magic (kit magicrc, `ext2spice` with R and C), simulated in ngspice with the truth-table bench of `reports/cells.md` (every legal vector, precharge before each evaluate, flip-flop D-pin load) and compared with the cell's logic function. Delays: worst over vectors, ps; schematic / extracted.

| cell | corner | truth table | evaluate (ps) | precharge (ps) |
|---|---|---|---|---|
| wp_d3l_g_1 | slow | pass | 119.7 / 166.5 | 94.6 / 149.6 |
| wp_d3l_g_1 | typ | pass | 76.5 / 106.1 | 61.5 / 94.7 |
| wp_d3l_gg_1 | slow | pass | 153.9 / 197.9 | 153.8 / 200.3 |
| wp_d3l_gg_1 | typ | pass | 95.5 / 122.2 | 98.8 / 127.2 |
| wp_d3l_gp_1 | slow | pass | 119.7 / 166.5 | 94.6 / 149.6 |
| wp_d3l_gp_1 | typ | pass | 76.5 / 106.1 | 61.5 / 94.7 |
| wp_d3l_p_1 | slow | pass | 153.9 / 221.4 | 167.8 / 244.1 |
| wp_d3l_p_1 | typ | pass | 96.6 / 137.6 | 106.3 / 152.9 |
| wp_dom_clkinv_1 | slow | pass | 25.7 / 33.2 | 30.3 / 40.4 |
| wp_dom_clkinv_1 | typ | pass | 18.7 / 23.2 | 21.9 / 28.4 |
| wp_dom_clkinv_2 | slow | pass | 22.7 / 26.1 | 26.2 / 30.8 |
| wp_dom_clkinv_2 | typ | pass | 16.8 / 19.0 | 19.3 / 22.3 |
| wp_dom_clkinv_4 | slow | pass | 21.1 / 23.3 | 24.1 / 27.1 |
| wp_dom_clkinv_4 | typ | pass | 15.8 / 17.3 | 17.9 / 20.0 |
| wp_dom_clkinv_8 | slow | pass | 20.1 / 22.0 | 23.1 / 25.5 |
| wp_dom_clkinv_8 | typ | pass | 15.2 / 16.6 | 17.2 / 19.0 |
| wp_dom_g_1 | slow | pass | 111.3 / 141.0 | 250.5 / 330.9 |
| wp_dom_g_1 | typ | pass | 72.8 / 91.5 | 144.9 / 189.4 |
| wp_dom_gg_1 | slow | pass | 120.8 / 172.7 | 301.1 / 445.2 |
| wp_dom_gg_1 | typ | pass | 78.4 / 109.9 | 171.4 / 250.6 |
| wp_dom_gp_1 | slow | pass | 111.3 / 141.0 | 250.5 / 330.9 |
| wp_dom_gp_1 | typ | pass | 72.8 / 91.5 | 144.9 / 189.4 |
| wp_dom_p_1 | slow | pass | 125.2 / 167.7 | 321.5 / 415.7 |
| wp_dom_p_1 | typ | pass | 81.0 / 107.8 | 183.5 / 238.6 |
| wp_oe_g_1 | slow | pass | 115.2 / 152.2 | 104.6 / 143.9 |
| wp_oe_g_1 | typ | pass | 74.0 / 96.8 | 68.1 / 92.3 |
| wp_oe_gg_even_1 | slow | pass | 132.6 / 193.9 | 212.1 / 313.2 |
| wp_oe_gg_even_1 | typ | pass | 85.2 / 123.0 | 135.2 / 197.6 |
| wp_oe_gg_first_1 | slow | pass | 141.3 / 187.6 | 176.8 / 244.4 |
| wp_oe_gg_first_1 | typ | pass | 88.1 / 116.2 | 113.7 / 155.2 |
| wp_oe_gg_odd_1 | slow | pass | 141.3 / 170.3 | 176.8 / 222.0 |
| wp_oe_gg_odd_1 | typ | pass | 88.1 / 106.0 | 113.7 / 141.4 |
| wp_oe_gp_even_1 | slow | pass | 124.6 / 152.5 | 114.3 / 148.2 |
| wp_oe_gp_even_1 | typ | pass | 80.7 / 98.2 | 74.6 / 95.3 |
| wp_oe_gp_first_1 | slow | pass | 115.2 / 152.2 | 104.6 / 143.9 |
| wp_oe_gp_first_1 | typ | pass | 74.0 / 96.8 | 68.1 / 92.3 |
| wp_oe_gp_odd_1 | slow | pass | 115.2 / 156.9 | 104.6 / 147.6 |
| wp_oe_gp_odd_1 | typ | pass | 74.0 / 99.7 | 68.1 / 94.6 |
| wp_oe_p_1 | slow | pass | 139.4 / 182.2 | 195.1 / 259.3 |
| wp_oe_p_1 | typ | pass | 88.0 / 114.2 | 124.1 / 163.5 |
| wp_st_buf_1 | slow | pass | 63.5 / 76.8 | 70.7 / 83.7 |
| wp_st_buf_1 | typ | pass | 42.6 / 50.9 | 47.5 / 55.5 |
| wp_st_bufdual_1 | slow | pass | 72.7 / 100.7 | 82.7 / 114.3 |
| wp_st_bufdual_1 | typ | pass | 48.3 / 65.5 | 55.4 / 75.0 |
| wp_st_xor2_1 | slow | pass | 121.7 / 166.8 | 123.3 / 165.2 |
| wp_st_xor2_1 | typ | pass | 79.1 / 108.0 | 80.3 / 107.0 |

Run time: 29 s.
