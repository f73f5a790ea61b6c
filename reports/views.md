# Project cells against kit cells

Written by `make views-report` (`wuprefix.liberty.compare`) from the committed Liberty views and the kit's standard-cell Liberty of the same corner. Same table point in both (both on the kit's 7x7 grid): a grid point of both files for the 1x cells, interpolated bilinearly in the kit's tables of larger drives, whose load index is larger. Delay: worst arc, 50 %–50 %; for the dynamic AND cells rise is the evaluate arc and fall the precharge arc. Ratios are project / kit.

## typ_1p20V_25C (1.2 V, 25 °C)

`views/wuprefix_typ_1p20V_25C.lib` against the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`; input slew 0.174 ns, load 39 fF.

| project cell | kit cell | area µm² (ratio) | rise ns (ratio) | fall ns (ratio) | leakage pW (ratio) |
|---|---|---|---|---|---|
| `wp_st_xor2_1` | `sg13g2_xor2_1` | 18.14 / 14.52 (1.25) | 0.3801 / 0.3566 (1.07) | 0.2573 / 0.2814 (0.91) | 133.7 / 184.8 (0.72) |
| `wp_st_buf_1` | `sg13g2_buf_1` | 7.258 / 7.258 (1.00) | 0.2225 / 0.2143 (1.04) | 0.198 / 0.1985 (1.00) | 99.04 / 110.3 (0.90) |
| `wp_st_buf_2` | `sg13g2_buf_2` | 9.072 / 9.072 (1.00) | 0.1781 / 0.178 (1.00) | 0.1781 / 0.1749 (1.02) | 154.9 / 181.5 (0.85) |
| `wp_st_buf_4` | `sg13g2_buf_4` | 12.7 / 14.52 (0.88) | 0.1756 / 0.1746 (1.01) | 0.191 / 0.1521 (1.26) | 266.6 / 337.4 (0.79) |
| `wp_st_bufdual_1` | `sg13g2_buf_1` | 7.258 / 7.258 (1.00) | 0.3896 / 0.2143 (1.82) | 0.4308 / 0.1985 (2.17) | 99.04 / 110.3 (0.90) |
| `wp_st_bufdual_2` | `sg13g2_buf_2` | 10.89 / 9.072 (1.20) | 0.2479 / 0.178 (1.39) | 0.2699 / 0.1749 (1.54) | 198.1 / 181.5 (1.09) |
| `wp_st_bufdual_4` | `sg13g2_buf_4` | 18.14 / 14.52 (1.25) | 0.1763 / 0.1746 (1.01) | 0.1898 / 0.1521 (1.25) | 396.2 / 337.4 (1.17) |
| `wp_dom_clkinv_1` | `sg13g2_inv_1` | 5.443 / 5.443 (1.00) | 0.2105 / 0.2112 (1.00) | 0.1741 / 0.1962 (0.89) | 43.2 / 63 (0.69) |
| `wp_dom_clkinv_2` | `sg13g2_inv_2` | 7.258 / 7.258 (1.00) | 0.1474 / 0.1399 (1.05) | 0.1276 / 0.1328 (0.96) | 86.4 / 126 (0.69) |
| `wp_dom_clkinv_4` | `sg13g2_inv_4` | 10.89 / 10.89 (1.00) | 0.1099 / 0.08819 (1.25) | 0.09722 / 0.08577 (1.13) | 172.8 / 251.9 (0.69) |
| `wp_dom_clkinv_8` | `sg13g2_inv_8` | 18.14 / 18.14 (1.00) | 0.08309 / 0.06192 (1.34) | 0.07367 / 0.0618 (1.19) | 348.5 / 503.8 (0.69) |
| `wp_dom_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.2742 / 0.2374 (1.16) | 0.5314 / 0.2152 (2.47) | 77.11 / 137.6 (0.56) |
| `wp_d3l_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.2936 / 0.2374 (1.24) | 0.3526 / 0.2152 (1.64) | 95.42 / 137.6 (0.69) |
| `wp_oe_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.2899 / 0.2374 (1.22) | 0.3651 / 0.2152 (1.70) | 89.5 / 137.6 (0.65) |

## slow_1p08V_125C (1.08 V, 125 °C)

`views/wuprefix_slow_1p08V_125C.lib` against the kit's `sg13g2_stdcell_slow_1p08V_125C.lib`; input slew 0.174 ns, load 39 fF.

| project cell | kit cell | area µm² (ratio) | rise ns (ratio) | fall ns (ratio) | leakage pW (ratio) |
|---|---|---|---|---|---|
| `wp_st_xor2_1` | `sg13g2_xor2_1` | 18.14 / 14.52 (1.25) | 0.5733 / 0.5375 (1.07) | 0.3878 / 0.409 (0.95) | 815.6 / 861.6 (0.95) |
| `wp_st_buf_1` | `sg13g2_buf_1` | 7.258 / 7.258 (1.00) | 0.3267 / 0.3157 (1.03) | 0.293 / 0.2974 (0.99) | 547 / 531.7 (1.03) |
| `wp_st_buf_2` | `sg13g2_buf_2` | 9.072 / 9.072 (1.00) | 0.2505 / 0.2536 (0.99) | 0.2488 / 0.2498 (1.00) | 821.6 / 882.3 (0.93) |
| `wp_st_buf_4` | `sg13g2_buf_4` | 12.7 / 14.52 (0.88) | 0.2392 / 0.2419 (0.99) | 0.2608 / 0.212 (1.23) | 1371 / 1653 (0.83) |
| `wp_st_bufdual_1` | `sg13g2_buf_1` | 7.258 / 7.258 (1.00) | 0.5887 / 0.3157 (1.87) | 0.6496 / 0.2974 (2.18) | 547 / 531.7 (1.03) |
| `wp_st_bufdual_2` | `sg13g2_buf_2` | 10.89 / 9.072 (1.20) | 0.3568 / 0.2536 (1.41) | 0.3903 / 0.2498 (1.56) | 1094 / 882.3 (1.24) |
| `wp_st_bufdual_4` | `sg13g2_buf_4` | 18.14 / 14.52 (1.25) | 0.2426 / 0.2419 (1.00) | 0.2626 / 0.212 (1.24) | 2188 / 1653 (1.32) |
| `wp_dom_clkinv_1` | `sg13g2_inv_1` | 5.443 / 5.443 (1.00) | 0.2908 / 0.2862 (1.02) | 0.2398 / 0.2683 (0.89) | 272.4 / 306.5 (0.89) |
| `wp_dom_clkinv_2` | `sg13g2_inv_2` | 7.258 / 7.258 (1.00) | 0.1915 / 0.1879 (1.02) | 0.1656 / 0.1794 (0.92) | 544.6 / 612.9 (0.89) |
| `wp_dom_clkinv_4` | `sg13g2_inv_4` | 10.89 / 10.89 (1.00) | 0.1422 / 0.1207 (1.18) | 0.1263 / 0.1173 (1.08) | 1089 / 1226 (0.89) |
| `wp_dom_clkinv_8` | `sg13g2_inv_8` | 18.14 / 18.14 (1.00) | 0.1108 / 0.08648 (1.28) | 0.09877 / 0.08559 (1.15) | 2203 / 2451 (0.90) |
| `wp_dom_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.3909 / 0.3532 (1.11) | 0.8772 / 0.3183 (2.76) | 497 / 635.4 (0.78) |
| `wp_d3l_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.4119 / 0.3532 (1.17) | 0.556 / 0.3183 (1.75) | 561.5 / 635.4 (0.88) |
| `wp_oe_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.406 / 0.3532 (1.15) | 0.5713 / 0.3183 (1.79) | 537 / 635.4 (0.85) |

## fast_1p32V_m40C (1.32 V, -40 °C)

`views/wuprefix_fast_1p32V_m40C.lib` against the kit's `sg13g2_stdcell_fast_1p32V_m40C.lib`; input slew 0.174 ns, load 39 fF.

| project cell | kit cell | area µm² (ratio) | rise ns (ratio) | fall ns (ratio) | leakage pW (ratio) |
|---|---|---|---|---|---|
| `wp_st_xor2_1` | `sg13g2_xor2_1` | 18.14 / 14.52 (1.25) | 0.2508 / 0.2384 (1.05) | 0.1941 / 0.214 (0.91) | 204.8 / 407.8 (0.50) |
| `wp_st_buf_1` | `sg13g2_buf_1` | 7.258 / 7.258 (1.00) | 0.151 / 0.1474 (1.02) | 0.1382 / 0.138 (1.00) | 155.7 / 203.4 (0.77) |
| `wp_st_buf_2` | `sg13g2_buf_2` | 9.072 / 9.072 (1.00) | 0.1277 / 0.1282 (1.00) | 0.1285 / 0.1244 (1.03) | 264.7 / 338.9 (0.78) |
| `wp_st_buf_4` | `sg13g2_buf_4` | 12.7 / 14.52 (0.88) | 0.1327 / 0.1299 (1.02) | 0.1419 / 0.1087 (1.31) | 482.9 / 620.3 (0.78) |
| `wp_st_bufdual_1` | `sg13g2_buf_1` | 7.258 / 7.258 (1.00) | 0.2769 / 0.1474 (1.88) | 0.296 / 0.138 (2.15) | 155.7 / 203.4 (0.77) |
| `wp_st_bufdual_2` | `sg13g2_buf_2` | 10.89 / 9.072 (1.20) | 0.183 / 0.1282 (1.43) | 0.1937 / 0.1244 (1.56) | 311.3 / 338.9 (0.92) |
| `wp_st_bufdual_4` | `sg13g2_buf_4` | 18.14 / 14.52 (1.25) | 0.1314 / 0.1299 (1.01) | 0.1391 / 0.1087 (1.28) | 622.7 / 620.3 (1.00) |
| `wp_dom_clkinv_1` | `sg13g2_inv_1` | 5.443 / 5.443 (1.00) | 0.1567 / 0.1565 (1.00) | 0.1379 / 0.1502 (0.92) | 46.61 / 118.5 (0.39) |
| `wp_dom_clkinv_2` | `sg13g2_inv_2` | 7.258 / 7.258 (1.00) | 0.1117 / 0.1026 (1.09) | 0.09985 / 0.1008 (0.99) | 93.21 / 236.9 (0.39) |
| `wp_dom_clkinv_4` | `sg13g2_inv_4` | 10.89 / 10.89 (1.00) | 0.0803 / 0.06302 (1.27) | 0.07295 / 0.06406 (1.14) | 186.4 / 473.8 (0.39) |
| `wp_dom_clkinv_8` | `sg13g2_inv_8` | 18.14 / 18.14 (1.00) | 0.05894 / 0.04308 (1.37) | 0.05425 / 0.04538 (1.20) | 373.2 / 947.6 (0.39) |
| `wp_dom_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.2023 / 0.1635 (1.24) | 0.3727 / 0.1511 (2.47) | 82.2 / 284.8 (0.29) |
| `wp_d3l_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.2186 / 0.1635 (1.34) | 0.2365 / 0.1511 (1.57) | 119.2 / 284.8 (0.42) |
| `wp_oe_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.216 / 0.1635 (1.32) | 0.2475 / 0.1511 (1.64) | 110.4 / 284.8 (0.39) |

Reading: the project's dynamic cells and XOR are double-height (7.56 µm); the dynamic AND cells (eight transistors: keeper, skewed inverter, clocked or data precharge) take two rows where the kit's and2_1 takes one, the clock inverters and buffers are single-height on the kit's CoreSite (3.78 µm) as the kit's are, and the static XOR is the kit's NOR + AOI21 form with kit-like widths (reports/layout.md). `wp_st_buf_2`/`_4` keep a 1x first stage (reports/sizing.md), so their input is `wp_st_buf_1`'s; at drive 4 the kit's larger first stage gives it the faster fall. The dual-rail buffers have no kit counterpart and are held against the kit buffer of their drive on X: their tables carry the load on XN as well (as in the adder, where XN feeds the complement inputs), and X waits for XN, so at drives 1 and 2 X is well behind the kit buffer; at drive 4 it is as fast as `wp_st_buf_4`'s.
