# Extracted cells (Magic, C with coupling) under their protocol

Each cell's layout extracted by Magic (kit magicrc, `ext2spice cthresh 0`: every capacitance, coupling kept), simulated in ngspice with the truth-table bench of `reports/cells.md` (every legal vector, precharge before each evaluate, flip-flop D-pin load) and compared with the cell's logic function. Delays: worst over vectors, ps; schematic / extracted.

| cell | corner | truth table | evaluate (ps) | precharge (ps) |
|---|---|---|---|---|
| wp_d3l_g_1 | fast | pass | 53.7 / 69.8 | 41.2 / 52.0 |
| wp_d3l_g_1 | slow | pass | 121.4 / 164.3 | 91.8 / 119.9 |
| wp_d3l_g_1 | typ | pass | 77.4 / 102.9 | 59.8 / 77.0 |
| wp_d3l_gg_1 | fast | pass | 65.3 / 85.2 | 63.8 / 84.7 |
| wp_d3l_gg_1 | slow | pass | 158.9 / 213.9 | 147.6 / 205.5 |
| wp_d3l_gg_1 | typ | pass | 98.4 / 130.7 | 95.1 / 130.1 |
| wp_d3l_gp_1 | fast | pass | 53.7 / 69.8 | 41.2 / 52.0 |
| wp_d3l_gp_1 | slow | pass | 121.4 / 164.3 | 91.8 / 119.9 |
| wp_d3l_gp_1 | typ | pass | 77.4 / 102.9 | 59.8 / 77.0 |
| wp_d3l_p_1 | fast | pass | 68.3 / 91.2 | 66.7 / 87.8 |
| wp_d3l_p_1 | slow | pass | 159.5 / 218.0 | 160.3 / 215.4 |
| wp_d3l_p_1 | typ | pass | 99.9 / 135.3 | 101.7 / 135.7 |
| wp_dom_clkinv_1 | fast | pass | 14.9 / 15.8 | 16.5 / 17.7 |
| wp_dom_clkinv_1 | slow | pass | 25.7 / 28.1 | 30.3 / 33.3 |
| wp_dom_clkinv_1 | typ | pass | 18.7 / 20.1 | 21.9 / 23.8 |
| wp_dom_clkinv_2 | fast | pass | 13.2 / 13.3 | 14.7 / 14.9 |
| wp_dom_clkinv_2 | slow | pass | 22.7 / 22.7 | 26.2 / 26.2 |
| wp_dom_clkinv_2 | typ | pass | 16.8 / 16.9 | 19.3 / 19.4 |
| wp_dom_clkinv_4 | fast | pass | 12.3 / 12.2 | 13.6 / 13.5 |
| wp_dom_clkinv_4 | slow | pass | 21.1 / 20.8 | 24.1 / 23.7 |
| wp_dom_clkinv_4 | typ | pass | 15.8 / 15.7 | 17.9 / 17.8 |
| wp_dom_clkinv_8 | fast | pass | 11.7 / 11.6 | 12.9 / 12.8 |
| wp_dom_clkinv_8 | slow | pass | 20.1 / 19.7 | 23.1 / 22.5 |
| wp_dom_clkinv_8 | typ | pass | 15.2 / 15.1 | 17.2 / 17.0 |
| wp_dom_g_1 | fast | pass | 51.6 / 65.3 | 102.7 / 143.3 |
| wp_dom_g_1 | slow | pass | 111.3 / 146.4 | 250.5 / 361.9 |
| wp_dom_g_1 | typ | pass | 72.8 / 94.0 | 144.9 / 205.2 |
| wp_dom_gg_1 | fast | pass | 55.3 / 70.0 | 120.9 / 164.2 |
| wp_dom_gg_1 | slow | pass | 120.8 / 157.3 | 301.1 / 418.7 |
| wp_dom_gg_1 | typ | pass | 78.4 / 100.8 | 171.4 / 235.5 |
| wp_dom_gp_1 | fast | pass | 51.6 / 65.3 | 102.7 / 143.3 |
| wp_dom_gp_1 | slow | pass | 111.3 / 146.4 | 250.5 / 361.9 |
| wp_dom_gp_1 | typ | pass | 72.8 / 94.0 | 144.9 / 205.2 |
| wp_dom_p_1 | fast | pass | 57.0 / 72.1 | 129.4 / 160.4 |
| wp_dom_p_1 | slow | pass | 125.2 / 162.1 | 321.5 / 402.4 |
| wp_dom_p_1 | typ | pass | 81.0 / 103.7 | 183.5 / 229.2 |
| wp_oe_g_1 | fast | pass | 52.1 / 68.1 | 44.7 / 57.5 |
| wp_oe_g_1 | slow | pass | 116.9 / 159.4 | 99.9 / 132.9 |
| wp_oe_g_1 | typ | pass | 74.9 / 100.1 | 65.1 / 85.5 |
| wp_oe_gg_even_1 | fast | pass | 60.6 / 75.1 | 82.9 / 105.0 |
| wp_oe_gg_even_1 | slow | pass | 134.1 / 170.7 | 197.5 / 256.8 |
| wp_oe_gg_even_1 | typ | pass | 86.1 / 108.4 | 126.2 / 162.4 |
| wp_oe_gg_first_1 | fast | pass | 60.6 / 75.2 | 71.6 / 92.8 |
| wp_oe_gg_first_1 | slow | pass | 146.3 / 186.6 | 166.4 / 222.7 |
| wp_oe_gg_first_1 | typ | pass | 91.0 / 114.8 | 107.2 / 141.7 |
| wp_oe_gg_odd_1 | fast | pass | 60.6 / 77.5 | 71.6 / 95.8 |
| wp_oe_gg_odd_1 | slow | pass | 146.3 / 193.5 | 166.4 / 230.9 |
| wp_oe_gg_odd_1 | typ | pass | 91.0 / 118.6 | 107.2 / 146.8 |
| wp_oe_gp_even_1 | fast | pass | 57.8 / 72.6 | 48.5 / 61.6 |
| wp_oe_gp_even_1 | slow | pass | 126.1 / 164.4 | 108.5 / 142.7 |
| wp_oe_gp_even_1 | typ | pass | 81.6 / 104.5 | 70.8 / 91.8 |
| wp_oe_gp_first_1 | fast | pass | 52.1 / 68.1 | 44.7 / 57.5 |
| wp_oe_gp_first_1 | slow | pass | 116.9 / 159.4 | 99.9 / 132.9 |
| wp_oe_gp_first_1 | typ | pass | 74.9 / 100.1 | 65.1 / 85.5 |
| wp_oe_gp_odd_1 | fast | pass | 52.1 / 69.0 | 44.7 / 58.1 |
| wp_oe_gp_odd_1 | slow | pass | 116.9 / 161.7 | 99.9 / 134.8 |
| wp_oe_gp_odd_1 | typ | pass | 74.9 / 101.4 | 65.1 / 86.6 |
| wp_oe_p_1 | fast | pass | 62.6 / 79.4 | 76.0 / 97.9 |
| wp_oe_p_1 | slow | pass | 145.0 / 187.8 | 182.4 / 238.8 |
| wp_oe_p_1 | typ | pass | 91.3 / 117.3 | 116.2 / 151.2 |
| wp_st_buf_1 | fast | pass | 30.7 / 34.5 | 33.1 / 37.5 |
| wp_st_buf_1 | slow | pass | 63.5 / 73.3 | 70.7 / 82.3 |
| wp_st_buf_1 | typ | pass | 42.6 / 48.4 | 47.5 / 54.6 |
| wp_st_bufdual_1 | fast | pass | 34.8 / 38.5 | 38.4 / 42.7 |
| wp_st_bufdual_1 | slow | pass | 72.7 / 82.5 | 82.7 / 94.3 |
| wp_st_bufdual_1 | typ | pass | 48.3 / 54.2 | 55.4 / 62.5 |
| wp_st_xor2_1 | fast | pass | 53.5 / 56.2 | 59.3 / 65.1 |
| wp_st_xor2_1 | slow | pass | 119.9 / 125.1 | 138.5 / 153.5 |
| wp_st_xor2_1 | typ | pass | 78.3 / 81.9 | 89.8 / 99.2 |

Run time: 26 s.
