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
| release-matrix | `make release` builds the whole matrix (trees x n x styles, static reference per n) and extends the reports | `make release` run from a clean clone, matrix built, `reports/pnr.md` and `reports/compare.md` extended | the whole matrix built, signed off and compared by `make matrix`'s two steps run design by design (2026-12-17: `wuprefix.pnr.adder.run` on all 30 designs, every one signed off: 0 router violations, kit DRC 0, LVS match, netlist intact; then `python -m wuprefix.compare --design` on each, 30 rows in `reports/compare_matrix.json`, 0 failures, the matrix sections of `reports/pnr.md` and `reports/compare.md` written from them); `make release` itself not yet run: it refuses while this list holds `drives` | `make release`, `make matrix`; `src/wuprefix/pnr/matrix.py`, `src/wuprefix/compare/matrix.py` | 15 |
| drives | drive-2 and drive-4 variants of the critical-path cells (propagate cells, every dot operator, `wp_st_xor2_1`, input buffers), each laid out, LVS-clean, extracted, in Liberty at every corner and LEF | each variant present and clean | 19 of 32 (6 propagate, 20 dot, 2 XOR, 4 buffer variants): the ten dot operators and the three propagate cells at drive 2 (`wp_{dom,d3l}_{gg,gp}_2`, `wp_oe_{gg,gp}_{first,odd,even}_2`, `wp_{dom,d3l,oe}_p_2`; the propagate cells 5.28/9.60/4.80 µm wide against 3.36/6.24/4.32 µm at drive 1), `wp_st_xor2_{2,4}` and the input buffers `wp_st_buf_{2,4}`, `wp_st_bufdual_{2,4}` (single-height; area 1.00x/0.88x `sg13g2_buf_2`/`_4`, dual-rail 1.20x/1.25x), each laid out, kit DRC 0, LVS match, extracted, Liberty at three corners, LEF (`make layout-report` 2026-12-17: 42 cells, 0 failures); missing: the propagate cells at drive 4 `wp_{dom,d3l,oe}_p_4` and the dots at drive 4 (drafts in `sticks/drafts/` drawn for an earlier sweep's four pull-up copies, not in the catalogue; their pull-up is to be measured with drive-4 propagate cells in the chain, which drive 1's could not give: the D3L adder at drive 4 had no pull-up up to 12 µm meeting precharge <= evaluation; `wp_oe_gg_even_4` not drawn); measured at drive 2 (keeper 2x the drive-1 one, drive-2 propagate cells in the chains, `make size-drives`): pull-ups 2.6 µm (D3L) and 1.95 µm (odd/even), 8-bit chains 567/552 ps against 553/550 ps at drive 1 (634/677 ps with drive-1 propagate cells and the minimum keeper) | `src/wuprefix/cells.py`, `sticks/`, `reports/sizing.md`, `reports/layout.md` | 15, 16 |
