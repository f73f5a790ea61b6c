# Contention at the precharge transition (odd/even nodes)

Precharge inputs (depth m-2) fall `lead` ps before the evaluation inputs (depth m-1) after a discharging evaluation. Current through the pull-down (own ground source) while the pull-up is on, sampled from two edge times after the precharge inputs fall until the evaluation inputs start to fall (shorter leads: —), in µA; pass if it never exceeds the keeper's own peak current in the same cell. Even nodes must pass; odd nodes are measured (the scheme gives them no lead, since both input sets come through the same number of levels). First-node and D3L dots take their precharge inputs from their evaluation inputs, so no lead exists.

| cell | corner | keeper peak (µA) | 0 ps | 25 ps | 50 ps | 75 ps | 100 ps | 150 ps | 200 ps | 250 ps | 300 ps | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| wp_oe_gg_even_1 | typ | 45.3 | — | — | — | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | pass |
| wp_oe_gg_even_1 | slow | 23.8 | — | — | — | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | pass |
| wp_oe_gg_odd_1 | typ | 43.2 | — | — | — | 72.75 | 77.10 | 79.53 | 80.03 | 80.14 | 80.16 | exceeds keeper |
| wp_oe_gg_odd_1 | slow | 22.4 | — | — | — | 35.25 | 39.87 | 43.22 | 44.41 | 44.91 | 45.14 | exceeds keeper |
| wp_oe_gp_even_1 | typ | 46.9 | — | — | — | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | pass |
| wp_oe_gp_even_1 | slow | 24.8 | — | — | — | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | pass |
| wp_oe_gp_odd_1 | typ | 46.8 | — | — | — | 113.96 | 115.58 | 116.06 | 117.05 | 118.39 | 118.64 | exceeds keeper |
| wp_oe_gp_odd_1 | slow | 24.7 | — | — | — | 59.80 | 61.85 | 62.83 | 62.95 | 63.08 | 63.44 | exceeds keeper |

Sweep range: the lead between the two input sets, measured in the 64-bit odd/even critical-path chain (schematic, widths of `sizing.json`) as the largest fall(depth m-1) - fall(depth m-2) for m >= 3, against one dot level's evaluation delay; the sweep reaches 300 ps.

| corner | tree lead (ps) | one gate delay (ps) | sweep must reach (ps) |
|---|---|---|---|
| typ | 86.9 | 179.8 | 179.8 |
| slow | 144.7 | 278.8 | 278.8 |
