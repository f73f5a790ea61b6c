# Contention at the precharge transition (odd/even nodes)

Precharge inputs (depth m-2) fall `lead` ps before the evaluation inputs (depth m-1) after a discharging evaluation. Current through the pull-down (own ground source) while the pull-up is on, sampled from two edge times after the precharge inputs fall until the evaluation inputs start to fall (shorter leads: —), in µA; pass if it never exceeds the keeper's own peak current in the same cell. Even nodes must pass; odd nodes are measured (the scheme gives them no lead, since both input sets come through the same number of levels). First-node and D3L dots take their precharge inputs from their evaluation inputs, so no lead exists.

| cell | corner | keeper peak (µA) | 0 ps | 25 ps | 50 ps | 75 ps | 100 ps | 150 ps | 200 ps | 250 ps | 300 ps | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| wp_oe_gg_even_1 | typ | 45.6 | — | — | — | 0.00 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | pass |
| wp_oe_gg_even_1 | slow | 23.9 | — | — | — | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | pass |
| wp_oe_gg_odd_1 | typ | 43.5 | — | — | — | 66.29 | 69.82 | 71.42 | 71.64 | 71.67 | 71.68 | exceeds keeper |
| wp_oe_gg_odd_1 | slow | 22.6 | — | — | — | 32.33 | 36.56 | 39.38 | 40.21 | 40.49 | 40.59 | exceeds keeper |
| wp_oe_gp_even_1 | typ | 47.1 | — | — | — | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | pass |
| wp_oe_gp_even_1 | slow | 24.9 | — | — | — | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | pass |
| wp_oe_gp_odd_1 | typ | 47.0 | — | — | — | 111.00 | 113.35 | 114.35 | 114.50 | 114.91 | 116.09 | exceeds keeper |
| wp_oe_gp_odd_1 | slow | 24.8 | — | — | — | 57.96 | 60.43 | 61.92 | 62.20 | 62.27 | 62.33 | exceeds keeper |

Sweep range: the lead between the two input sets, measured in the 64-bit odd/even critical-path chain (schematic, widths of `sizing.json`) as the largest fall(depth m-1) - fall(depth m-2) for m >= 3, against one dot level's evaluation delay; the sweep reaches 300 ps.

| corner | tree lead (ps) | one gate delay (ps) | sweep must reach (ps) |
|---|---|---|---|
| typ | 84.4 | 188.0 | 188.0 |
| slow | 140.3 | 289.9 | 289.9 |
