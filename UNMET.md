# Unmet figures

Every figure the project has not met and every row, cell and fault of the specification (the
library's and the driver spec's) that is not built yet: one list, printed by `.ci/run` at the end of
every run (`python3 -m taperloop.unmet`). `make release` refuses while it holds a row. Each row is
held to a probe in the tests (`tests/test_unmet.py`; the block's and the loop's in
`tests/test_block.py` and `tests/test_loop.py`): a row whose figure is unmet must be here, a row
whose figure is met must not be. A row leaves the list together with the test that shows its figure
met.

| id | what | target | measured now | evidence |
|---|---|---|---|---|
| drv-200f-10n-cv | 200 fF at 10 ns +-30 % from 100 MOhm (use cases 1 and 3): no cross-domain driver. The sizer holds W_p = 2.8 W_n and one L per stage | a cross-domain driver whose extracted output lies in 7-13 ns at tt/ss x -40/27/125 C | sizer refuses; closest 2-/3-stage hv tails span 7.05-13.16 ns (1.87 x where 1.86 x is allowed) | `tests/test_size.py`, `reports/drivers.md` |
| inv-esc-light-load | the inverter model's E_sc on extracted inverters it was not fitted on, at light loads (below 15 fF per unit W/L) | within 20 % of the stage's transition energy at every load (tt 27 C, 0.2 ns input), as at the heavier loads | 3 of 9 light-load points past 20 %, worst 23.7 % (lv W 0.45 um L 0.25 um, 0.54 fF) | `tests/test_models.py` |
| lvs-unused-rail | a template rail that a cell's devices do not use is checked by nothing: the kit LVS compares only nets that reach a device, and no other check follows the rail through the cell | every rail of the template (VDD, VDDH, VSS) shown continuous through every cell, so a cut VDDH track in an lv cell fails | not compared: VDDH in tl_lv_inv_1, VDD in tl_hv_inv_1 (the lvsdb pairs neither net) | `tests/test_lvs_damage.py` |
| drv-10meg-5p-1n-hv-loop | the single-3.3 V loop of 10 MOhm, 5 pF at 1 ns ends at its iteration limit (it converged in 5 iterations before identical parallel fingers were folded for simulation: the folded netlist moves extracted figures by about 1e-4, and this loop, whose output sits at the window's top at ss 125 C, now swings across it) | converged within the limit | iteration limit reached (10): output rise 1.312 ns above the window 0.7-1.3 ns at ss 125 C, one hv stage's fall past its window | `reports/drivers.md` |
| drv-200f-10n-hv-loop | the single-3.3 V loop of 200 fF at 10 ns ends at its iteration limit | converged within the limit | iteration limit reached (10), extracted output a few % out at one end | `reports/drivers.md` |
| io-pad-drivers | drivers sized for `sg13g2_io` pads (next release) | a generated driver sized for and checked against an sg13g2_io pad | not built | `README.md` |
| ls-monte-carlo | Monte Carlo on the level shifters (next release) | yield at tt/ss/ff x 3 T with fixed seeds, `reports/montecarlo.md` | not built | not built (no `taperloop mc`) |
| inv4-delay | `tl_lv_inv_4` slower than `sg13g2_inv_4` after extraction | no slower than the kit cell (50 ps input, 100 fF) | 257 ps against 100 ps (Liberty tt 27 C / typ 25 C); extracted 256.9 against 88.1 ps | `reports/kit_compare.md`, `lib/tl_tt_27C.lib` |
| buf2-delay | `tl_lv_buf_2` slower than `sg13g2_buf_2` and `sg13g2_buf_4` | no slower than the kit cell of the same name (50 ps input, 100 fF) | 414 ps against 207 ps (buf_2) and 157 ps (buf_4) | `reports/kit_compare.md`, `lib/tl_tt_27C.lib` |
| lv-drives | lv drive strengths that match their names: `tl_lv_inv_8` and `tl_lv_buf_4` not built | both in the library, drive within +-15 % of the kit namesake | not built | not built (neither in `taperloop/cells/__init__.py`) |
| kit-compare-same-name | every lv cell beside the kit cell of the same function and drive | `reports/kit_compare.md` compares each lv cell with its kit namesake | tl_lv_inv_1, tl_lv_inv_2 not compared; tl_lv_buf_2 compared with sg13g2_buf_4 | `reports/kit_compare.md` |
| ls-cc-area | `tl_ls_up_cc` area against `sg13g2_LevelUp` | at most 1/3 of the kit cell's bounding box (31.7 um2) | 79.8 um2 = 0.84 x (95.2 um2); an 8-site core does not flip at ss -40 C 1.08/3.0 V | `reports/shifters.md`, `tests/test_shifters.py` |
| ls-cc-speed | `tl_ls_up_cc` speed against `sg13g2_LevelUp` | mean delay no slower than the kit cell (tt 27 C, 50 fF) | 952 ps against 824 ps | `reports/shifters.md` |
| ls-balance-cm | `tl_ls_up_cm` output rise and fall apart (the cross-coupled core's beta fit does not describe a current-mirror shifter; its output inverter is 2.05 P/N where 3.3 V inverters balance near 2.8) | Y rise and fall within 10 % of each other at tt/ss x -40/27/125 C (100 ps input, 50 fF) | 23.8-35.5 %, rise the slower everywhere; worst ss -40 C 788 / 551 ps | `tests/test_ls_balance.py` |
| ls-balance-iso | `tl_ls_up_iso` output rise and fall apart (its latch node rises 1.2-2.3 x slower than it falls; sized with the cross-coupled core's fixed sizes, outside the beta fit's family) | Y rise and fall within 10 % of each other at tt/ss x -40/27/125 C (100 ps input, 50 fF) | 1.6-25.9 %; worst ss -40 C 869 / 670 ps | `tests/test_ls_balance.py` |
| pvt-liberty | no Liberty at the kit's PVT corners (typ 1.2/3.3 V 25 C, slow 1.08/3.0 V 125 C, fast ff 1.32/3.6 V -40 C); `taperloop size` writes a driver's Liberty at tt 27 C only | the three kit-corner files for the library and every generated driver | 6 files (tt/ss x -40/27/125 C at nominal supplies) | not built (no kit-corner file in `lib/`) |
| block-fast-corner | the block's fast corner is tt -40 C, not a fast corner: its hold check means nothing | ADDITIONAL_FAST_LIBS an ff Liberty | `ADDITIONAL_FAST_LIBS` = tl_tt_m40C.lib | `tests/cases/block/config.mk` |
| block-repair-off | in the routed block the resizer's buffering and timing repair are off (it does not know the two supply domains) | repair on, with our cells usable and domains respected | SKIP_INCREMENTAL_REPAIR, SKIP_CTS_REPAIR_TIMING, SKIP_LAST_GASP = 1; our cells dont_use | `tests/cases/block/config.mk` |
| block-fillers | the fillers' widths let `tl_hv_decap_4` and `tl_fill_4` go unplaced in the block | every filler master placed | both unplaced (one master per width: three 1.92 um fillers) | `tests/test_block.py` |
| liberty-internal-power | internal power written otherwise than the kit writes it: the output-falling edge keeps a negative energy | every internal-power entry >= 0, split as the kit splits it | 370 negative entries in tl_tt_27C.lib (e.g. tl_lv_inv_4 fall_power) | `lib/tl_tt_27C.lib` |
| liberty-xcheck | every Liberty entry type cross-checked by an independent simulation | each entry type (delays, transitions, powers, pin capacitance, leakage) within a stated tolerance | only one off-grid arc per cell re-simulated (timing tables) | `tests/test_char.py` |
| gates-registry | every gate shown to bite just past its limit (one registry, a case just past each side) | `taperloop/gates.py` and its just-past cases | limits spread over the checks; most gates shown on gross faults only | not built (no registry of gates in `taperloop/`) |
| block-spec | the block's SDC, derates, limits and corner-RC pairs compared with a stated spec | `tests/cases/block/spec.*` and a test | no spec file | `tests/cases/block/constraint.sdc` (no spec beside it) |
| lef-antenna | LEF without antenna data | ANTENNAGATEAREA / ANTENNADIFFAREA on every pin, re-derived by a test | none | `lib/tl.lef` |
| licence-version | no licence, no `taperloop --version` | LICENSE (compatible with the kit's Apache-2.0), `--version` | neither | not built |
| progress-quiet | long runs print nothing until done (`taperloop cells`, `fit`, `drivers`) | progress lines on stderr, `-q` to silence them | none | not built (no `-q` in `taperloop/cli.py`) |
| report-churn | committed reports hold run times, so every run dirties the tree | reports hold only what changes with the design (run times only in `reports/bench.md` and `reports/bench_ci.md`) | `reports/cells.md` (the DRC sheet's 18.5 s, an `LVS s` column, the abutment array's 76.4 s, the library's 82.5 s), `reports/kit_compare.md` (its run time, 0 s from cache), `reports/shifters.md` (its run time, 1 s from cache) | `reports/cells.md`, `reports/kit_compare.md`, `reports/shifters.md` |

## Notes on the rows (the evidence, as measured)

- **200 fF at 10 ns +-30 % has no cross-domain driver** (the driver spec's cases,
  `tests/cases/drivers.csv`: blocked on this one case of 16). A 10 ns edge on 200 fF needs a weak
  last stage, and a longer L makes a stage weaker but spreads its transition more over tt/ss x
  -40..125 C (a minimum hv stage, measured: L 0.6 um 1.82 x, 0.9 um 2.0 x, 1.2 um 2.15 x; the window
  allows 1.86 x). The stage before it cannot slow its input enough to pull the spread back: a
  simulated sweep of two-stage hv tails (stage A 0.30 um at L 0.45-8 um driving stage B 0.30 um at L
  0.6-1.2 um on 200 fF) finds none whose rise and fall lie in 7-13 ns at all six points; the closest
  (L 8 / 0.9 um) spans 6.2-11.6 ns (1.86 x). Three-stage tails with a 10 um long middle stage come
  no closer: 7.05-13.16 ns (1.87 x) at L 0.45 / 10 / 1.0 um (`tests/test_size.py`, with a positive
  control on a 4-8 ns band). A design with zero margin to the window's edges would still have to
  survive extraction and the loop. The sizer refuses the case with an error. The single-3.3 V
  driver's sizing meets it from the 100 MOhm source (an R C edge does not spread), but its loop ends
  at the limit, its extracted output a few % out at one end.
- **The library specification's level-shifter figures not reached (blocked by the template)**:
  `tl_ls_up_cc` is 79.8 um2 = 0.84 x `sg13g2_LevelUp`'s bounding box, where the library's
  specification allows at most 1/3 (31.7 um2, i.e. 8 sites), and slower (952 vs 824 ps mean delay,
  50 fF, tt 27 C). In 8 sites the 3.3 V NMOS window (0.60 um tall) holds one finger per pull-down;
  that core, as a schematic without wiring and even with pull-ups longer than would fit (W 0.30, L
  1.0 um), does not flip at ss -40 C on 1.08 V / 3.0 V, where the library's specification has every
  shifter flip (every corner at -40, 27 and 125 C, at 1.2 V / 3.3 V and 1.08 V / 3.0 V:
  `tests/test_shifters.py`), and takes 1.79 ns at tt 27 C against the kit's 0.83 ns
  (`reports/shifters.md`; test). "A third of the area and faster" cannot both hold in this template.
- `tl_lv_inv_4` delay against `sg13g2_inv_4` (the library's specification: no slower than the kit
  cell): the 3-site area cap leaves one lv finger under the row's 3.3 V half (see
  reports/kit_compare.md).
- The inverter models are fitted at fixed W_p/W_n (lv 2.1, hv 2.8) and at the characterised gate
  lengths only; the grid's characterisation (`taperloop fit`, about 85 min on 8 cores as recorded with
  commit ff420ac, 2026-12-16) is not rerun in CI: CI checks
  the committed fits against fresh extracted simulations of cells that were not in the grid.
- In the routed block the resizer's buffering and timing repair are off (it does not know the two
  supply domains); our fillers' widths let `tl_hv_decap_4` and `tl_fill_4` go unplaced.
