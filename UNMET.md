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
| devices-both-halves | transistors in both halves of the double-height template; kit-like Metal1 pins where the nets are, no pads in an empty half | 23 of 23 cells | 17 of 23: every dynamic cell and `wp_st_xor2_1` (no pads in any cell); the clock inverters `wp_dom_clkinv_{1,2,4,8}` and the buffers `wp_st_buf_1`, `wp_st_bufdual_1` are single-row, upper half without devices (their output would have to cross the VDD rail on a poly riser) | `sticks/*.stick` rows; `reports/cells_sheet.png` | 12 |
| lib-screen-corners | the arc-vector screen (`make arc-vectors`: every legal side-input state per arc, worst one characterised) run at every corner, not typ alone | typ, slow and fast screened | typ only; slow and fast use the typ-screened worst vector | `src/wuprefix/liberty/vectors.py`, `make arc-vectors` | 11 |
| lib-late-eval-arc | odd/even odd nodes: evaluation arcs (GIK, PIK, GKJ rising) also in the side-input state where the precharge inputs (GIX, PIX, depth m-2) arrive late, if the tree allows it, characterised and in the Liberty header | each legal state screened, worst kept, at three corners | odd cells' evaluation arcs are characterised with GIX/PIX settled only (`TABLE` in `src/wuprefix/liberty/vectors.py`) | `views/*.lib`, `src/wuprefix/liberty/vectors.py` | 11 |
| adders-16-32 | 16- and 32-bit Kogge–Stone adders in three styles routed, signed off and compared | 6 adders with rows in `reports/pnr.md` and `reports/compare.md` | routed and signed off on the pad-layout cells before the dense redraw (branch commit 0a72167: 0 router violations, kit DRC 0, LVS match, netlist intact; typ critical path ks16 dom/d3l/oe 1685/1695/1639 ps, ks32 2082/2132/1913 ps, static 1258/1672 ps); not yet re-run on the dense cells, so `reports/pnr.md` holds the 8-bit rows only; no rows in `reports/compare.md` (the comparison is 8-bit only) | `make matrix`, `reports/pnr.md` | 13, 15 |
| make-adder | `make adder N= TREE= STYLE=` builds one adder through netlist, checks, place and route with sign-off and its comparison row | target present, comparison row included | target present up to sign-off (`make adder N=16 TREE=ks STYLE=oe`: gate-level checks pass, 164 instances routed, 0 router violations, kit DRC 0, LVS match, 5 min on 2 cores); the comparison row is the `ADDER_COMPARE` hook, empty: `make compare` covers the four 8-bit adders only | `mk/adder.mk`, `make adder` | 13, 15 |
| release-matrix | `make release` builds the whole matrix (trees x n x styles, static reference per n) and extends the reports | matrix built, `reports/pnr.md` and `reports/compare.md` extended | `make release` runs `make matrix` after its gate: all 30 designs (27 dynamic, 3 static) routed and signed off on the pre-dense cells; on the dense cells only the 8-bit rows so far; `reports/compare.md` not extended beyond 8 bits | `make matrix` (2026-12-16: 24 designs in 84 min on 2 cores, the 3 ks32 dynamic adders 50-66 min each on 1 core) | 13, 15 |
| drives | drive-2 and drive-4 variants of the critical-path cells (propagate cells, every dot operator, `wp_st_xor2_1`, input buffers), each laid out, LVS-clean, extracted, in Liberty at every corner and LEF | each variant present and clean | 12 of 32 (6 propagate, 20 dot, 2 XOR, 4 buffer variants): the ten dot operators at drive 2 (`wp_{dom,d3l}_{gg,gp}_2`, `wp_oe_{gg,gp}_{first,odd,even}_2`) and `wp_st_xor2_{2,4}`, each laid out, kit DRC 0, LVS match, extracted, Liberty at three corners, LEF; missing: the propagate cells `wp_{dom,d3l,oe}_p_{2,4}` (no stick found whose XOR pull-up and pull-down route on one Metal1 layer), the dots at drive 4 (drafts that compile in `sticks/drafts/`, not in the catalogue: with drive-1 propagate cells the D3L adder built at drive 4 has no pull-up up to 12 µm meeting precharge <= evaluation, so they cannot be sized yet; `wp_oe_gg_even_4` not drawn), the input buffers (another worktree); measured at drive 2 with drive-1 propagate cells: pull-ups 3.7 µm (D3L) and 3.65 µm (odd/even), 8-bit chains 634/677 ps against 553/550 ps at drive 1 (uniform upsizing is slower while the propagate cells stay small) | `src/wuprefix/cells.py`, `sticks/`, `reports/sizing.md` | 15, 16 |
| drive-selection | generator picks each cell's drive by fan-out and wire load; `DRIVE=` forces a uniform drive | present | every logic cell at drive 1 | `src/wuprefix/tree/verilog.py` | 16 |
| front | `make front`: energy–delay fronts of each style and the static adder (kit drives 1, 2, 4), at least three sizings per style, typ and slow; `reports/front.md` with plot and the delay at which each dynamic style beats static in energy | >= 3 sizings per style | one sizing; evaluate (rising-input) path: domino 1.064 ns, D3L 1.061 ns, odd/even 0.973 ns against static 0.749 ns (1.30-1.42x slower) | OpenSTA on the generator's netlists (see above) | 16 |
