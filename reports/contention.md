# Contention at the precharge transition (odd/even nodes)

Precharge inputs (depth m-2) fall `lead` ps before the evaluation inputs (depth m-1) after a discharging evaluation. Current through the pull-down (own ground source) while the pull-up is on, sampled from two edge times after the precharge inputs fall until the evaluation inputs start to fall (shorter leads: —), in µA; pass if it never exceeds the keeper's own peak current in the same cell. Even nodes must pass; odd nodes are measured (the scheme gives them no lead, since both input sets come through the same number of levels). First-node and D3L dots take their precharge inputs from their evaluation inputs, so no lead exists.

| cell | corner | keeper peak (µA) | 0 ps | 25 ps | 50 ps | 75 ps | 100 ps | 150 ps | 200 ps | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| wp_oe_gg_even_1 | typ | 46.4 | — | — | — | 0.00 | 0.00 | 0.00 | 0.00 | pass |
| wp_oe_gg_even_1 | slow | 24.4 | — | — | — | 0.00 | 0.00 | 0.00 | 0.00 | pass |
| wp_oe_gg_odd_1 | typ | 44.3 | — | — | — | 46.94 | 48.50 | 48.86 | 48.87 | exceeds keeper |
| wp_oe_gg_odd_1 | slow | 23.1 | — | — | — | 23.31 | 26.08 | 27.37 | 27.55 | exceeds keeper |
| wp_oe_gp_even_1 | typ | 47.4 | — | — | — | 0.01 | 0.01 | 0.01 | 0.01 | pass |
| wp_oe_gp_even_1 | slow | 25.1 | — | — | — | 0.00 | 0.00 | 0.00 | 0.00 | pass |
| wp_oe_gp_odd_1 | typ | 47.3 | — | — | — | 91.89 | 95.08 | 96.69 | 96.95 | exceeds keeper |
| wp_oe_gp_odd_1 | slow | 25.1 | — | — | — | 47.77 | 51.15 | 53.52 | 54.26 | exceeds keeper |
