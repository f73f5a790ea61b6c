# Project cells against kit cells

Written by `make views-report` (`wuprefix.liberty.compare`) from the committed Liberty views and the kit's standard-cell Liberty of the same corner. Same table point in both (both on the kit's 7x7 grid): a grid point of both files for the 1x cells, interpolated bilinearly in the kit's tables of larger drives, whose load index is larger. Delay: worst arc, 50 %–50 %; for the dynamic AND cells rise is the evaluate arc and fall the precharge arc. Ratios are project / kit.

## typ_1p20V_25C (1.2 V, 25 °C)

`views/wuprefix_typ_1p20V_25C.lib` against the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`; input slew 0.174 ns, load 39 fF.

| project cell | kit cell | area µm² (ratio) | rise ns (ratio) | fall ns (ratio) | leakage pW (ratio) |
|---|---|---|---|---|---|
| `wp_st_xor2_1` | `sg13g2_xor2_1` | 90.72 / 14.52 (6.25) | 0.2918 / 0.3566 (0.82) | 0.2545 / 0.2814 (0.90) | 304.7 / 184.8 (1.65) |
| `wp_st_buf_1` | `sg13g2_buf_1` | 29.03 / 7.258 (4.00) | 0.2228 / 0.2143 (1.04) | 0.1973 / 0.1985 (0.99) | 99.04 / 110.3 (0.90) |
| `wp_dom_clkinv_1` | `sg13g2_inv_1` | 25.4 / 5.443 (4.67) | 0.2128 / 0.2112 (1.01) | 0.1756 / 0.1962 (0.90) | 43.2 / 63 (0.69) |
| `wp_dom_clkinv_2` | `sg13g2_inv_2` | 29.03 / 7.258 (4.00) | 0.1488 / 0.1399 (1.06) | 0.1288 / 0.1328 (0.97) | 86.4 / 126 (0.69) |
| `wp_dom_clkinv_4` | `sg13g2_inv_4` | 39.92 / 10.89 (3.67) | 0.1112 / 0.08819 (1.26) | 0.09795 / 0.08577 (1.14) | 172.8 / 251.9 (0.69) |
| `wp_dom_clkinv_8` | `sg13g2_inv_8` | 61.69 / 18.14 (3.40) | 0.08441 / 0.06192 (1.36) | 0.07513 / 0.0618 (1.22) | 348.5 / 503.8 (0.69) |
| `wp_dom_g_1` | `sg13g2_and2_1` | 50.8 / 9.072 (5.60) | 0.2749 / 0.2374 (1.16) | 0.5337 / 0.2152 (2.48) | 77.11 / 137.6 (0.56) |
| `wp_d3l_g_1` | `sg13g2_and2_1` | 43.55 / 9.072 (4.80) | 0.296 / 0.2374 (1.25) | 0.3682 / 0.2152 (1.71) | 93.15 / 137.6 (0.68) |
| `wp_oe_g_1` | `sg13g2_and2_1` | 39.92 / 9.072 (4.40) | 0.2931 / 0.2374 (1.23) | 0.3812 / 0.2152 (1.77) | 87.43 / 137.6 (0.64) |

## slow_1p08V_125C (1.08 V, 125 °C)

`views/wuprefix_slow_1p08V_125C.lib` against the kit's `sg13g2_stdcell_slow_1p08V_125C.lib`; input slew 0.174 ns, load 39 fF.

| project cell | kit cell | area µm² (ratio) | rise ns (ratio) | fall ns (ratio) | leakage pW (ratio) |
|---|---|---|---|---|---|
| `wp_st_xor2_1` | `sg13g2_xor2_1` | 90.72 / 14.52 (6.25) | 0.4293 / 0.5375 (0.80) | 0.372 / 0.409 (0.91) | 1766 / 861.6 (2.05) |
| `wp_st_buf_1` | `sg13g2_buf_1` | 29.03 / 7.258 (4.00) | 0.3284 / 0.3157 (1.04) | 0.2932 / 0.2974 (0.99) | 547.1 / 531.7 (1.03) |
| `wp_dom_clkinv_1` | `sg13g2_inv_1` | 25.4 / 5.443 (4.67) | 0.2942 / 0.2862 (1.03) | 0.2425 / 0.2683 (0.90) | 272.4 / 306.5 (0.89) |
| `wp_dom_clkinv_2` | `sg13g2_inv_2` | 29.03 / 7.258 (4.00) | 0.1938 / 0.1879 (1.03) | 0.1673 / 0.1794 (0.93) | 544.7 / 612.9 (0.89) |
| `wp_dom_clkinv_4` | `sg13g2_inv_4` | 39.92 / 10.89 (3.67) | 0.1439 / 0.1207 (1.19) | 0.1278 / 0.1173 (1.09) | 1089 / 1226 (0.89) |
| `wp_dom_clkinv_8` | `sg13g2_inv_8` | 61.69 / 18.14 (3.40) | 0.1125 / 0.08648 (1.30) | 0.1004 / 0.08559 (1.17) | 2203 / 2451 (0.90) |
| `wp_dom_g_1` | `sg13g2_and2_1` | 50.8 / 9.072 (5.60) | 0.3924 / 0.3532 (1.11) | 0.8821 / 0.3183 (2.77) | 497.1 / 635.4 (0.78) |
| `wp_d3l_g_1` | `sg13g2_and2_1` | 43.55 / 9.072 (4.80) | 0.4147 / 0.3532 (1.17) | 0.5816 / 0.3183 (1.83) | 549.7 / 635.4 (0.87) |
| `wp_oe_g_1` | `sg13g2_and2_1` | 39.92 / 9.072 (4.40) | 0.4148 / 0.3532 (1.17) | 0.5945 / 0.3183 (1.87) | 526.1 / 635.4 (0.83) |

## fast_1p32V_m40C (1.32 V, -40 °C)

`views/wuprefix_fast_1p32V_m40C.lib` against the kit's `sg13g2_stdcell_fast_1p32V_m40C.lib`; input slew 0.174 ns, load 39 fF.

| project cell | kit cell | area µm² (ratio) | rise ns (ratio) | fall ns (ratio) | leakage pW (ratio) |
|---|---|---|---|---|---|
| `wp_st_xor2_1` | `sg13g2_xor2_1` | 90.72 / 14.52 (6.25) | 0.1993 / 0.2384 (0.84) | 0.1817 / 0.214 (0.85) | 516.8 / 407.8 (1.27) |
| `wp_st_buf_1` | `sg13g2_buf_1` | 29.03 / 7.258 (4.00) | 0.1512 / 0.1474 (1.03) | 0.1375 / 0.138 (1.00) | 155.7 / 203.4 (0.77) |
| `wp_dom_clkinv_1` | `sg13g2_inv_1` | 25.4 / 5.443 (4.67) | 0.158 / 0.1565 (1.01) | 0.1387 / 0.1502 (0.92) | 46.61 / 118.5 (0.39) |
| `wp_dom_clkinv_2` | `sg13g2_inv_2` | 29.03 / 7.258 (4.00) | 0.1129 / 0.1026 (1.10) | 0.1009 / 0.1008 (1.00) | 93.21 / 236.9 (0.39) |
| `wp_dom_clkinv_4` | `sg13g2_inv_4` | 39.92 / 10.89 (3.67) | 0.08134 / 0.06302 (1.29) | 0.07429 / 0.06406 (1.16) | 186.4 / 473.8 (0.39) |
| `wp_dom_clkinv_8` | `sg13g2_inv_8` | 61.69 / 18.14 (3.40) | 0.06002 / 0.04308 (1.39) | 0.055 / 0.04538 (1.21) | 373.2 / 947.6 (0.39) |
| `wp_dom_g_1` | `sg13g2_and2_1` | 50.8 / 9.072 (5.60) | 0.2016 / 0.1635 (1.23) | 0.3737 / 0.1511 (2.47) | 82.22 / 284.8 (0.29) |
| `wp_d3l_g_1` | `sg13g2_and2_1` | 43.55 / 9.072 (4.80) | 0.2197 / 0.1635 (1.34) | 0.2471 / 0.1511 (1.64) | 115.3 / 284.8 (0.41) |
| `wp_oe_g_1` | `sg13g2_and2_1` | 39.92 / 9.072 (4.40) | 0.218 / 0.1635 (1.33) | 0.2599 / 0.1511 (1.72) | 106.7 / 284.8 (0.37) |

Reading: the project's cells are double-height (7.56 µm) with a pin pad per signal pin in the upper half, so their area is a multiple of the kit's single-height cells; the static XOR is drawn with the equal-path widths of the netlists (two fingers per series device), not area-optimised.
