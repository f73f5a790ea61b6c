# Project cells against kit cells

Written by `make views-report` (`wuprefix.liberty.compare`) from `views/wuprefix_typ_1p20V_25C.lib` and the kit's `sg13g2_stdcell_typ_1p20V_25C.lib` (typical, 1.2 V, 25 °C). Same table point in both: input slew 0.174 ns, load 39 fF (a grid point of both files for the 1x cells; interpolated bilinearly in the kit's tables of larger drives, whose load index is larger). Delay: worst arc, 50 %–50 %; for the dynamic AND cells rise is the evaluate arc and fall the precharge arc. Ratios are project / kit.

| project cell | kit cell | area µm² (ratio) | rise ns (ratio) | fall ns (ratio) | leakage pW (ratio) |
|---|---|---|---|---|---|
| `wp_st_xor2_1` | `sg13g2_xor2_1` | 90.72 / 14.52 (6.25) | 0.2964 / 0.3566 (0.83) | 0.2537 / 0.2814 (0.90) | 304.7 / 184.8 (1.65) |
| `wp_st_buf_1` | `sg13g2_buf_1` | 29.03 / 7.258 (4.00) | 0.2236 / 0.2143 (1.04) | 0.1961 / 0.1985 (0.99) | 99.04 / 110.3 (0.90) |
| `wp_dom_clkinv_1` | `sg13g2_inv_1` | 25.4 / 5.443 (4.67) | 0.2161 / 0.2112 (1.02) | 0.1771 / 0.1962 (0.90) | 43.2 / 63 (0.69) |
| `wp_dom_clkinv_2` | `sg13g2_inv_2` | 29.03 / 7.258 (4.00) | 0.1506 / 0.1399 (1.08) | 0.1308 / 0.1328 (0.98) | 86.4 / 126 (0.69) |
| `wp_dom_clkinv_4` | `sg13g2_inv_4` | 39.92 / 10.89 (3.67) | 0.1134 / 0.08819 (1.29) | 0.09959 / 0.08577 (1.16) | 172.8 / 251.9 (0.69) |
| `wp_dom_clkinv_8` | `sg13g2_inv_8` | 61.69 / 18.14 (3.40) | 0.08754 / 0.06192 (1.41) | 0.07684 / 0.0618 (1.24) | 348.5 / 503.8 (0.69) |
| `wp_dom_g_1` | `sg13g2_and2_1` | 50.8 / 9.072 (5.60) | 0.2681 / 0.2374 (1.13) | 0.5187 / 0.2152 (2.41) | 77.02 / 137.6 (0.56) |
| `wp_d3l_g_1` | `sg13g2_and2_1` | 43.55 / 9.072 (4.80) | 0.293 / 0.2374 (1.23) | 0.3678 / 0.2152 (1.71) | 93.14 / 137.6 (0.68) |
| `wp_oe_g_1` | `sg13g2_and2_1` | 39.92 / 9.072 (4.40) | 0.2842 / 0.2374 (1.20) | 0.3695 / 0.2152 (1.72) | 87.42 / 137.6 (0.64) |

Reading: the project's cells are double-height (7.56 µm) with a pin pad per signal pin in the upper half, so their area is a multiple of the kit's single-height cells; the static XOR is drawn with the equal-path widths of the netlists (two fingers per series device), not area-optimised.
