# Extraction cross-check: Magic against klayout-pex

Written by `make pex-check` (`wuprefix.liberty.pexcheck`). Cell `wp_oe_gg_even_1` (the odd/even even node whose precharge arcs the coupling capacitance slows). Magic: the project's extraction (`ext2spice cthresh 0`, C with coupling, no R). klayout-pex 0.6.12, 2.5D engine: `--mode CC` (C with coupling) and `--mode RC` (R and C with coupling).

## Capacitance on the dynamic node X (fF)

| net | Magic | klayout-pex CC | Magic / kpex |
|---|---|---|---|
| VDD | 0.632 | 0.542 | 1.17 |
| VSS | 0.309 | 0.284 | 1.09 |
| G | 0.291 | 0.219 | 1.33 |
| PIK | 0.206 | 0.121 | 1.71 |
| GKJ | 0.195 | 0.108 | 1.80 |
| a_42_100# | 0.193 | 0.000 | — |
| $2 | 0.000 | 0.111 | 0.00 |
| PIX | 0.014 | 0.018 | 0.79 |
| $9 | 0.000 | 0.012 | 0.00 |
| a_352_100# | 0.011 | 0.000 | — |
| GIK | 0.004 | 0.005 | 0.79 |
| $11 | 0.000 | 0.004 | 0.00 |
| a_136_490# | 0.003 | 0.000 | — |
| GIX | 0.002 | 0.001 | 1.05 |
| **total** | 1.860 | 1.424 | 1.31 |

Internal stack nodes have different names in the two netlists (Magic `a_<x>_<y>#`, klayout-pex `$<n>`); they are listed apart.

## Delays at typ, table vectors (ps)

| arc | point (slew, load) | Magic C | kpex CC | kpex RC | Magic vs kpex RC | R effect (kpex RC vs CC) |
|---|---|---|---|---|---|---|
| GIK_G_rise | (0, 0) | 83.5 | 79.1 | 81.5 | +2.5 % | +3.0 % |
| GIK_G_rise | (3, 3) | 435.3 | 430.4 | 437.7 | -0.5 % | +1.7 % |
| GIK_G_rise | (6, 6) | 1981.2 | 1971.7 | 1999.9 | -0.9 % | +1.4 % |
| PIK_G_rise | (0, 0) | 88.7 | 83.2 | 84.6 | +4.9 % | +1.7 % |
| PIK_G_rise | (3, 3) | 426.6 | 419.6 | 425.2 | +0.3 % | +1.3 % |
| PIK_G_rise | (6, 6) | 1871.1 | 1859.3 | 1878.5 | -0.4 % | +1.0 % |
| GKJ_G_rise | (0, 0) | 95.6 | 90.2 | 91.6 | +4.3 % | +1.6 % |
| GKJ_G_rise | (3, 3) | 419.8 | 412.8 | 418.3 | +0.4 % | +1.4 % |
| GKJ_G_rise | (6, 6) | 1785.2 | 1773.9 | 1793.2 | -0.4 % | +1.1 % |
| GIX_G_rise | (0, 0) | 100.2 | 95.7 | 98.3 | +1.9 % | +2.7 % |
| GIX_G_rise | (3, 3) | 409.1 | 403.3 | 410.3 | -0.3 % | +1.7 % |
| GIX_G_rise | (6, 6) | 1673.3 | 1664.4 | 1687.0 | -0.8 % | +1.4 % |
| GIX_G_fall | (0, 0) | 198.7 | 189.9 | 191.7 | +3.7 % | +1.0 % |
| GIX_G_fall | (3, 3) | 661.5 | 651.9 | 656.1 | +0.8 % | +0.6 % |
| GIX_G_fall | (6, 6) | 2321.9 | 2305.0 | 2316.7 | +0.2 % | +0.5 % |
| PIX_G_rise | (0, 0) | 102.8 | 97.7 | 99.3 | +3.4 % | +1.7 % |
| PIX_G_rise | (3, 3) | 413.0 | 406.8 | 412.6 | +0.1 % | +1.4 % |
| PIX_G_rise | (6, 6) | 1692.1 | 1682.9 | 1703.4 | -0.7 % | +1.2 % |
| PIX_G_fall | (0, 0) | 194.0 | 185.2 | 186.8 | +3.8 % | +0.9 % |
| PIX_G_fall | (3, 3) | 672.7 | 663.1 | 666.9 | +0.9 % | +0.6 % |
| PIX_G_fall | (6, 6) | 2368.1 | 2349.1 | 2360.7 | +0.3 % | +0.5 % |

Magic against klayout-pex RC: -0.9 % to +4.9 % over these arcs and points; the resistance klayout-pex adds moves them +0.5 % to +3.0 %. Run time 22 s.
