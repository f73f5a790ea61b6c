# Extraction cross-check: Magic against klayout-pex

Written by `make pex-check` (`wuprefix.liberty.pexcheck`). Cell `wp_oe_gg_even_1` (the odd/even even node whose precharge arcs the coupling capacitance slows). Magic: the project's extraction (`ext2spice cthresh 0`, C with coupling, no R). klayout-pex 0.6.12, 2.5D engine: `--mode CC` (C with coupling) and `--mode RC` (R and C with coupling).

## Capacitance on the dynamic node X (fF)

| net | Magic | klayout-pex CC | Magic / kpex |
|---|---|---|---|
| GIK | 0.856 | 0.483 | 1.77 |
| VDD | 0.743 | 0.669 | 1.11 |
| PIX | 0.721 | 0.426 | 1.69 |
| VSS | 0.622 | 0.519 | 1.20 |
| G | 0.343 | 0.252 | 1.36 |
| a_585_100# | 0.266 | 0.000 | — |
| $3 | 0.000 | 0.163 | 0.00 |
| GKJ | 0.085 | 0.055 | 1.55 |
| GIX | 0.026 | 0.023 | 1.13 |
| $7 | 0.000 | 0.025 | 0.00 |
| a_449_100# | 0.024 | 0.000 | — |
| PIK | 0.012 | 0.016 | 0.77 |
| $9 | 0.000 | 0.005 | 0.00 |
| a_721_510# | 0.005 | 0.000 | — |
| **total** | 3.702 | 2.635 | 1.41 |

Internal stack nodes have different names in the two netlists (Magic `a_<x>_<y>#`, klayout-pex `$<n>`); they are listed apart.

## Delays at typ, table vectors (ps)

| arc | point (slew, load) | Magic C | kpex CC | kpex RC | Magic vs kpex RC | R effect (kpex RC vs CC) |
|---|---|---|---|---|---|---|
| GIK_G_rise | (0, 0) | 105.8 | 94.1 | 96.5 | +9.6 % | +2.6 % |
| GIK_G_rise | (3, 3) | 461.9 | 448.9 | 454.9 | +1.6 % | +1.3 % |
| GIK_G_rise | (6, 6) | 2029.4 | 2006.2 | 2025.4 | +0.2 % | +1.0 % |
| PIK_G_rise | (0, 0) | 106.5 | 96.0 | 98.8 | +7.8 % | +2.9 % |
| PIK_G_rise | (3, 3) | 451.3 | 438.1 | 445.7 | +1.3 % | +1.8 % |
| PIK_G_rise | (6, 6) | 1918.6 | 1893.8 | 1921.5 | -0.2 % | +1.5 % |
| GKJ_G_rise | (0, 0) | 114.3 | 103.6 | 107.2 | +6.7 % | +3.4 % |
| GKJ_G_rise | (3, 3) | 445.5 | 432.0 | 440.0 | +1.2 % | +1.9 % |
| GKJ_G_rise | (6, 6) | 1831.8 | 1808.0 | 1835.9 | -0.2 % | +1.5 % |
| GIX_G_rise | (0, 0) | 115.8 | 106.7 | 110.6 | +4.7 % | +3.6 % |
| GIX_G_rise | (3, 3) | 429.5 | 418.0 | 426.1 | +0.8 % | +1.9 % |
| GIX_G_rise | (6, 6) | 1707.4 | 1688.5 | 1710.7 | -0.2 % | +1.3 % |
| GIX_G_fall | (0, 0) | 245.8 | 229.2 | 231.7 | +6.1 % | +1.1 % |
| GIX_G_fall | (3, 3) | 717.7 | 698.5 | 703.4 | +2.0 % | +0.7 % |
| GIX_G_fall | (6, 6) | 2437.9 | 2404.5 | 2417.1 | +0.9 % | +0.5 % |
| PIX_G_rise | (0, 0) | 125.2 | 113.0 | 117.3 | +6.7 % | +3.8 % |
| PIX_G_rise | (3, 3) | 440.8 | 426.2 | 434.6 | +1.4 % | +2.0 % |
| PIX_G_rise | (6, 6) | 1733.4 | 1711.9 | 1735.5 | -0.1 % | +1.4 % |
| PIX_G_fall | (0, 0) | 250.4 | 229.5 | 232.0 | +7.9 % | +1.1 % |
| PIX_G_fall | (3, 3) | 734.4 | 712.5 | 717.4 | +2.4 % | +0.7 % |
| PIX_G_fall | (6, 6) | 2507.1 | 2465.6 | 2478.8 | +1.1 % | +0.5 % |

Magic against klayout-pex RC: -0.2 % to +9.6 % over these arcs and points; the resistance klayout-pex adds moves them +0.5 % to +3.8 %. Run time 20 s.
