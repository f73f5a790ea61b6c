# Place and route of the adders (ORFS, ihp-sg13g2)

Written by `make pnr` and `make matrix` (`wuprefix.pnr`).  The 8-bit adders and the every-cell block have ORFS design folders under `pnr/`; the other adders' folders are generated from `pnr/adder/`; results in `build/pnr/<design>/`.

| | domino | D3L | odd/even | static (kit) | every-cell block |
|---|---|---|---|---|---|
| instances (no fill) | 79 | 68 | 68 | 38 | 78 |
| core area (µm²) | 11278 | 11278 | 11278 | 11278 | 11278 |
| cell area (µm²) | 1230.2 | 1455.1 | 1212.0 | 466.3 | 2727.0 |
| utilisation | 10.9 % | 12.9 % | 10.8 % | 4.1 % | 24.2 % |
| #stdCellGenAp | 2502 | 2097 | 2080 | 927 | 2339 |
| #stdCellValidViaAp | 1444 | 1302 | 1196 | 538 | 1543 |
| #stdCellValidPlanarAp | 0 | 0 | 0 | 0 | 0 |
| #stdCellPinNoAp | 0 | 0 | 0 | 0 | 0 |
| #stdCellPinCnt | 300 | 235 | 259 | 125 | 309 |
| wirelength (µm) | 2778 | 2510 | 2605 | 1753 | 3325 |
|   on Metal1 | 0 | 0 | 0 | 0 | 0 |
|   on Metal2 | 948 | 825 | 901 | 282 | 1607 |
|   on Metal3 | 1804 | 1685 | 1703 | 1470 | 1717 |
|   on Metal4 | 25 | 0 | 0 | 0 | 0 |
|   on Metal5 | 0 | 0 | 0 | 0 | 0 |
| vias | 559 | 408 | 456 | 209 | 560 |
|   Via1 | 301 | 236 | 260 | 125 | 313 |
|   Via2 | 253 | 172 | 196 | 84 | 247 |
|   Via3 | 5 | 0 | 0 | 0 | 0 |
|   Via4 | 0 | 0 | 0 | 0 | 0 |
| router violations per iteration | 50 → 8 → 2 → 0 | 38 → 0 | 50 → 2 → 0 | 11 → 0 | 37 → 3 → 1 → 0 |
| antenna violations (router check) | 0 | 0 | 0 | 0 | 0 |
| netlist integrity | intact | intact | intact | intact | intact |
| row parity | correct | correct | correct | correct | correct |
| kit DRC, merged GDS | 0 | 0 | 0 | 0 | 0 |
| kit LVS, merged GDS | match | match | match | match | match |
| critical path typ | 941 ps (CLK → S[7]) | 1097 ps (A[4] → S[5]) | 1068 ps (B[4] → S[5]) | 898 ps (A[1] → S[7]) | — |
| critical path slow | 1480 ps (CLK → S[7]) | 1790 ps (A[4] → S[5]) | 1733 ps (B[4] → S[5]) | 1410 ps (A[1] → S[7]) | — |
| ORFS runtime (s, cores) | 47 (2) | 51 (2) | 60 (2) | 50 (2) | 170 (2) |
|   ORFS steps' own total (s) | 19 | 16 | 18 | 11 | 96 |
|   of which global route / detailed route (s) | 5 / 8 | 4 / 6 | 5 / 7 | 2 / 3 | 32 / 45 |
| sign-off runtime (s) | 36 | 38 | 40 | 34 | 441 |

## The odd/even adder's precharge wiring

Nets on a precharge pin (GIX or PIX): 20; of these, nets whose every load is a precharge pin: 0 (routed length 0.0 µm). Every net that reaches a GIX/PIX pin in the 8-bit adder also feeds an evaluation input, so the precharge wiring shares its nets and is measured two ways:

- routed length of the 20 nets that carry precharge pins: 604.5 µm of 2605 µm (upper bound);
- wiring the precharge pins add at this placement: rectilinear minimum spanning trees over each of those nets' placed pins, 596.6 µm with the precharge pins against 526.2 µm without, **70.5 µm added**.

## The matrix: trees x widths x styles (`make matrix`, `make release`)

One row per design routed from the netlist now in `build/adders/` (`make adder N= TREE= STYLE=` or `make matrix`); dies grown to the cells and pins by `pnr/adder/floorplan.mk`; critical paths as above (OpenSTA, SPEF).

| design | tree | n | style | instances | cell µm² | core µm² | utilisation | wirelength µm | router violations | kit DRC | kit LVS | netlist | typ ps | slow ps | ORFS + sign-off s (cores) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `ks8_dom` | Kogge-Stone | 8 | domino | 79 | 1230 | 11278 | 10.9 % | 2778 | 50 → 8 → 2 → 0 | 0 | match | intact | 941 | 1480 | 47 + 36 (2) | signed off |
| `ks8_d3l` | Kogge-Stone | 8 | D3L | 68 | 1455 | 11278 | 12.9 % | 2510 | 38 → 0 | 0 | match | intact | 1097 | 1790 | 51 + 38 (2) | signed off |
| `ks8_oe` | Kogge-Stone | 8 | odd/even | 68 | 1212 | 11278 | 10.8 % | 2605 | 50 → 2 → 0 | 0 | match | intact | 1068 | 1733 | 60 + 40 (2) | signed off |
| `bk8_dom` | Brent-Kung | 8 | domino | 68 | 994 | 11278 | 8.8 % | 2391 | 45 → 0 | 0 | match | intact | 1133 | 1775 | 58 + 48 (1) | signed off |
| `bk8_d3l` | Brent-Kung | 8 | D3L | 56 | 1172 | 11278 | 10.4 % | 2099 | 29 → 3 → 0 | 0 | match | intact | 1092 | 1743 | 55 + 45 (1) | signed off |
| `bk8_oe` | Brent-Kung | 8 | odd/even | 56 | 962 | 11278 | 8.5 % | 2153 | 37 → 3 → 0 | 0 | match | intact | 1039 | 1642 | 63 + 48 (1) | signed off |
| `hc8_dom` | Han-Carlson | 8 | domino | 70 | 1034 | 11278 | 9.2 % | 2418 | 43 → 8 → 3 → 0 | 0 | match | intact | 1050 | 1652 | 72 + 52 (1) | signed off |
| `hc8_d3l` | Han-Carlson | 8 | D3L | 58 | 1219 | 11278 | 10.8 % | 2254 | 34 → 0 | 0 | match | intact | 1119 | 1796 | 58 + 48 (1) | signed off |
| `hc8_oe` | Han-Carlson | 8 | odd/even | 58 | 1002 | 11278 | 8.9 % | 2205 | 34 → 11 → 0 | 0 | match | intact | 1027 | 1660 | 64 + 42 (1) | signed off |
| `ks16_dom` | Kogge-Stone | 16 | domino | 180 | 3017 | 16112 | 18.7 % | 7152 | 164 → 51 → 50 → 1 → 0 | 0 | match | intact | 1268 | 1985 | 189 + 58 (1) | signed off |
| `ks16_d3l` | Kogge-Stone | 16 | D3L | 164 | 3603 | 16112 | 22.4 % | 6109 | 68 → 4 → 0 | 0 | match | intact | 1411 | 2318 | 115 + 63 (1) | signed off |
| `ks16_oe` | Kogge-Stone | 16 | odd/even | 164 | 3041 | 16112 | 18.9 % | 6498 | 140 → 51 → 56 → 0 | 0 | match | intact | 1236 | 2001 | 140 + 61 (1) | signed off |
| `bk16_dom` | Brent-Kung | 16 | domino | 138 | 2105 | 16112 | 13.1 % | 5473 | 105 → 31 → 25 → 0 | 0 | match | intact | 1566 | 2450 | 107 + 56 (1) | signed off |
| `bk16_d3l` | Brent-Kung | 16 | D3L | 118 | 2518 | 16112 | 15.6 % | 4514 | 80 → 4 → 2 → 0 | 0 | match | intact | 1519 | 2417 | 81 + 52 (1) | signed off |
| `bk16_oe` | Brent-Kung | 16 | odd/even | 118 | 2072 | 16112 | 12.9 % | 4396 | 51 → 7 → 3 → 0 | 0 | match | intact | 1436 | 2266 | 73 + 73 (1) | signed off |
| `hc16_dom` | Han-Carlson | 16 | domino | 149 | 2341 | 16112 | 14.5 % | 5945 | 132 → 28 → 37 → 0 | 0 | match | intact | 1307 | 2051 | 145 + 54 (1) | signed off |
| `hc16_d3l` | Han-Carlson | 16 | D3L | 130 | 2801 | 16112 | 17.4 % | 4983 | 80 → 0 | 0 | match | intact | 1361 | 2226 | 82 + 48 (1) | signed off |
| `hc16_oe` | Han-Carlson | 16 | odd/even | 130 | 2322 | 16112 | 14.4 % | 5198 | 108 → 8 → 9 → 0 | 0 | match | intact | 1264 | 2004 | 85 + 52 (1) | signed off |
| `ks32_dom` | Kogge-Stone | 32 | domino | 409 | 7201 | 30613 | 23.5 % | 19280 | 492 → 194 → 158 → 0 | 0 | match | intact | 1721 | 2695 | 106 + 88 (2) | signed off |
| `ks32_d3l` | Kogge-Stone | 32 | D3L | 388 | 8655 | 30613 | 28.3 % | 16121 | 201 → 43 → 59 → 0 | 0 | match | intact | 1755 | 2905 | 62 + 62 (2) | signed off |
| `ks32_oe` | Kogge-Stone | 32 | odd/even | 388 | 7337 | 30613 | 24.0 % | 18041 | 479 → 233 → 221 → 0 | 0 | match | intact | 1691 | 2657 | 95 + 77 (2) | signed off |
| `bk32_dom` | Brent-Kung | 32 | domino | 269 | 4315 | 30613 | 14.1 % | 11859 | 237 → 67 → 95 → 0 | 0 | match | intact | 2288 | 3576 | 116 + 103 (2) | signed off |
| `bk32_d3l` | Brent-Kung | 32 | D3L | 244 | 5258 | 30613 | 17.2 % | 9199 | 127 → 2 → 0 | 0 | match | intact | 1957 | 3099 | 90 + 93 (2) | signed off |
| `bk32_oe` | Brent-Kung | 32 | odd/even | 244 | 4333 | 30613 | 14.1 % | 9386 | 133 → 14 → 7 → 0 | 0 | match | intact | 1865 | 2934 | 102 + 104 (2) | signed off |
| `hc32_dom` | Han-Carlson | 32 | domino | 312 | 5226 | 30613 | 17.1 % | 14425 | 443 → 178 → 216 → 0 | 0 | match | intact | 1694 | 2664 | 173 + 129 (2) | signed off |
| `hc32_d3l` | Han-Carlson | 32 | D3L | 290 | 6343 | 30613 | 20.7 % | 12137 | 168 → 24 → 8 → 0 | 0 | match | intact | 1739 | 2868 | 115 + 120 (2) | signed off |
| `hc32_oe` | Han-Carlson | 32 | odd/even | 290 | 5284 | 30613 | 17.3 % | 12756 | 294 → 89 → 47 → 0 | 0 | match | intact | 1606 | 2525 | 185 + 137 (2) | signed off |
| `ks8_static` | — | 8 | static (kit) | 38 | 466 | 11278 | 4.1 % | 1753 | 11 → 0 | 0 | match | intact | 898 | 1410 | 50 + 34 (2) | signed off |
| `ks16_static` | — | 16 | static (kit) | 84 | 1025 | 16112 | 6.4 % | 3534 | 38 → 4 → 3 → 0 | 0 | match | intact | 1258 | 1977 | 59 + 46 (1) | signed off |
| `ks32_static` | — | 32 | static (kit) | 178 | 2165 | 30613 | 7.1 % | 7348 | 83 → 10 → 3 → 0 | 0 | match | intact | 1672 | 2623 | 56 + 62 (2) | signed off |

## Damaged copies (the checks shown failing)

Each damage on a copy of the merged GDS; the kit's tools exit 0 either way, the verdicts are read from the lyrdb and lvsdb.

| design | damage | kit DRC | kit LVS |
|---|---|---|---|
| every-cell block | Metal3 wire of net B[0] cut at (47.77, 28.22)-(47.87, 28.42) µm | 1 (M3.b: 1) | mismatch |
| every-cell block | nets Q[10] and Q[2] shorted on Metal3 at (126.74, 30.72)-(126.94, 31.20) µm | 0 | mismatch |

## Settings (pnr/flow.mk, the same for every design)

Die `0 0 144.00 143.64`, core `18.72 18.90 125.28 124.74` µm (28 rows of 3.78 µm) for the 8-bit adders and the block (the other adders' dies grow from it, `pnr/adder/floorplan.mk`), placement density 0.60 (0.85 for the every-cell block, so kit cells land beside the project's), routing Metal2–Metal5, pins fixed by name (`pnr/pins.tcl`).  The generator's netlist is given as `SYNTH_NETLIST_FILES`; the flow may not change it (`DONT_BUFFER_PORTS`, `SKIP_BUFFER_REMOVAL`, `SKIP_INCREMENTAL_REPAIR`, `SKIP_CTS_REPAIR_TIMING`, `SKIP_REPAIR_TIE_FANOUT`, `SKIP_ANTENNA_REPAIR`, `GPL_TIMING_DRIVEN=0`) and the integrity check compares the routed database with it.  Fill: `sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8` (no decap: its devices are not in the schematic).

Sign-off on ORFS's merged `6_final.gds`: kit `run_drc.py --no_density`; kit `run_lvs.py --run_mode=deep` against a schematic assembled from the generator's Verilog, the project cells' Hdl21 LVS netlists and the kit's CDL (`wuprefix.pnr.schematic`).  Critical paths: OpenSTA with OpenROAD's extracted SPEF (one extraction, used at both corners), the project and kit Liberty at the corner, inputs driven by `sg13g2_buf_1` at time 0 (CLK too), outputs loaded by the D pin of `sg13g2_dfrbp_1`.  The domino adder's path starts at CLK and runs through its own four-stage clock tree (evaluation starts when CLK rises); the other adders' paths start at an operand.  Utilisation differs with the same die and placement density: the static adder's cells are an eighth of the dynamic adders'.

Routing (Metal2–Metal5 and vias; cells and power grid left out):

![domino](pnr_ks8_dom.png) ![D3L](pnr_ks8_d3l.png) ![odd/even](pnr_ks8_oe.png) ![static (kit)](pnr_ks8_static.png)
