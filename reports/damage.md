# Damage suite

Written by `make damage` (`wuprefix.verify.damage`). Each damage is planted on a copy of `wp_d3l_g_1` (its layout recompiled from its stick, or its committed LEF) or of the committed Liberty (`wp_d3l_gg_1`), and must be caught by the check named; a damage that passes is a failure. Each control runs the same check on the undamaged copy, which must pass.

| damage | check | caught | what the check said | time (s) |
|---|---|---|---|---|
| Metal1 spacing cut below M1.b | kit DRC | yes | 1 DRC errors {'M1.b': 1} | 60.2 |
| only contact of the output drain removed | kit LVS | yes | LVS mismatch | 18.8 |
| inputs A and B swapped | kit LVS | yes | LVS mismatch | 13.9 |
| inner node X cut (Metal1 on one contact) | kit LVS | yes | LVS mismatch | 17.2 |
| pin A shrunk to its contact and boxed in | pin access | yes | pins short of access points: A | 1.2 |
| LEF pin rectangle of A moved off its metal | LEF-vs-GDS | yes | build/damage/5_lef_pin_moved_lefcheck/wp_d3l_g_1.lef: pin A: RECT 0.68 8.52 0.84 9.31 is not inside the Metal1 of net A in build/cells/wp_d3l_g_1.gds | 0.0 |
| Liberty delay table of wp_d3l_gg_1 halved | arc re-simulation | yes | wp_d3l_gg_1 GKJ_G_rise cell_rise at slew 0.174 ns, load 0.039 pF (slow): table 0.2011 ns, simulated 0.4024 ns | 2.7 |
| none (control) | kit DRC | clean | 0 DRC errors {} | 44.0 |
| none (control) | kit LVS | clean | LVS match | 11.2 |
| none (control) | pin access | clean | pins short of access points: none | 1.4 |
| none (control) | LEF-vs-GDS | clean | LEF check clean | 0.0 |
| none (control) | arc re-simulation | clean | wp_d3l_gg_1: table within 10 % of re-simulation | 0.7 |

7 of 7 damages caught; 5 of 5 controls clean; whole run 67 s.
