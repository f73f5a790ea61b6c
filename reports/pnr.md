# Place and route of the adders (ORFS, ihp-sg13g2)

Written by `make pnr` and `make matrix` (`wuprefix.pnr`).  The 8-bit adders and the every-cell block have ORFS design folders under `pnr/`; the other adders' folders are generated from `pnr/adder/`; results in `build/pnr/<design>/`.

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
| critical path typ | 1189 ps (CLK → COUT) | 1383 ps (B[4] → S[5]) | 1334 ps (B[4] → S[5]) | 898 ps (A[1] → S[7]) | — |
| critical path slow | 1869 ps (CLK → COUT) | 2279 ps (B[4] → S[5]) | 2183 ps (B[4] → S[5]) | 1410 ps (A[1] → S[7]) | — |
| ORFS runtime (s, cores) | 251 (1) | 264 (1) | 167 (1) | 55 (1) | 360 (2) |
|   ORFS steps' own total (s) | 202 | 215 | 118 | 16 | 142 |
|   of which global route / detailed route (s) | 89 / 103 | 91 / 115 | 50 / 58 | 4 / 6 | 60 / 53 |
| sign-off runtime (s) | 76 | 68 | 76 | 52 | 332 |

## The odd/even adder's precharge wiring

Nets on a precharge pin (GIX or PIX): 20; of these, nets whose every load is a precharge pin: 0 (routed length 0.0 µm). Every net that reaches a GIX/PIX pin in the 8-bit adder also feeds an evaluation input, so the precharge wiring shares its nets and is measured two ways:

- routed length of the 20 nets that carry precharge pins: 939.4 µm of 2940 µm (upper bound);
- wiring the precharge pins add at this placement: rectilinear minimum spanning trees over each of those nets' placed pins, 1004.9 µm with the precharge pins against 881.5 µm without, **123.5 µm added**.

## The matrix: trees x widths x styles (`make matrix`, `make release`)

One row per design routed from the netlist now in `build/adders/` (`make adder N= TREE= STYLE=` or `make matrix`); dies grown to the cells and pins by `pnr/adder/floorplan.mk`; critical paths as above (OpenSTA, SPEF).

| design | tree | n | style | instances | cell µm² | core µm² | utilisation | wirelength µm | router violations | kit DRC | kit LVS | netlist | typ ps | slow ps | ORFS + sign-off s (cores) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `ks8_dom` | Kogge-Stone | 8 | domino | 79 | 4042 | 11278 | 35.8 % | 3208 | 20 → 0 | 0 | match | intact | 1189 | 1869 | 251 + 76 (1) | signed off |
| `ks8_d3l` | Kogge-Stone | 8 | D3L | 68 | 3592 | 11278 | 31.9 % | 2704 | 14 → 0 | 0 | match | intact | 1383 | 2279 | 264 + 68 (1) | signed off |
| `ks8_oe` | Kogge-Stone | 8 | odd/even | 68 | 3407 | 11278 | 30.2 % | 2940 | 6 → 0 | 0 | match | intact | 1334 | 2183 | 167 + 76 (1) | signed off |
| `bk8_dom` | Brent-Kung | 8 | domino | 68 | 3368 | 12084 | 27.9 % | 2752 | 14 → 0 | 0 | match | intact | 1503 | 2358 | 220 + 70 (1) | signed off |
| `bk8_d3l` | Brent-Kung | 8 | D3L | 56 | 3005 | 11278 | 26.6 % | 2403 | 12 → 0 | 0 | match | intact | 1341 | 2125 | 197 + 64 (1) | signed off |
| `bk8_oe` | Brent-Kung | 8 | odd/even | 56 | 2765 | 11278 | 24.5 % | 2422 | 2 → 0 | 0 | match | intact | 1355 | 2142 | 135 + 70 (1) | signed off |
| `hc8_dom` | Han-Carlson | 8 | domino | 70 | 3484 | 12084 | 28.8 % | 2850 | 9 → 0 | 0 | match | intact | 1332 | 2103 | 221 + 72 (1) | signed off |
| `hc8_d3l` | Han-Carlson | 8 | D3L | 58 | 3103 | 11278 | 27.5 % | 2471 | 10 → 0 | 0 | match | intact | 1420 | 2342 | 245 + 50 (1) | signed off |
| `hc8_oe` | Han-Carlson | 8 | odd/even | 58 | 2870 | 11278 | 25.4 % | 2448 | 7 → 0 | 0 | match | intact | 1355 | 2217 | 178 + 71 (2) | signed off |
| `ks16_dom` | Kogge-Stone | 16 | domino | 180 | 9674 | 32311 | 29.9 % | 10085 | 45 → 0 | 0 | match | intact | 1685 | 2643 | 466 + 82 (1) | signed off |
| `ks16_d3l` | Kogge-Stone | 16 | D3L | 164 | 8644 | 28878 | 29.9 % | 7787 | 31 → 0 | 0 | match | intact | 1695 | 2802 | 419 + 86 (1) | signed off |
| `ks16_oe` | Kogge-Stone | 16 | odd/even | 164 | 8488 | 28294 | 30.0 % | 8927 | 71 → 4 → 0 | 0 | match | intact | 1639 | 2685 | 213 + 82 (2) | signed off |
| `bk16_dom` | Brent-Kung | 16 | domino | 138 | 7062 | 23547 | 30.0 % | 7117 | 39 → 0 | 0 | match | intact | 2116 | 3323 | 396 + 86 (1) | signed off |
| `bk16_d3l` | Brent-Kung | 16 | D3L | 118 | 6390 | 21337 | 29.9 % | 5697 | 13 → 0 | 0 | match | intact | 1829 | 2888 | 442 + 78 (1) | signed off |
| `bk16_oe` | Brent-Kung | 16 | odd/even | 118 | 5940 | 19813 | 30.0 % | 5601 | 26 → 1 → 0 | 0 | match | intact | 1840 | 2900 | 239 + 78 (2) | signed off |
| `hc16_dom` | Han-Carlson | 16 | domino | 149 | 7737 | 25866 | 29.9 % | 7786 | 46 → 0 | 0 | match | intact | 1704 | 2692 | 379 + 71 (1) | signed off |
| `hc16_d3l` | Han-Carlson | 16 | D3L | 130 | 6978 | 23319 | 29.9 % | 6386 | 22 → 0 | 0 | match | intact | 1635 | 2707 | 333 + 69 (1) | signed off |
| `hc16_oe` | Han-Carlson | 16 | odd/even | 130 | 6615 | 22063 | 30.0 % | 6642 | 25 → 0 | 0 | match | intact | 1569 | 2561 | 274 + 78 (1) | signed off |
| `ks32_dom` | Kogge-Stone | 32 | domino | 409 | 22669 | 75566 | 30.0 % | 27960 | 126 → 2 → 1 → 0 | 0 | match | intact | 2082 | 3274 | 3142 + 842 (1) | signed off |
| `ks32_d3l` | Kogge-Stone | 32 | D3L | 388 | 20314 | 67844 | 29.9 % | 22585 | 112 → 2 → 2 → 0 | 0 | match | intact | 2132 | 3550 | 2402 + 680 (1) | signed off |
| `ks32_oe` | Kogge-Stone | 32 | odd/even | 388 | 20332 | 67844 | 30.0 % | 26286 | 99 → 1 → 0 | 0 | match | intact | 1913 | 3010 | 2712 + 405 (1) | signed off |
| `bk32_dom` | Brent-Kung | 32 | domino | 269 | 14319 | 47849 | 29.9 % | 15824 | 58 → 2 → 1 → 0 | 0 | match | intact | 2888 | 4529 | 539 + 140 (1) | signed off |
| `bk32_d3l` | Brent-Kung | 32 | D3L | 244 | 13260 | 44264 | 30.0 % | 12631 | 82 → 1 → 1 → 0 | 0 | match | intact | 2380 | 3752 | 563 + 114 (1) | signed off |
| `bk32_oe` | Brent-Kung | 32 | odd/even | 244 | 12396 | 41368 | 30.0 % | 13193 | 94 → 0 | 0 | match | intact | 2503 | 3941 | 414 + 94 (1) | signed off |
| `hc32_dom` | Han-Carlson | 32 | domino | 312 | 16936 | 56537 | 30.0 % | 19808 | 82 → 0 | 0 | match | intact | 2148 | 3379 | 488 + 138 (1) | signed off |
| `hc32_d3l` | Han-Carlson | 32 | D3L | 290 | 15513 | 51848 | 29.9 % | 16215 | 51 → 1 → 0 | 0 | match | intact | 2069 | 3437 | 623 + 147 (1) | signed off |
| `hc32_oe` | Han-Carlson | 32 | odd/even | 290 | 14947 | 49918 | 29.9 % | 17252 | 53 → 0 | 0 | match | intact | 1933 | 3040 | 538 + 145 (1) | signed off |
| `ks8_static` | — | 8 | static (kit) | 38 | 466 | 11278 | 4.1 % | 1753 | 11 → 0 | 0 | match | intact | 898 | 1410 | 55 + 52 (1) | signed off |
| `ks16_static` | — | 16 | static (kit) | 84 | 1025 | 16112 | 6.4 % | 3534 | 38 → 4 → 3 → 0 | 0 | match | intact | 1258 | 1977 | 78 + 65 (1) | signed off |
| `ks32_static` | — | 32 | static (kit) | 178 | 2165 | 30613 | 7.1 % | 7348 | 83 → 10 → 3 → 0 | 0 | match | intact | 1672 | 2623 | 99 + 80 (1) | signed off |

## Damaged copies (the checks shown failing)

Each damage on a copy of the merged GDS; the kit's tools exit 0 either way, the verdicts are read from the lyrdb and lvsdb.

| design | damage | kit DRC | kit LVS |
|---|---|---|---|
| every-cell block | Metal3 wire of net A[0] cut at (41.89, 23.90)-(41.99, 24.10) µm | 1 (M3.b: 1) | mismatch |
| every-cell block | nets A[0] and CLK shorted on Metal3 at (69.83, 24.00)-(70.03, 24.48) µm | 0 | mismatch |

## Settings (pnr/flow.mk, the same for every design)

Die `0 0 144.00 143.64`, core `18.72 18.90 125.28 124.74` µm (28 rows of 3.78 µm) for the 8-bit adders and the block (the other adders' dies grow from it, `pnr/adder/floorplan.mk`), placement density 0.60 (0.85 for the every-cell block, so kit cells land beside the project's), routing Metal2–Metal5, pins fixed by name (`pnr/pins.tcl`).  The generator's netlist is given as `SYNTH_NETLIST_FILES`; the flow may not change it (`DONT_BUFFER_PORTS`, `SKIP_BUFFER_REMOVAL`, `SKIP_INCREMENTAL_REPAIR`, `SKIP_CTS_REPAIR_TIMING`, `SKIP_REPAIR_TIE_FANOUT`, `SKIP_ANTENNA_REPAIR`, `GPL_TIMING_DRIVEN=0`) and the integrity check compares the routed database with it.  Fill: `sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8` (no decap: its devices are not in the schematic).

Sign-off on ORFS's merged `6_final.gds`: kit `run_drc.py --no_density`; kit `run_lvs.py --run_mode=deep` against a schematic assembled from the generator's Verilog, the project cells' Hdl21 LVS netlists and the kit's CDL (`wuprefix.pnr.schematic`).  Critical paths: OpenSTA with OpenROAD's extracted SPEF (one extraction, used at both corners), the project and kit Liberty at the corner, inputs driven by `sg13g2_buf_1` at time 0 (CLK too), outputs loaded by the D pin of `sg13g2_dfrbp_1`.  The domino adder's path starts at CLK and runs through its own four-stage clock tree (evaluation starts when CLK rises); the other adders' paths start at an operand.  Utilisation differs with the same die and placement density: the static adder's cells are an eighth of the dynamic adders'.

Routing (Metal2–Metal5 and vias; cells and power grid left out):

![domino](pnr_ks8_dom.png) ![D3L](pnr_ks8_d3l.png) ![odd/even](pnr_ks8_oe.png) ![static (kit)](pnr_ks8_static.png)
