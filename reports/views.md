# Project cells against kit cells

Written by `make views-report` (`wuprefix.liberty.compare`) from the committed Liberty views and the kit's standard-cell Liberty of the same corner. Same table point in both (both on the kit's 7x7 grid): a grid point of both files for the 1x cells, interpolated bilinearly in the kit's tables of larger drives, whose load index is larger. Delay: worst arc, 50 %–50 %; for the dynamic AND cells rise is the evaluate arc and fall the precharge arc. Ratios are project / kit.

## typ_1p20V_25C (1.2 V, 25 °C)

`views/wuprefix_typ_1p20V_25C.lib` against the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`; input slew 0.174 ns, load 39 fF.

| project cell | kit cell | area µm² (ratio) | rise ns (ratio) | fall ns (ratio) | leakage pW (ratio) |
|---|---|---|---|---|---|
| `wp_st_xor2_1` | `sg13g2_xor2_1` | 18.14 / 14.52 (1.25) | 0.3801 / 0.3566 (1.07) | 0.2573 / 0.2814 (0.91) | 133.7 / 184.8 (0.72) |
| `wp_st_buf_1` | `sg13g2_buf_1` | 14.52 / 7.258 (2.00) | 0.2225 / 0.2143 (1.04) | 0.198 / 0.1985 (1.00) | 99.04 / 110.3 (0.90) |
| `wp_dom_clkinv_1` | `sg13g2_inv_1` | 10.89 / 5.443 (2.00) | 0.2105 / 0.2112 (1.00) | 0.1741 / 0.1962 (0.89) | 43.2 / 63 (0.69) |
| `wp_dom_clkinv_2` | `sg13g2_inv_2` | 14.52 / 7.258 (2.00) | 0.1474 / 0.1399 (1.05) | 0.1276 / 0.1328 (0.96) | 86.4 / 126 (0.69) |
| `wp_dom_clkinv_4` | `sg13g2_inv_4` | 21.77 / 10.89 (2.00) | 0.1099 / 0.08819 (1.25) | 0.09722 / 0.08577 (1.13) | 172.8 / 251.9 (0.69) |
| `wp_dom_clkinv_8` | `sg13g2_inv_8` | 36.29 / 18.14 (2.00) | 0.08309 / 0.06192 (1.34) | 0.07367 / 0.0618 (1.19) | 348.5 / 503.8 (0.69) |
| `wp_dom_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.2742 / 0.2374 (1.16) | 0.5314 / 0.2152 (2.47) | 77.11 / 137.6 (0.56) |
| `wp_d3l_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.2936 / 0.2374 (1.24) | 0.3526 / 0.2152 (1.64) | 95.42 / 137.6 (0.69) |
| `wp_oe_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.2899 / 0.2374 (1.22) | 0.3651 / 0.2152 (1.70) | 89.5 / 137.6 (0.65) |
| `wp_st_xor2_2` | `sg13g2_xor2_1` | 29.03 / 14.52 (2.00) | 0.2512 / 0.3566 (0.70) | 0.1988 / 0.2814 (0.71) | 267.5 / 184.8 (1.45) |
| `wp_st_xor2_4` | `sg13g2_xor2_1` | 50.8 / 14.52 (3.50) | 0.1844 / 0.3566 (0.52) | 0.1694 / 0.2814 (0.60) | 535 / 184.8 (2.89) |

## slow_1p08V_125C (1.08 V, 125 °C)

`views/wuprefix_slow_1p08V_125C.lib` against the kit's `sg13g2_stdcell_slow_1p08V_125C.lib`; input slew 0.174 ns, load 39 fF.

| project cell | kit cell | area µm² (ratio) | rise ns (ratio) | fall ns (ratio) | leakage pW (ratio) |
|---|---|---|---|---|---|
| `wp_st_xor2_1` | `sg13g2_xor2_1` | 18.14 / 14.52 (1.25) | 0.5733 / 0.5375 (1.07) | 0.3878 / 0.409 (0.95) | 815.6 / 861.6 (0.95) |
| `wp_st_buf_1` | `sg13g2_buf_1` | 14.52 / 7.258 (2.00) | 0.3267 / 0.3157 (1.03) | 0.293 / 0.2974 (0.99) | 547 / 531.7 (1.03) |
| `wp_dom_clkinv_1` | `sg13g2_inv_1` | 10.89 / 5.443 (2.00) | 0.2908 / 0.2862 (1.02) | 0.2398 / 0.2683 (0.89) | 272.4 / 306.5 (0.89) |
| `wp_dom_clkinv_2` | `sg13g2_inv_2` | 14.52 / 7.258 (2.00) | 0.1915 / 0.1879 (1.02) | 0.1656 / 0.1794 (0.92) | 544.6 / 612.9 (0.89) |
| `wp_dom_clkinv_4` | `sg13g2_inv_4` | 21.77 / 10.89 (2.00) | 0.1422 / 0.1207 (1.18) | 0.1264 / 0.1173 (1.08) | 1089 / 1226 (0.89) |
| `wp_dom_clkinv_8` | `sg13g2_inv_8` | 36.29 / 18.14 (2.00) | 0.1108 / 0.08648 (1.28) | 0.09877 / 0.08559 (1.15) | 2203 / 2451 (0.90) |
| `wp_dom_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.3909 / 0.3532 (1.11) | 0.8772 / 0.3183 (2.76) | 497 / 635.4 (0.78) |
| `wp_d3l_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.4119 / 0.3532 (1.17) | 0.556 / 0.3183 (1.75) | 561.5 / 635.4 (0.88) |
| `wp_oe_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.406 / 0.3532 (1.15) | 0.5713 / 0.3183 (1.79) | 537 / 635.4 (0.85) |
| `wp_st_xor2_2` | `sg13g2_xor2_1` | 29.03 / 14.52 (2.00) | 0.371 / 0.5375 (0.69) | 0.2907 / 0.409 (0.71) | 1631 / 861.6 (1.89) |
| `wp_st_xor2_4` | `sg13g2_xor2_1` | 50.8 / 14.52 (3.50) | 0.2672 / 0.5375 (0.50) | 0.243 / 0.409 (0.59) | 3262 / 861.6 (3.79) |

## fast_1p32V_m40C (1.32 V, -40 °C)

`views/wuprefix_fast_1p32V_m40C.lib` against the kit's `sg13g2_stdcell_fast_1p32V_m40C.lib`; input slew 0.174 ns, load 39 fF.

| project cell | kit cell | area µm² (ratio) | rise ns (ratio) | fall ns (ratio) | leakage pW (ratio) |
|---|---|---|---|---|---|
| `wp_st_xor2_1` | `sg13g2_xor2_1` | 18.14 / 14.52 (1.25) | 0.2508 / 0.2384 (1.05) | 0.1941 / 0.214 (0.91) | 204.8 / 407.8 (0.50) |
| `wp_st_buf_1` | `sg13g2_buf_1` | 14.52 / 7.258 (2.00) | 0.151 / 0.1474 (1.02) | 0.1382 / 0.138 (1.00) | 155.7 / 203.4 (0.77) |
| `wp_dom_clkinv_1` | `sg13g2_inv_1` | 10.89 / 5.443 (2.00) | 0.1567 / 0.1565 (1.00) | 0.1379 / 0.1502 (0.92) | 46.61 / 118.5 (0.39) |
| `wp_dom_clkinv_2` | `sg13g2_inv_2` | 14.52 / 7.258 (2.00) | 0.1117 / 0.1026 (1.09) | 0.09985 / 0.1008 (0.99) | 93.21 / 236.9 (0.39) |
| `wp_dom_clkinv_4` | `sg13g2_inv_4` | 21.77 / 10.89 (2.00) | 0.0803 / 0.06302 (1.27) | 0.07295 / 0.06406 (1.14) | 186.4 / 473.8 (0.39) |
| `wp_dom_clkinv_8` | `sg13g2_inv_8` | 36.29 / 18.14 (2.00) | 0.05894 / 0.04308 (1.37) | 0.05425 / 0.04538 (1.20) | 373.2 / 947.6 (0.39) |
| `wp_dom_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.2023 / 0.1635 (1.24) | 0.3727 / 0.1511 (2.47) | 82.2 / 284.8 (0.29) |
| `wp_d3l_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.2186 / 0.1635 (1.34) | 0.2365 / 0.1511 (1.57) | 119.2 / 284.8 (0.42) |
| `wp_oe_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.216 / 0.1635 (1.32) | 0.2475 / 0.1511 (1.64) | 110.4 / 284.8 (0.39) |
| `wp_st_xor2_2` | `sg13g2_xor2_1` | 29.03 / 14.52 (2.00) | 0.1697 / 0.2384 (0.71) | 0.1408 / 0.214 (0.66) | 409.7 / 407.8 (1.00) |
| `wp_st_xor2_4` | `sg13g2_xor2_1` | 50.8 / 14.52 (3.50) | 0.1278 / 0.2384 (0.54) | 0.1195 / 0.214 (0.56) | 819.3 / 407.8 (2.01) |

## Drives 1, 2 and 4 (typ)

Each cell with larger drives, at the same table point (input slew 0.174 ns, load 39 fF); rise is a dynamic cell's evaluate arc, fall its precharge arc; in brackets the ratio to drive 1; — where the catalogue has no such drive.

| cell (drive 1) | area µm² d1 / d2 / d4 | rise ns d1 / d2 / d4 | fall ns d1 / d2 / d4 | leakage pW d1 / d2 / d4 |
|---|---|---|---|---|
| `wp_d3l_gg_1` | 29.03 / 39.92 / — (1.38) | 0.3373 / 0.2493 / — (0.74) | 0.4071 / 0.2469 / — (0.61) | 91.05 / 231.3 / — (2.54) |
| `wp_d3l_gp_1` | 18.14 / 32.66 / — (1.80) | 0.2936 / 0.2064 / — (0.70) | 0.3526 / 0.2051 / — (0.58) | 95.42 / 221.5 / — (2.32) |
| `wp_dom_clkinv_1` | 10.89 / 14.52 / 21.77 (1.33, 2.00) | 0.2105 / 0.1474 / 0.1099 (0.70, 0.52) | 0.1741 / 0.1276 / 0.09722 (0.73, 0.56) | 43.2 / 86.4 / 172.8 (2.00, 4.00) |
| `wp_dom_gg_1` | 21.77 / 36.29 / — (1.67) | 0.2842 / 0.1951 / — (0.69) | 0.5696 / 0.5447 / — (0.96) | 62.15 / 131 / — (2.11) |
| `wp_dom_gp_1` | 18.14 / 32.66 / — (1.80) | 0.2742 / 0.1812 / — (0.66) | 0.5314 / 0.483 / — (0.91) | 77.11 / 155.7 / — (2.02) |
| `wp_oe_gg_even_1` | 25.40 / 50.80 / — (2.00) | 0.2849 / 0.2195 / — (0.77) | 0.4723 / 0.2755 / — (0.58) | 82.89 / 240.3 / — (2.90) |
| `wp_oe_gg_first_1` | 18.14 / 39.92 / — (2.20) | 0.3206 / 0.2486 / — (0.78) | 0.4215 / 0.2479 / — (0.59) | 81.56 / 229.4 / — (2.81) |
| `wp_oe_gg_odd_1` | 21.77 / 50.80 / — (2.33) | 0.3203 / 0.2432 / — (0.76) | 0.4271 / 0.2415 / — (0.57) | 81.16 / 236.8 / — (2.92) |
| `wp_oe_gp_even_1` | 18.14 / 36.29 / — (2.00) | 0.2787 / 0.2002 / — (0.72) | 0.3787 / 0.2228 / — (0.59) | 88.66 / 204.2 / — (2.30) |
| `wp_oe_gp_first_1` | 18.14 / 32.66 / — (1.80) | 0.2899 / 0.206 / — (0.71) | 0.3651 / 0.2056 / — (0.56) | 89.5 / 220.3 / — (2.46) |
| `wp_oe_gp_odd_1` | 18.14 / 36.29 / — (2.00) | 0.2882 / 0.1991 / — (0.69) | 0.3666 / 0.2051 / — (0.56) | 87.45 / 201.8 / — (2.31) |
| `wp_st_xor2_1` | 18.14 / 29.03 / 50.80 (1.60, 2.80) | 0.3801 / 0.2512 / 0.1844 (0.66, 0.49) | 0.2573 / 0.1988 / 0.1694 (0.77, 0.66) | 133.7 / 267.5 / 535 (2.00, 4.00) |

Reading: the project's cells are double-height (7.56 µm); the dynamic AND cells (eight transistors: keeper, skewed inverter, clocked or data precharge) take two halves where the kit's and2_1 takes one row, the clock inverters and buffer sit in one row of the double height as the kit's do in theirs, and the static XOR is the kit's NOR + AOI21 form with kit-like widths (reports/layout.md). The kit has no XOR2 of drive 2 or 4: `wp_st_xor2_2` and `wp_st_xor2_4` (every device 2 and 4 times the drive-1 width) stand against `sg13g2_xor2_1`, so their area ratio is not a like-for-like figure.
