# Not yet met

Every figure or requirement the project has promised (README, open issues)
and not yet met, one row each.  `.ci/run` prints this file after the tests;
`make release` refuses while the table below holds a row and names the rows.
A row leaves the table only in the commit that makes its check pass, and the
commit says which check that is.  Nothing is skipped in `make test` instead:
what is not met is here.

Format (read by `wuprefix.unmet`): one Markdown table with the columns below;
`id` is short, unique and stable, so a commit can name the row it removes.
"Measured" is what the project measures today, with where and how; "none"
means the check or target does not exist yet.  OpenSTA figures: typ Liberty
files of the project and the kit, 30 ps input transition, 1.55 fF on every
output, unrouted, measured 2026-12 for this list.

| id | what | required | measured | where measured | issue |
|---|---|---|---|---|---|
| area-library | total area of the 23 library cells, same cells and widths | <= 600 µm² | 1190.25 µm² (205 transistors, 0.17 per µm²; kit logic cells 0.55-0.69) | LEF `SIZE` of `views/*/*.lef`; `reports/layout.md` | 12 |
| area-kit-ratio | every cell with a kit counterpart at most 2.0x the kit cell's area | <= 2.0x each | `wp_st_xor2_1` 6.25x, `wp_dom_g_1` 5.60x, `wp_d3l_g_1` 4.80x, `wp_dom_clkinv_1` 4.67x, `wp_oe_g_1` 4.40x, `wp_st_buf_1` 4.00x, `wp_dom_clkinv_2` 4.00x, `wp_dom_clkinv_4` 3.67x, `wp_dom_clkinv_8` 3.40x | `reports/views.md` | 12 |
| devices-both-halves | transistors in both halves of the double-height template; kit-like Metal1 pins where the nets are, no pads in an empty half | 23 of 23 cells | 3 of 23 (`wp_dom_gg_1`, `wp_dom_p_1`, `wp_oe_gg_even_1`: output inverter and keeper above) | `sticks/*.stick` upper rows; `reports/cells_sheet.png` | 12 |
| access-router-model | pin-access check that models the router (via centre on the pin, enclosure legal against other nets); kit `inv_1`, `nand2_1`, `a21o_1` as controls; a boxed-in pin as damage | kit controls pass, damage caught, >= 2 points per pin | the checker demands the whole Via1 enclosure inside the pin: kit pins get 0 points | `src/wuprefix/verify/access.py` | 12 |
| access-openroad | OpenROAD `pin_access` on every cell, every x-phase, R0 and MX, in `make test` | `#stdCellPinNoAp` = 0 | not run | `make test` (to come) | 12 |
| layout-density-report | `reports/layout.md` gives per cell its width in sites, transistors per µm² and ratio to its kit counterpart | columns present | width in µm and area only | `reports/layout.md`, `make layout-report` | 12 |
| compare-8bit | `make compare`: the four routed 8-bit adders simulated in ngspice with cell and routing parasitics, typ, slow and fast: evaluation and precharge delay, energy per add (clock tree apart), E·D, leakage, area; `reports/compare.md` with the paper's tables, a plot and a verdict | report from measured runs, every figure from the run | no target, no report | `make compare` (to come) | 13 |
| compare-64bit-path | the 64-bit critical path of the three dynamic styles, extracted cells and routed-wire estimate, at three corners | 6-versus-3 precharge chain shown in delays | gate level only: precharge chain 6 (D3L) vs 3 (odd/even) levels, no delays | `reports/logic.md` | 13 |
| compare-contention-adder | even-node contention in the routed odd/even adder, with the planted missing-NMOS fault failing | pull-up current <= keeper level at every even node | lone cells only (`reports/contention.md`) | `make compare` (to come) | 13 |
| adders-16-32 | 16- and 32-bit Kogge–Stone adders in three styles routed, signed off and compared | 6 adders with rows in `reports/pnr.md` and `reports/compare.md` | routed and signed off, rows in `reports/pnr.md` (0 router violations, kit DRC 0, LVS match, netlist intact; typ critical path ks16 dom/d3l/oe 1685/1695/1639 ps, ks32 2082/2132/1913 ps, static 1258/1672 ps); no rows in `reports/compare.md` (no `make compare`) | `make matrix`, `reports/pnr.md` | 13, 15 |
| make-adder | `make adder N= TREE= STYLE=` builds one adder through netlist, checks, place and route with sign-off and its comparison row | target present, comparison row included | target present up to sign-off (`make adder N=16 TREE=ks STYLE=oe`: gate-level checks pass, 164 instances routed, 0 router violations, kit DRC 0, LVS match, 5 min on 2 cores); the comparison row is the `ADDER_COMPARE` hook, empty until `make compare` lands | `mk/adder.mk`, `make adder` | 13, 15 |
| release-matrix | `make release` builds the whole matrix (trees x n x styles, static reference per n) and extends the reports | matrix built, `reports/pnr.md` and `reports/compare.md` extended | `make release` runs `make matrix` after its gate: all 30 designs (27 dynamic, 3 static) routed and signed off, matrix table in `reports/pnr.md`; `reports/compare.md` not extended (no `make compare`) | `make matrix` (2026-12-16: 24 designs in 84 min on 2 cores, the 3 ks32 dynamic adders 50-66 min each on 1 core) | 13, 15 |
| drives | drive-2 and drive-4 variants of the critical-path cells (propagate cells, every dot operator, `wp_st_xor2_1`, input buffers), each laid out, LVS-clean, extracted, in Liberty at every corner and LEF | each variant present and clean | drive 1 only (drives 1-8 exist for `wp_dom_clkinv_*` alone) | `src/wuprefix/cells.py`, `sticks/` | 15, 16 |
| drive-selection | generator picks each cell's drive by fan-out and wire load; `DRIVE=` forces a uniform drive | present | every logic cell at drive 1 | `src/wuprefix/tree/verilog.py` | 16 |
| front | `make front`: energy–delay fronts of each style and the static adder (kit drives 1, 2, 4), at least three sizings per style, typ and slow; `reports/front.md` with plot and the delay at which each dynamic style beats static in energy | >= 3 sizings per style | one sizing; evaluate (rising-input) path: domino 1.064 ns, D3L 1.061 ns, odd/even 0.973 ns against static 0.749 ns (1.30-1.42x slower) | OpenSTA on the generator's netlists (see above) | 16 |
