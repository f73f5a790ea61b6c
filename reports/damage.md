# Damage suite

Written by `make damage` (`wuprefix.verify.damage`). Each damage is planted on a copy of one cell (its layout recompiled from its stick, its committed LEF, or the committed Liberty) and must be caught by the check named; a damage that passes is a failure. The damages are spread over the three styles (domino `wp_dom_*`, D3L `wp_d3l_*`, odd/even `wp_oe_*`), and the pin-access and LEF damages also on single-height cells (the clock inverters, frame single). The input swap is planted only where the code finds that the swap changes the cell's function (GIK and GKJ of a grouped-generate dot), the node cut only on a node that the cell's netlist shows between series transistors (no port, no gate). Each control runs the same check on the undamaged copy of the same cell, which must pass.

| damage | cell | check | caught | what the check said | time (s) |
|---|---|---|---|---|---|
| Metal1 spacing cut below M1.b | `wp_d3l_p_1` | kit DRC | yes | 1 DRC errors {'M1.b': 1} | 17.4 |
| only contact of the output drain removed | `wp_oe_gp_odd_1` | kit LVS | yes | LVS mismatch: circuit wp_oe_gp_odd_1: NoMatch; device $6: Mismatch; net $9: Mismatch; net $6: Mismatch; net P: Mismatch; net VDD: Mismatch | 7.2 |
| inputs GIK and GKJ swapped | `wp_d3l_gg_1` | kit LVS | yes | LVS mismatch: lvsdb shows a match but the log lacks the match line; layout net GIK paired with schematic net GKJ; layout net GKJ paired with schematic net GIK | 6.2 |
| inputs GIK and GKJ swapped | `wp_oe_gg_odd_1` | kit LVS | yes | LVS mismatch: lvsdb shows a match but the log lacks the match line; layout net GIK paired with schematic net GKJ; layout net GKJ paired with schematic net GIK | 5.2 |
| series-stack node X_n0 cut (Metal1 on one contact) | `wp_dom_gg_1` | kit LVS | yes | LVS mismatch: circuit wp_dom_gg_1: NoMatch; device $3: Mismatch; device $4: Mismatch; net $5: Mismatch; net $3: Mismatch; net VSS: Mismatch | 6.2 |
| series-stack node X_n0 cut (Metal1 on one contact) | `wp_oe_gg_even_1` | kit LVS | yes | LVS mismatch: circuit wp_oe_gg_even_1: NoMatch; device $2: Mismatch; net $4: Mismatch; net $3: Mismatch; net VSS: Mismatch | 5.8 |
| pin GIX shrunk to its contact and boxed in | `wp_oe_gg_even_1` | pin access | yes | pins short of access points: GIX | 0.9 |
| LEF pin rectangle of B moved off its metal | `wp_dom_g_1` | LEF-vs-GDS | yes | build/damage/7_wp_dom_g_1_lef_pin_moved_lefcheck/wp_dom_g_1.lef: pin B: RECT 0.895 9.53 1.395 9.79 is not inside the Metal1 of net B in build/cells/wp_dom_g_1.gds | 0.0 |
| pin A shrunk to its contact and boxed in | `wp_dom_clkinv_4` | pin access | yes | pins short of access points: A | 1.4 |
| LEF pin rectangle of Y moved off its metal | `wp_dom_clkinv_1` | LEF-vs-GDS | yes | build/damage/9_wp_dom_clkinv_1_lef_pin_moved_lefcheck/wp_dom_clkinv_1.lef: pin Y: RECT 0.895 4.74 1.055 6.62 is not inside the Metal1 of net Y in build/cells/wp_dom_clkinv_1.gds | 0.0 |
| Liberty delay table halved | `wp_oe_gg_odd_1` | arc re-simulation | yes | wp_oe_gg_odd_1 PIK_G_rise cell_rise at slew 0.0966 ns, load 0.0648 pF (typ): table 0.164 ns, simulated 0.3281 ns | 3.4 |
| none (control) | `wp_d3l_p_1` | kit DRC | clean | 0 DRC errors {} | 16.6 |
| none (control) | `wp_oe_gp_odd_1` | kit LVS | clean | LVS match | 6.3 |
| none (control) | `wp_d3l_gg_1` | kit LVS | clean | LVS match | 6.4 |
| none (control) | `wp_oe_gg_odd_1` | kit LVS | clean | LVS match | 5.6 |
| none (control) | `wp_dom_gg_1` | kit LVS | clean | LVS match | 6.5 |
| none (control) | `wp_oe_gg_even_1` | kit LVS | clean | LVS match | 6.1 |
| none (control) | `wp_oe_gg_even_1` | pin access | clean | pins short of access points: none | 1.3 |
| none (control) | `wp_dom_g_1` | LEF-vs-GDS | clean | LEF check clean | 0.0 |
| none (control) | `wp_dom_clkinv_4` | pin access | clean | pins short of access points: none | 1.3 |
| none (control) | `wp_dom_clkinv_1` | LEF-vs-GDS | clean | LEF check clean | 0.0 |
| none (control) | `wp_oe_gg_odd_1` | arc re-simulation | clean | wp_oe_gg_odd_1: table within 10 % of re-simulation | 0.6 |

11 of 11 damages caught; 11 of 11 controls clean; whole run 52 s.
