# Extracted cells (Magic, C with coupling) under their protocol

Each cell's layout extracted by Magic (kit magicrc, `ext2spice cthresh 0`: every capacitance, coupling kept), simulated in ngspice with the truth-table bench of `reports/cells.md` (every legal vector, precharge before each evaluate, flip-flop D-pin load) and compared with the cell's logic function. Delays: worst over vectors, ps; schematic / extracted.

| cell | corner | truth table | evaluate (ps) | precharge (ps) |
|---|---|---|---|---|
| wp_d3l_g_1 | fast | pass | 53.1 / 74.0 | 42.3 / 62.0 |
| wp_d3l_g_1 | slow | pass | 119.7 / 173.7 | 94.6 / 146.6 |
| wp_d3l_g_1 | typ | pass | 76.5 / 109.3 | 61.5 / 92.6 |
| wp_d3l_gg_1 | fast | pass | 63.4 / 83.2 | 66.1 / 89.4 |
| wp_d3l_gg_1 | slow | pass | 153.9 / 208.3 | 153.8 / 216.4 |
| wp_d3l_gg_1 | typ | pass | 95.5 / 127.5 | 98.8 / 136.8 |
| wp_d3l_gp_1 | fast | pass | 53.1 / 74.0 | 42.3 / 62.0 |
| wp_d3l_gp_1 | slow | pass | 119.7 / 173.7 | 94.6 / 146.6 |
| wp_d3l_gp_1 | typ | pass | 76.5 / 109.3 | 61.5 / 92.6 |
| wp_d3l_p_1 | fast | pass | 66.1 / 96.8 | 69.5 / 104.4 |
| wp_d3l_p_1 | slow | pass | 153.9 / 233.2 | 167.8 / 261.9 |
| wp_d3l_p_1 | typ | pass | 96.6 / 144.2 | 106.3 / 163.3 |
| wp_dom_clkinv_1 | fast | pass | 14.9 / 16.9 | 16.5 / 19.1 |
| wp_dom_clkinv_1 | slow | pass | 25.7 / 30.9 | 30.3 / 37.1 |
| wp_dom_clkinv_1 | typ | pass | 18.7 / 21.7 | 21.9 / 26.2 |
| wp_dom_clkinv_2 | fast | pass | 13.2 / 14.3 | 14.7 / 15.8 |
| wp_dom_clkinv_2 | slow | pass | 22.7 / 24.6 | 26.2 / 28.8 |
| wp_dom_clkinv_2 | typ | pass | 16.8 / 18.0 | 19.3 / 20.9 |
| wp_dom_clkinv_4 | fast | pass | 12.3 / 12.9 | 13.6 / 14.3 |
| wp_dom_clkinv_4 | slow | pass | 21.1 / 22.2 | 24.1 / 25.5 |
| wp_dom_clkinv_4 | typ | pass | 15.8 / 16.5 | 17.9 / 18.8 |
| wp_dom_clkinv_8 | fast | pass | 11.7 / 12.1 | 12.9 / 13.5 |
| wp_dom_clkinv_8 | slow | pass | 20.1 / 20.8 | 23.1 / 23.9 |
| wp_dom_clkinv_8 | typ | pass | 15.2 / 15.7 | 17.2 / 17.8 |
| wp_dom_g_1 | fast | pass | 51.6 / 67.2 | 102.7 / 140.1 |
| wp_dom_g_1 | slow | pass | 111.3 / 151.0 | 250.5 / 353.4 |
| wp_dom_g_1 | typ | pass | 72.8 / 96.9 | 144.9 / 201.2 |
| wp_dom_gg_1 | fast | pass | 55.3 / 79.9 | 120.9 / 197.1 |
| wp_dom_gg_1 | slow | pass | 120.8 / 184.0 | 301.1 / 511.0 |
| wp_dom_gg_1 | typ | pass | 78.4 / 116.3 | 171.4 / 284.5 |
| wp_dom_gp_1 | fast | pass | 51.6 / 67.2 | 102.7 / 140.1 |
| wp_dom_gp_1 | slow | pass | 111.3 / 151.0 | 250.5 / 353.4 |
| wp_dom_gp_1 | typ | pass | 72.8 / 96.9 | 144.9 / 201.2 |
| wp_dom_p_1 | fast | pass | 57.0 / 75.5 | 129.4 / 175.8 |
| wp_dom_p_1 | slow | pass | 125.2 / 172.4 | 321.5 / 466.7 |
| wp_dom_p_1 | typ | pass | 81.0 / 109.4 | 183.5 / 252.8 |
| wp_oe_g_1 | fast | pass | 51.5 / 72.5 | 46.7 / 65.9 |
| wp_oe_g_1 | slow | pass | 115.2 / 171.0 | 104.6 / 155.4 |
| wp_oe_g_1 | typ | pass | 74.0 / 107.1 | 68.1 / 99.1 |
| wp_oe_gg_even_1 | fast | pass | 60.0 / 89.7 | 88.4 / 141.7 |
| wp_oe_gg_even_1 | slow | pass | 132.6 / 209.2 | 212.1 / 359.2 |
| wp_oe_gg_even_1 | typ | pass | 85.2 / 130.9 | 135.2 / 223.8 |
| wp_oe_gg_first_1 | fast | pass | 58.7 / 83.8 | 75.6 / 110.4 |
| wp_oe_gg_first_1 | slow | pass | 141.3 / 211.5 | 176.8 / 272.9 |
| wp_oe_gg_first_1 | typ | pass | 88.1 / 129.0 | 113.7 / 171.7 |
| wp_oe_gg_odd_1 | fast | pass | 58.7 / 74.8 | 75.6 / 97.8 |
| wp_oe_gg_odd_1 | slow | pass | 141.3 / 185.7 | 176.8 / 236.1 |
| wp_oe_gg_odd_1 | typ | pass | 88.1 / 114.3 | 113.7 / 149.7 |
| wp_oe_gp_even_1 | fast | pass | 57.2 / 72.0 | 50.9 / 65.8 |
| wp_oe_gp_even_1 | slow | pass | 124.6 / 162.3 | 114.3 / 153.5 |
| wp_oe_gp_even_1 | typ | pass | 80.7 / 103.6 | 74.6 / 98.3 |
| wp_oe_gp_first_1 | fast | pass | 51.5 / 72.5 | 46.7 / 65.9 |
| wp_oe_gp_first_1 | slow | pass | 115.2 / 171.0 | 104.6 / 155.4 |
| wp_oe_gp_first_1 | typ | pass | 74.0 / 107.1 | 68.1 / 99.1 |
| wp_oe_gp_odd_1 | fast | pass | 51.5 / 75.5 | 46.7 / 68.3 |
| wp_oe_gp_odd_1 | slow | pass | 115.2 / 178.9 | 104.6 / 161.5 |
| wp_oe_gp_odd_1 | typ | pass | 74.0 / 111.7 | 68.1 / 102.9 |
| wp_oe_p_1 | fast | pass | 60.4 / 82.0 | 81.0 / 107.8 |
| wp_oe_p_1 | slow | pass | 139.4 / 196.0 | 195.1 / 266.2 |
| wp_oe_p_1 | typ | pass | 88.0 / 121.8 | 124.1 / 167.5 |
| wp_st_buf_1 | fast | pass | 30.7 / 35.6 | 33.1 / 38.2 |
| wp_st_buf_1 | slow | pass | 63.5 / 76.2 | 70.7 / 84.1 |
| wp_st_buf_1 | typ | pass | 42.6 / 50.2 | 47.5 / 55.6 |
| wp_st_bufdual_1 | fast | pass | 34.8 / 41.8 | 38.4 / 46.2 |
| wp_st_bufdual_1 | slow | pass | 72.7 / 91.0 | 82.7 / 103.2 |
| wp_st_bufdual_1 | typ | pass | 48.3 / 59.4 | 55.4 / 68.0 |
| wp_st_xor2_1 | fast | pass | 54.0 / 70.1 | 54.8 / 71.2 |
| wp_st_xor2_1 | slow | pass | 121.7 / 161.4 | 123.3 / 165.0 |
| wp_st_xor2_1 | typ | pass | 79.1 / 103.6 | 80.3 / 106.2 |

Run time: 50 s.
