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
| adders-16-32 | 16- and 32-bit Kogge–Stone adders in three styles routed, signed off and compared | 6 adders with rows in `reports/pnr.md` and `reports/compare.md` | routed and signed off on the pad-layout cells before the dense redraw (branch commit 0a72167: 0 router violations, kit DRC 0, LVS match, netlist intact; typ critical path ks16 dom/d3l/oe 1685/1695/1639 ps, ks32 2082/2132/1913 ps, static 1258/1672 ps); on the dense cells (branch wt-matrix, `make adder` on 2 cores, 2026-12-16) the four ks16 adders routed (0 router violations, kit DRC 0, LVS match) and compared in ngspice with their SPEF: evaluation dom/d3l/oe/static typ 1296/1174/1150/1243 ps, slow 2023/1850/1798/1949 ps, fast 868/782/769/838 ps; precharge typ dom/d3l/oe 719/1123/963 ps; energy per add typ 3.23/2.54/2.60/0.82 pJ (64 random + 8 delay vectors); those rows not committed (cells still changing); no 32-bit row measured; `reports/pnr.md` and `reports/compare.md` hold 8-bit rows only until `make matrix` runs on the final cells | `make matrix`, `make adder`, `reports/pnr.md`, `reports/compare.md` | 13, 15 |
| make-adder | `make adder N= TREE= STYLE=` builds one adder through netlist, checks, place and route with sign-off and its comparison row | target present, comparison row included | target complete on branch wt-matrix: `make adder N=16 TREE=ks STYLE=oe` checks, routes, signs off, then simulates its comparison row (`python -m wuprefix.compare --design ks16_oe`: typ/slow/fast, delay vectors checked on the netlist to reach every dot level and the longest precharge chain, 72 energy vectors, odd/even contention at typ: intact passes, fault caught) into `reports/compare_matrix.json` and the matrix section of `reports/compare.md`: 25 min on 2 cores, of which the row 20 min (ks16 dom 20 min, d3l 14 min, static 6 min in all); `make test` simulates bk16_oe's row at typ on the delay vectors (40 s); the row leaves the list when the full matrix has run on the final cells | `mk/adder.mk`, `make adder`, `src/wuprefix/compare/matrix.py` | 13, 15 |
| release-matrix | `make release` builds the whole matrix (trees x n x styles, static reference per n) and extends the reports | matrix built, `reports/pnr.md` and `reports/compare.md` extended | `make release` runs `make matrix` after its gate; `make matrix` routes every design, then runs every design's comparison row (COMPARE_JOBS ngspice processes) and rewrites the matrix section of `reports/compare.md`; all 30 designs routed and signed off on the pre-dense cells; on the dense cells only the 8-bit rows of `reports/pnr.md` and the four ks16 rows of branch wt-matrix (not committed); the comparison of the whole matrix not yet run: a 16-bit row costs 370-2440 s of ngspice (measured, static to odd/even), 8- and 32-bit rows not measured | `make matrix` (2026-12-16: 24 designs in 84 min on 2 cores, the 3 ks32 dynamic adders 50-66 min each on 1 core); `src/wuprefix/compare/matrix.py` | 13, 15 |
| drives | drive-2 and drive-4 variants of the critical-path cells (propagate cells, every dot operator, `wp_st_xor2_1`, input buffers), each laid out, LVS-clean, extracted, in Liberty at every corner and LEF | each variant present and clean | 19 of 32 (6 propagate, 20 dot, 2 XOR, 4 buffer variants): the ten dot operators and the three propagate cells at drive 2 (`wp_{dom,d3l}_{gg,gp}_2`, `wp_oe_{gg,gp}_{first,odd,even}_2`, `wp_{dom,d3l,oe}_p_2`; the propagate cells 5.28/9.60/4.80 µm wide against 3.36/6.24/4.32 µm at drive 1), `wp_st_xor2_{2,4}` and the input buffers `wp_st_buf_{2,4}`, `wp_st_bufdual_{2,4}` (single-height; area 1.00x/0.88x `sg13g2_buf_2`/`_4`, dual-rail 1.20x/1.25x), each laid out, kit DRC 0, LVS match, extracted, Liberty at three corners, LEF (`make layout-report` 2026-12-17: 42 cells, 0 failures); missing: the propagate cells at drive 4 `wp_{dom,d3l,oe}_p_4` and the dots at drive 4 (drafts in `sticks/drafts/` drawn for an earlier sweep's four pull-up copies, not in the catalogue; their pull-up is to be measured with drive-4 propagate cells in the chain, which drive 1's could not give: the D3L adder at drive 4 had no pull-up up to 12 µm meeting precharge <= evaluation; `wp_oe_gg_even_4` not drawn); measured at drive 2 (keeper 2x the drive-1 one, drive-2 propagate cells in the chains, `make size-drives`): pull-ups 2.6 µm (D3L) and 1.95 µm (odd/even), 8-bit chains 567/552 ps against 553/550 ps at drive 1 (634/677 ps with drive-1 propagate cells and the minimum keeper) | `src/wuprefix/cells.py`, `sticks/`, `reports/sizing.md`, `reports/layout.md` | 15, 16 |
