# Project cells against kit cells

Written by `make views-report` (`wuprefix.spice.compare`) from `views/wuprefix_typ_1p20V_25C.lib` and the kit's `sg13g2_stdcell_typ_1p20V_25C.lib` (typical, 1.2 V, 25 °C). Same table point in both: input slew 0.174 ns, load 39 fF (a grid point of both files for the 1x cells; interpolated bilinearly in the kit's tables of larger drives, whose load index is larger). Delay: worst arc, 50 %–50 %; for the dynamic AND cells rise is the evaluate arc and fall the precharge arc. Ratios are project / kit.

| project cell | kit cell | area µm² (ratio) | rise ns (ratio) | fall ns (ratio) | leakage pW (ratio) |
|---|---|---|---|---|---|
| `wp_st_xor2_1` | `sg13g2_xor2_1` | 18.14 / 14.52 (1.25) | 0.3813 / 0.3566 (1.07) | 0.2581 / 0.2814 (0.92) | 133.7 / 184.8 (0.72) |
| `wp_st_buf_1` | `sg13g2_buf_1` | 14.52 / 7.258 (2.00) | 0.2202 / 0.2143 (1.03) | 0.1939 / 0.1985 (0.98) | 99.04 / 110.3 (0.90) |
| `wp_dom_clkinv_1` | `sg13g2_inv_1` | 10.89 / 5.443 (2.00) | 0.2127 / 0.2112 (1.01) | 0.1747 / 0.1962 (0.89) | 43.2 / 63 (0.69) |
| `wp_dom_clkinv_2` | `sg13g2_inv_2` | 14.52 / 7.258 (2.00) | 0.1484 / 0.1399 (1.06) | 0.1289 / 0.1328 (0.97) | 86.4 / 126 (0.69) |
| `wp_dom_clkinv_4` | `sg13g2_inv_4` | 21.77 / 10.89 (2.00) | 0.1114 / 0.08819 (1.26) | 0.09745 / 0.08577 (1.14) | 172.8 / 251.9 (0.69) |
| `wp_dom_clkinv_8` | `sg13g2_inv_8` | 36.29 / 18.14 (2.00) | 0.08488 / 0.06192 (1.37) | 0.0751 / 0.0618 (1.22) | 348.5 / 503.8 (0.69) |
| `wp_dom_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.2675 / 0.2374 (1.13) | 0.5181 / 0.2152 (2.41) | 77.12 / 137.6 (0.56) |
| `wp_d3l_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.2857 / 0.2374 (1.20) | 0.3466 / 0.2152 (1.61) | 95.41 / 137.6 (0.69) |
| `wp_oe_g_1` | `sg13g2_and2_1` | 18.14 / 9.072 (2.00) | 0.2811 / 0.2374 (1.18) | 0.357 / 0.2152 (1.66) | 89.5 / 137.6 (0.65) |

Reading: the project's cells are double-height (7.56 µm); the dynamic AND cells (eight transistors: keeper, skewed inverter, clocked or data precharge) take two halves where the kit's and2_1 takes one row, the clock inverters and buffer sit in one row of the double height as the kit's do in theirs, and the static XOR is the kit's NOR + AOI21 form with kit-like widths (reports/layout.md).
