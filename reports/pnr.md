# Place and route of the 8-bit adders (ORFS, ihp-sg13g2)

Written by `make pnr` (`wuprefix.pnr`).  Each design is an ORFS design folder under `pnr/`; results in `build/pnr/<design>/`.

| | domino | D3L | odd/even | static (kit) | every-cell block |
|---|---|---|---|---|---|
| instances (no fill) | 79 | 68 | 68 | 38 | 40 |
| core area (µm²) | 11278 | 11278 | 11278 | 11278 | 11278 |
| cell area (µm²) | 4042.5 | 3592.5 | 3407.4 | 466.3 | 2061.2 |
| utilisation | 35.8 % | 31.9 % | 30.2 % | 4.1 % | 18.3 % |
| #stdCellGenAp | 1359 | 1066 | 1120 | 927 | 887 |
| #stdCellValidViaAp | 1009 | 754 | 886 | 538 | 666 |
| #stdCellValidPlanarAp | 0 | 0 | 0 | 0 | 0 |
| #stdCellPinNoAp | 0 | 0 | 0 | 0 | 0 |
| #stdCellPinCnt | 300 | 235 | 259 | 125 | 152 |
| wirelength (µm) | 3208 | 2704 | 2940 | 1753 | 1707 |
|   on Metal1 | 0 | 0 | 0 | 0 | 0 |
|   on Metal2 | 1078 | 871 | 921 | 282 | 680 |
|   on Metal3 | 2129 | 1832 | 2018 | 1470 | 1027 |
|   on Metal4 | 0 | 0 | 0 | 0 | 0 |
|   on Metal5 | 0 | 0 | 0 | 0 | 0 |
| vias | 572 | 434 | 516 | 209 | 289 |
|   Via1 | 301 | 236 | 260 | 125 | 156 |
|   Via2 | 271 | 198 | 256 | 84 | 133 |
|   Via3 | 0 | 0 | 0 | 0 | 0 |
|   Via4 | 0 | 0 | 0 | 0 | 0 |
| router violations per iteration | 20 → 0 | 14 → 0 | 6 → 0 | 11 → 0 | 7 → 0 |
| antenna violations (router check) | 0 | 0 | 0 | 0 | 0 |
| netlist integrity | intact | intact | intact | intact | intact |
| row parity | correct | correct | correct | correct | correct |
| kit DRC, merged GDS | 0 | 0 | 0 | 0 | 0 |
| kit LVS, merged GDS | match | match | match | match | match |
| critical path typ | 1251 ps (CLK → COUT) | 1487 ps (B[4] → S[5]) | 1374 ps (B[4] → S[5]) | 898 ps (A[1] → S[7]) | — |
| critical path slow | 1962 ps (CLK → COUT) | 2449 ps (B[4] → S[5]) | 2273 ps (B[4] → S[5]) | 1410 ps (A[1] → S[7]) | — |
| ORFS runtime (s, cores) | 326 (2) | 306 (2) | 418 (2) | 161 (2) | 229 (2) |
|   ORFS steps' own total (s) | 259 | 243 | 176 | 32 | 54 |
|   of which global route / detailed route (s) | 103 / 136 | 108 / 122 | 41 / 90 | 7 / 9 | 22 / 22 |
| sign-off runtime (s) | 108 | 93 | 227 | 121 | 240 |

## The odd/even adder's precharge wiring

Nets on a precharge pin (GIX or PIX): 20; of these, nets whose every load is a precharge pin: 0 (routed length 0.0 µm). Every net that reaches a GIX/PIX pin in the 8-bit adder also feeds an evaluation input, so the precharge wiring shares its nets and is measured two ways:

- routed length of the 20 nets that carry precharge pins: 939.4 µm of 2940 µm (upper bound);
- wiring the precharge pins add at this placement: rectilinear minimum spanning trees over each of those nets' placed pins, 1004.9 µm with the precharge pins against 881.5 µm without, **123.5 µm added**.

## Damaged copies (the checks shown failing)

Each damage on a copy of the merged GDS; the kit's tools exit 0 either way, the verdicts are read from the lyrdb and lvsdb.

| design | damage | kit DRC | kit LVS |
|---|---|---|---|
| every-cell block | Metal3 wire of net A[0] cut at (41.89, 23.90)-(41.99, 24.10) µm | 1 (M3.b: 1) | mismatch |
| every-cell block | nets A[0] and CLK shorted on Metal3 at (69.83, 24.00)-(70.03, 24.48) µm | 0 | mismatch |

## Settings (pnr/flow.mk, the same for every design)

Die `0 0 144.00 143.64`, core `18.72 18.90 125.28 124.74` µm (28 rows of 3.78 µm), placement density 0.60 (0.85 for the every-cell block, so kit cells land beside the project's), routing Metal2–Metal5, pins fixed by name (`pnr/pins.tcl`).  The generator's netlist is given as `SYNTH_NETLIST_FILES`; the flow may not change it (`DONT_BUFFER_PORTS`, `SKIP_BUFFER_REMOVAL`, `SKIP_INCREMENTAL_REPAIR`, `SKIP_CTS_REPAIR_TIMING`, `SKIP_REPAIR_TIE_FANOUT`, `SKIP_ANTENNA_REPAIR`, `GPL_TIMING_DRIVEN=0`) and the integrity check compares the routed database with it.  Fill: `sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8` (no decap: its devices are not in the schematic).

Sign-off on ORFS's merged `6_final.gds`: kit `run_drc.py --no_density`; kit `run_lvs.py --run_mode=deep` against a schematic assembled from the generator's Verilog, the project cells' Hdl21 LVS netlists and the kit's CDL (`wuprefix.pnr.schematic`).  Critical paths: OpenSTA with OpenROAD's extracted SPEF (one extraction, used at both corners), the project and kit Liberty at the corner, inputs driven by `sg13g2_buf_1` at time 0 (CLK too), outputs loaded by the D pin of `sg13g2_dfrbp_1`.  The domino adder's path starts at CLK and runs through its own four-stage clock tree (evaluation starts when CLK rises); the other adders' paths start at an operand.  Utilisation differs with the same die and placement density: the static adder's cells are an eighth of the dynamic adders'.

Routing (Metal2–Metal5 and vias; cells and power grid left out):

![domino](pnr_ks8_dom.png) ![D3L](pnr_ks8_d3l.png) ![odd/even](pnr_ks8_oe.png) ![static (kit)](pnr_ks8_static.png)
