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
| lib-state-envelope | an arc with several legal side-input states holds, at every table point, the delay of its slowest legal state (a signoff worst case), not only that of the one state slowest over the screen's three grid points | every table point within 2 % of the slowest legal state, at three corners | the per-corner worst state (largest delay summed over grid points (1,1), (3,3), (5,5)) is slower than the others on that sum, but not at every point: at typ, largest slew (2.51 ns) and smallest load, the tables of the odd/even and D3L precharge arcs are 63-121 ps under another legal state (`wp_oe_gg_odd_1` PIX->G fall 348.8 ps with GIK, GKJ early; 469.6 ps with GIK, PIK, GKJ falling with PIX; `wp_d3l_g_1` A->G fall 173.3 against 248.2 ps with B falling with A); evaluate arcs up to 19 ps; slow and fast up to 18 ps (fast picks the falling-with states, which are the slow ones at large slews) | every legal state of the 24 multi-state arcs re-simulated at 21 points (7 slews x load indices 0, 3, 6) per corner with `liberty.characterise.simulate_points`, compared with the state in `TABLE` (ad hoc, 6 min on 2 cores; not yet a check) | 11 |
| adders-16-32 | 16- and 32-bit Kogge–Stone adders in three styles routed, signed off and compared | 6 adders with rows in `reports/pnr.md` and `reports/compare.md` | routed and signed off on the pad-layout cells before the dense redraw (branch commit 0a72167: 0 router violations, kit DRC 0, LVS match, netlist intact; typ critical path ks16 dom/d3l/oe 1685/1695/1639 ps, ks32 2082/2132/1913 ps, static 1258/1672 ps); not yet re-run on the dense cells, so `reports/pnr.md` holds the 8-bit rows only; no rows in `reports/compare.md` (the comparison is 8-bit only) | `make matrix`, `reports/pnr.md` | 13, 15 |
| make-adder | `make adder N= TREE= STYLE=` builds one adder through netlist, checks, place and route with sign-off and its comparison row | target present, comparison row included | target present up to sign-off (`make adder N=16 TREE=ks STYLE=oe`: gate-level checks pass, 164 instances routed, 0 router violations, kit DRC 0, LVS match, 5 min on 2 cores); the comparison row is the `ADDER_COMPARE` hook, empty: `make compare` covers the four 8-bit adders only | `mk/adder.mk`, `make adder` | 13, 15 |
| release-matrix | `make release` builds the whole matrix (trees x n x styles, static reference per n) and extends the reports | matrix built, `reports/pnr.md` and `reports/compare.md` extended | `make release` runs `make matrix` after its gate: all 30 designs (27 dynamic, 3 static) routed and signed off on the pre-dense cells; on the dense cells only the 8-bit rows so far; `reports/compare.md` not extended beyond 8 bits | `make matrix` (2026-12-16: 24 designs in 84 min on 2 cores, the 3 ks32 dynamic adders 50-66 min each on 1 core) | 13, 15 |
| drives | drive-2 and drive-4 variants of the critical-path cells (propagate cells, every dot operator, `wp_st_xor2_1`, input buffers), each laid out, LVS-clean, extracted, in Liberty at every corner and LEF | each variant present and clean | input buffers done: `wp_st_buf_{2,4}` and `wp_st_bufdual_{2,4}` single-height, kit DRC 0, LVS match, no kit copy, pin access, extracted truth tables at typ/slow/fast, Liberty at the three corners, LEF (area 1.00x/0.88x `sg13g2_buf_2`/`_4`, dual-rail 1.20x/1.25x; typ X delay at 0.174 ns, 39 fF, rise/fall: buf 222/198, 178/178, 176/191 ps for drives 1, 2, 4; bufdual 390/431, 248/270, 176/190 ps with XN loaded too); propagate cells, dot operators and `wp_st_xor2_1` still drive 1 only (drives 1-8 exist for `wp_dom_clkinv_*`) | `src/wuprefix/cells.py`, `sticks/`, `reports/layout.md`, `reports/views.md` | 15, 16 |
| drive-selection | generator picks each cell's drive by fan-out and wire load; `DRIVE=` forces a uniform drive | present | every logic cell at drive 1 | `src/wuprefix/tree/verilog.py` | 16 |
| front | `make front`: energy–delay fronts of each style and the static adder (kit drives 1, 2, 4), at least three sizings per style, typ and slow; `reports/front.md` with plot and the delay at which each dynamic style beats static in energy | >= 3 sizings per style | one sizing; evaluate (rising-input) path: domino 1.064 ns, D3L 1.061 ns, odd/even 0.973 ns against static 0.749 ns (1.30-1.42x slower) | OpenSTA on the generator's netlists (see above) | 16 |
