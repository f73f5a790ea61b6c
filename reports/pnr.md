# Place and route of the adders (ORFS, ihp-sg13g2)

Written by `make pnr` and `make matrix` (`wuprefix.pnr`).  The 8-bit adders and the every-cell block have ORFS design folders under `pnr/`; the other adders' folders are generated from `pnr/adder/`; results in `build/pnr/<design>/`.

| | domino | D3L | odd/even | static (kit) | every-cell block |
|---|---|---|---|---|---|
| instances (no fill) | 79 | 68 | 68 | 38 | 66 |
| core area (µm²) | 11278 | 11278 | 11278 | 11278 | 11278 |
| cell area (µm²) | 1230.2 | 1455.1 | 1212.0 | 466.3 | 2179.1 |
| utilisation | 10.9 % | 12.9 % | 10.8 % | 4.1 % | 19.3 % |
| #stdCellGenAp | 2502 | 2097 | 2080 | 927 | 1855 |
| #stdCellValidViaAp | 1444 | 1302 | 1196 | 538 | 1186 |
| #stdCellValidPlanarAp | 0 | 0 | 0 | 0 | 0 |
| #stdCellPinNoAp | 0 | 0 | 0 | 0 | 0 |
| #stdCellPinCnt | 300 | 235 | 259 | 125 | 253 |
| wirelength (µm) | 2778 | 2510 | 2605 | 1753 | 2738 |
|   on Metal1 | 0 | 0 | 0 | 0 | 0 |
|   on Metal2 | 948 | 825 | 901 | 282 | 1443 |
|   on Metal3 | 1804 | 1685 | 1703 | 1470 | 1295 |
|   on Metal4 | 25 | 0 | 0 | 0 | 0 |
|   on Metal5 | 0 | 0 | 0 | 0 | 0 |
| vias | 559 | 408 | 456 | 209 | 427 |
|   Via1 | 301 | 236 | 260 | 125 | 254 |
|   Via2 | 253 | 172 | 196 | 84 | 173 |
|   Via3 | 5 | 0 | 0 | 0 | 0 |
|   Via4 | 0 | 0 | 0 | 0 | 0 |
| router violations per iteration | 50 → 8 → 2 → 0 | 38 → 0 | 50 → 2 → 0 | 11 → 0 | 47 → 0 |
| antenna violations (router check) | 0 | 0 | 0 | 0 | 0 |
| netlist integrity | intact | intact | intact | intact | intact |
| row parity | correct | correct | correct | correct | correct |
| kit DRC, merged GDS | 0 | 0 | 0 | 0 | 0 |
| kit LVS, merged GDS | match | match | match | match | match |
| critical path typ | 941 ps (CLK → S[7]) | 1097 ps (A[4] → S[5]) | 1068 ps (B[4] → S[5]) | 898 ps (A[1] → S[7]) | — |
| critical path slow | 1480 ps (CLK → S[7]) | 1790 ps (A[4] → S[5]) | 1733 ps (B[4] → S[5]) | 1410 ps (A[1] → S[7]) | — |
| ORFS runtime (s, cores) | 94 (1) | 84 (1) | 85 (1) | 67 (1) | 115 (1) |
|   ORFS steps' own total (s) | 49 | 39 | 39 | 22 | 70 |
|   of which global route / detailed route (s) | 18 / 23 | 15 / 17 | 14 / 18 | 6 / 8 | 31 / 31 |
| sign-off runtime (s) | 42 | 43 | 44 | 42 | 182 |

## The odd/even adder's precharge wiring

Nets on a precharge pin (GIX or PIX): 20; of these, nets whose every load is a precharge pin: 0 (routed length 0.0 µm). Every net that reaches a GIX/PIX pin in the 8-bit adder also feeds an evaluation input, so the precharge wiring shares its nets and is measured two ways:

- routed length of the 20 nets that carry precharge pins: 604.5 µm of 2605 µm (upper bound);
- wiring the precharge pins add at this placement: rectilinear minimum spanning trees over each of those nets' placed pins, 596.6 µm with the precharge pins against 526.2 µm without, **70.5 µm added**.

## The matrix: trees x widths x styles (`make matrix`, `make release`)

One row per design routed from the netlist now in `build/adders/` (`make adder N= TREE= STYLE=` or `make matrix`); dies grown to the cells and pins by `pnr/adder/floorplan.mk`; critical paths as above (OpenSTA, SPEF).

| design | tree | n | style | instances | cell µm² | core µm² | utilisation | wirelength µm | router violations | kit DRC | kit LVS | netlist | typ ps | slow ps | ORFS + sign-off s (cores) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `ks8_dom` | Kogge-Stone | 8 | domino | 79 | 1230 | 11278 | 10.9 % | 2778 | 50 → 8 → 2 → 0 | 0 | match | intact | 941 | 1480 | 94 + 42 (1) | signed off |
| `ks8_d3l` | Kogge-Stone | 8 | D3L | 68 | 1455 | 11278 | 12.9 % | 2510 | 38 → 0 | 0 | match | intact | 1097 | 1790 | 84 + 43 (1) | signed off |
| `ks8_oe` | Kogge-Stone | 8 | odd/even | 68 | 1212 | 11278 | 10.8 % | 2605 | 50 → 2 → 0 | 0 | match | intact | 1068 | 1733 | 85 + 44 (1) | signed off |
| `ks8_static` | — | 8 | static (kit) | 38 | 466 | 11278 | 4.1 % | 1753 | 11 → 0 | 0 | match | intact | 898 | 1410 | 67 + 42 (1) | signed off |

Not routed in this build: `bk8_dom`, `bk8_d3l`, `bk8_oe`, `hc8_dom`, `hc8_d3l`, `hc8_oe`, `ks16_dom`, `ks16_d3l`, `ks16_oe`, `bk16_dom`, `bk16_d3l`, `bk16_oe`, `hc16_dom`, `hc16_d3l`, `hc16_oe`, `ks32_dom`, `ks32_d3l`, `ks32_oe`, `bk32_dom`, `bk32_d3l`, `bk32_oe`, `hc32_dom`, `hc32_d3l`, `hc32_oe`, `ks16_static`, `ks32_static`.

## Damaged copies (the checks shown failing)

Each damage on a copy of the merged GDS; the kit's tools exit 0 either way, the verdicts are read from the lyrdb and lvsdb.

| design | damage | kit DRC | kit LVS |
|---|---|---|---|
| every-cell block | Metal3 wire of net B[0] cut at (48.40, 28.22)-(48.50, 28.42) µm | 1 (M3.b: 1) | mismatch |
| every-cell block | nets CLK and RST_N shorted on Metal3 at (72.14, 24.48)-(72.34, 24.96) µm | 0 | mismatch |

## Settings (pnr/flow.mk, the same for every design)

Die `0 0 144.00 143.64`, core `18.72 18.90 125.28 124.74` µm (28 rows of 3.78 µm) for the 8-bit adders and the block (the other adders' dies grow from it, `pnr/adder/floorplan.mk`), placement density 0.60 (0.85 for the every-cell block, so kit cells land beside the project's), routing Metal2–Metal5, pins fixed by name (`pnr/pins.tcl`).  The generator's netlist is given as `SYNTH_NETLIST_FILES`; the flow may not change it (`DONT_BUFFER_PORTS`, `SKIP_BUFFER_REMOVAL`, `SKIP_INCREMENTAL_REPAIR`, `SKIP_CTS_REPAIR_TIMING`, `SKIP_REPAIR_TIE_FANOUT`, `SKIP_ANTENNA_REPAIR`, `GPL_TIMING_DRIVEN=0`) and the integrity check compares the routed database with it.  Fill: `sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8` (no decap: its devices are not in the schematic).

Sign-off on ORFS's merged `6_final.gds`: kit `run_drc.py --no_density`; kit `run_lvs.py --run_mode=deep` against a schematic assembled from the generator's Verilog, the project cells' Hdl21 LVS netlists and the kit's CDL (`wuprefix.pnr.schematic`).  Critical paths: OpenSTA with OpenROAD's extracted SPEF (one extraction, used at both corners), the project and kit Liberty at the corner, inputs driven by `sg13g2_buf_1` at time 0 (CLK too), outputs loaded by the D pin of `sg13g2_dfrbp_1`.  The domino adder's path starts at CLK and runs through its own four-stage clock tree (evaluation starts when CLK rises); the other adders' paths start at an operand.  Utilisation differs with the same die and placement density: the static adder's cells are an eighth of the dynamic adders'.

Routing (Metal2–Metal5 and vias; cells and power grid left out):

![domino](pnr_ks8_dom.png) ![D3L](pnr_ks8_d3l.png) ![odd/even](pnr_ks8_oe.png) ![static (kit)](pnr_ks8_static.png)
