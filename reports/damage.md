# Damage suite

Written by `make damage` (`wuprefix.verify.damage`). Each damage is planted on a copy of `wp_d3l_g_1` (its layout recompiled from its stick, or its committed LEF) and must be caught by the check named; a damage that passes is a failure.

| damage | check | caught | what the check said | time (s) |
|---|---|---|---|---|
| Metal1 spacing cut below M1.b | kit DRC | yes | 1 DRC errors {'M1.b': 1} | 15.5 |
| only contact of the output drain removed | kit LVS | yes | LVS mismatch | 6.4 |
| inputs A and B swapped | kit LVS | yes | LVS mismatch | 6.3 |
| inner node X cut (Metal1 on one contact) | kit LVS | yes | LVS mismatch | 6.4 |
| pin pad of A removed | pin access | yes | pins short of access points: A | 2.6 |
| LEF pin rectangle of A moved off its metal | LEF-vs-GDS | yes | build/damage/5_lef_pin_moved_lefcheck/wp_d3l_g_1.lef: pin A: RECT 0.76 13.37 0.92 14.6 is not inside the Metal1 of net A in build/cells/wp_d3l_g_1.gds | 0.3 |
| none (control) | kit DRC | clean | 0 DRC errors {} | 15.0 |
| none (control) | kit LVS | clean | LVS match | 6.3 |
| none (control) | pin access | clean | pins short of access points: none | 2.3 |
| none (control) | LEF-vs-GDS | clean | LEF check clean | 0.0 |

6 of 6 damages caught; 4 of 4 controls clean; whole run 15 s.
