# ig-taperloop

An energy-optimised, closed-loop gate-driver sizer and a row library for the IHP SG13G2 open
process. Give it a source resistance, a load and a 10-90 % output transition with a window; it
sizes a cross-domain driver (1.2 V `sg13_lv` inverters, a cross-coupled level shifter, 3.3 V
`sg13_hv` inverters) for least dynamic + short-circuit energy with models refitted from our own
extracted cells, draws it as a row cell with our own PCells, signs it off with the kit's DRC and
LVS, and writes GDS, CDL, LEF, Liberty and a report. `taperloop loop` then extracts the drawn
driver, simulates it whole, refits the models with what the layout showed and resizes until the
sizes stop changing.

## Set-up on a fresh machine (kind `chip`)

Make a driver (the main job: the closed loop, which hands over the converged driver; `RS`, `CL`,
`TAU`, `WINDOW` default to 100meg, 1p, 2n, 30%; `POLARITY` to either):

    make driver RS=100meg CL=1p TAU=2n WINDOW=30% [POLARITY=inverting|non-inverting]

It runs `taperloop loop` into `build/runs/<cell>/` (or `DRIVER_OUT=DIR`) and exits 1 unless the loop
converged and the cell passed the kit DRC and LVS. A fast model estimate of the same spec (sized by
the models, drawn and signed off, never extracted): `make size` (same variables, into
`build/runs/size/`).

Run the tests (what `.ci/run` calls):

    make test

`.ci/run` (what CI runs) first `apt-get install`s any Debian-packaged tool the project calls that
is missing (`python3 -m taperloop.tools` lists them: ngspice, netgen-lvs, klayout, opensta,
yosys; Magic and OpenROAD are not packaged and come with the machine's EDA tools and
`$FLOW_HOME`), then runs `make test` with `HOME` set to a fresh empty folder, and ends with the
table of checks and the unmet list (`UNMET.md`) with its row count, pass or fail. A test that
needs a missing tool fails naming it and how CI installs it; nothing is skipped.

Both create `.venv/` (PyPI: klayout, numpy, scipy, matplotlib, pytest, pytest-xdist) and `.venv-pex/`
(klayout-pex 0.6.12 on pyenv's Python 3.12), then run. They use the kit and tools where they lie:
`$PDK_ROOT/ihp-sg13g2`, `$PYTHON_EXE` (the kit's `run_drc.py` / `run_lvs.py`), `$FLOW_HOME`
(OpenROAD-flow-scripts), `ngspice`, `openroad`, `sta` on PATH.

`make driver` leaves in its folder the loop's log (`loop.csv`, `loop.png`, `loop.json`, every
iteration's fits) and the driver it converged on: `<cell>.gds`, `<cell>.cdl`, `<cell>.lef`,
`<cell>.v` (power pins VDD, VDDH, VSS under `` `ifdef USE_POWER_PINS ``, as the library's `lib/tl.v`),
`<cell>_nopg.v` (the same module without power pins), Liberty at every point the library ships,
`<cell>_<corner>_<T>.lib` for tt/ss x -40/27/125 C (named as `lib/tl_<corner>_<T>.lib`; input
slews: a logic cell's 50 ps edge, the driver's real input edge through R_s rounded up, and twice
that; loads C_L / 2, C_L, 2 C_L: 18 decks, one per point and slew, run in parallel with the kit
sign-off; from empty caches on this 8-core machine, shared: 11.8 s for the 1 MOhm, 0.5 pF driver and
129 s for the 100 MOhm, 5 pF one, as recorded with commit 0b63469, 2026-12-17, before parallel
fingers were folded for simulation; the command of that run not recorded), the kit DRC / LVS run
of the cell in its tap row (`signoff/`), and `report.md` / `report.json`: the extracted figures
beside the model's (output rise and fall at
the six points, energy per transition and as a multiple of C_L V_DDH^2/2, delay, area, input
edge), polarity, iterations, status, the sign-off verdict and the design. A loop that does not
converge (iteration limit, no design under the refitted models, incomplete evidence) leaves its
log, its last cell (`<cell>.gds`, `<cell>.cdl`) and the report, whose first line and `status`
say NOT CONVERGED and why; no Liberty, LEF or Verilog. `make size` writes into `build/runs/size/`:
`report.md`, `report.json`, `<cell>.gds`, `.cdl`, `.lef`, `.lib` (tt 27 C) and the sign-off run.

## Commands (`.venv/bin/taperloop ...`)

| command | what |
|---|---|
| `loop --rs R --cl C --tau T --window W [--polarity P] [--out DIR] [--max-iter N] [--single]` | the closed loop for one spec (`make driver`), into `--out` (default `build/runs/<cell>`): its log (`loop.csv`, `loop.png`, `loop.json`, every iteration's fits) and the driver it hands over (GDS, CDL, LEF, Verilog with and without power pins, Liberty at the six points, kit DRC/LVS, `report.md` / `report.json`); not converged: the last cell's GDS and CDL and a report saying NOT CONVERGED; exit 1 unless converged and signed off; SPICE suffixes (`100meg`, `1p`, `2n`); bad input: a clear error, exit 2, nothing written |
| `build-driver REPORT.json [--out DIR] [--no-lib]` | draw exactly the cell a loop's `report.json` records (its design) into `--out` (default `build/drivers/<cell>`): the views the loop handed over, byte for byte (Liberty from the decks' cache); a report whose design draws another cell than the one recorded (GDS/CDL sha256), or that lacks a field, is refused naming it (exit 2, nothing written) |
| `size --rs R --cl C --tau T --window W [--out DIR] [--no-lib] [--no-signoff]` | the fast model estimate (`make size`): size, generate, sign off, views (Liberty at tt 27 C), report; not extracted: its first line and report say "model estimate, not verified after extraction"; exit 1 unless the kit DRC report of both decks was read with 0 markers and the LVS database was read and matched (a run that wrote no report is not signed off); `--no-signoff` says in the report and its last line that sign-off was not run |
| spec input (`size`, `loop`) | SPICE numbers (`100meg`, `1p`, `2n`); refused in one line naming how the value was read (exit 2, nothing written): a capital `M` (SPICE reads `100M` as 0.1 ohm: milli; megaohm is `meg`), an output transition above 1 us or a load above 1 nF (`TAU_MAX`, `CL_MAX` in `taperloop/size.py`: a bare `--tau 2` is 2 s), a window without `%` of 1 or more (`--window 30` would be 3000 %; write `30%` or `0.3`) |
| `--polarity inverting\|non-inverting\|either` | the driver's logic (Y = !A: an odd number of stages, the shifter counted; Y = A); default `either` (the sizer's least energy of the two). A fixed polarity binds every sizing of the loop (a design of the other is an error) and names the cell `..._inv` / `..._buf`; under `either` a change of polarity between iterations is printed and recorded in `loop.json` (`polarity_changes`). The report and the Liberty `function` state it |
| `drivers` | every case of `tests/cases/drivers.csv` through the loop, cross-domain and single-3.3 V: `reports/drivers.md`; each loop's folder `build/loops/<cell>/` holds its hand-over |
| `fit` | characterise the inverter grid and the shifter core (extracted), refit all models, `reports/models.md` + plots |
| `cells`, `lib`, `shifters`, `compare`, `template` | the row library: sign-off, Liberty/LEF, shifter and kit comparisons, template doc |
| `--kit NAME` (any command) | the kit under `$PDK_ROOT`; only `ihp-sg13g2` is supported, another name is refused in one line (exit 2) before any work |

`--out` that is a file, lies under a file or cannot be written is refused (exit 2) before any
work. `make bench` times sizing, Liberty (from scratch and from cache), one loop and the library
sign-off into `reports/bench.md`; `make bench-ci` runs `.ci/run` on a clean clone on every core and
pinned to two, its wall time and core use into `reports/bench_ci.md`; `make release VERSION=x.y.z` cuts a release only while
`UNMET.md` is empty.

## How the sizer works

- **Models** after Computer-aided Design of Cross-voltage-domain Energy-optimized Tapered Buffers
  (Cao, Han, Lyu; "the paper" below: inverters sec. 2, level shifters sec. 3, sizing secs. 4-5)
  (`taperloop/models/`, fits in `taperloop/models/fits/`, one file per device domain,
  corner and temperature, each naming its devices, data range and fit error; using one outside
  its range or temperature raises, e.g. a 27 C fit at 125 C):
  - Inverters, refitted from 22 extracted inverters (W, fingers and L drawn by the Stage PCell
    that draws the drivers) x 15 input transitions (3 ps .. 10 us) x 7 loads, at tt and ss,
    -40/27/125 C: the paper's sub-models per decade of input transition, one table per drawn L.
    Two departures from the paper, both measured (`reports/models.md`, written by `taperloop fit`
    for commit ff420ac, 2026-12-16): its eq. 5 joins the step and slow-input limits harmonically,
    which caps tau_out at tau_in/p2 and missed our data by 215-294 % on average per fit file; the
    same two limits added, plus the stage's intrinsic transition and the slow-input square-root
    term, fit within 2.9-4.9 % on average. And current does not scale with 1/L
    at these lengths, so the sizer picks L from the characterised lengths (lv 0.13-2 um, hv
    0.45, 0.6, 0.9 and 2 um) and W freely. E_sc is the paper's eq. 9.
  - Level shifter core, refitted per k from extracted variants: beta = s1 tau_in + s2 (two
    sub-ranges), E_sc,ls = r1 k tau_in + r2 with E_sc,ls *measured* (0 V probes on the latch
    PMOS: the charge through the PMOS whose drain is falling), Q2's pull-up 2.2 R C, input and
    switched capacitance. The paper assumes beta independent of L; here it is not (a latch at
    L = 0.9 um balances near beta 18-40, at 0.45 um near 5-10, as recorded with commit 3a391df,
    2026-12-16; the run not recorded), hence one table per k.
- **Traversal** (`taperloop/size.py`): the paper's Fig. 10 loop over (tau_in,ls, k); for each, the
  front end (load: the shifter's input) and the back end (source: Q2) are sized by a dynamic
  program over stage sizes and binned input transitions, with branch and bound on energy; the
  last stage is polished on the 5 nm width grid. Every transition is evaluated at all six
  corner/temperature points, rise and fall apart; the output must lie in the window at all six
  and is aimed 3 % inside it where the grid allows (centred: the spread over the six points is
  most of a +-30 % window). Energy is the tt 27 C figure, per output transition, both supplies.
  The same traversal sizes the single-3.3 V driver. Its work is bounded by count: model
  evaluations (one candidate through a model at the six points; `size.Evaluations`) per sizing
  call, 1.15-5.86 M per cross-domain case (4.75 M to prove 200 fF at 10 ns infeasible) and
  0.01-0.58 M per single-3.3 V case (`make bench`, `reports/bench.md`, 2026-12-17, commit 77e531e
  with local changes), against limits of 11.8 M and 1.2 M (twice the largest; on the loops'
  refitted models a sizing took up to 7.6 M, as recorded with commit e70cc84, and up to 8.55 M
  under a fixed polarity, as recorded with commit 0b63469, both 2026-12-17, neither run recorded);
  past the limit the sizer stops with an error naming both. The tests assert the counts and that a
  limit one below a case's count stops it. Times are in `reports/bench.md` (the same run): 1.0-4.6 s
  per cross-domain case.
- **Cell** (`taperloop/cells/driver.py`): lv stages sit under the hv back end, the shifter's latch
  and the hv stages in the hv windows; wide stages get a gate contact every second finger,
  Metal2 gate and drain straps; drivers wider than the tap pitch carry their own taps.
- **Loop** (`taperloop/loop.py`): each iteration generates and extracts (klayout-pex 2.5D) the
  cell, simulates the whole driver (a step through R_s, C_L) at the six points with 0 V probes on
  every stage, and refits: every stage's measured rise, fall and short-circuit energy (at its
  measured input edge and load) enter its sub-model with a heavy weight; measured node loads
  give a wiring factor, the input edge a source factor, Q2 its measured pull-up and fall/rise
  ratio. Sizes whose extracted driver met every window are kept (the measurement outranks the
  models refitted from it) and the next iteration confirms them; otherwise the widths move
  locally, aimed inside the window by what the model missed, else the traversal runs again. Done = same sizes twice and every
  extracted stage (against what the sizing assumed) and the output in the window at all six
  points. The limit (`MAX_ITER` = 10) ends it as a failure.
  The output must hold the window under two extractors (`taperloop/xcheck.py`): when klayout-pex
  would converge, the same cell is extracted by Magic and simulated on the same bench, and its
  output (rise and fall, six points, the same verdict term) must lie in the window too; if not,
  the loop goes on, aimed inside by the larger of what the model missed and the measured spread
  between the two. Why: on the 15 converged cross-domain drivers of the driver spec's cases,
  Magic's output transition differs from klayout-pex's by -0.10 to +2.13 % at each case's worst
  point and its energy by +0.21 to +3.00 % (`reports/drivers.md`, written by `taperloop drivers`
  for commit 662d53a, 2026-12-17), more than some drivers' margin. Under klayout-pex alone the
  100 kOhm, 0.5 pF, 1 ns driver converged in 4 iterations 0.11 % inside (ss 125 C rise 1.299 ns,
  window top 1.30 ns) and was 1.08 % outside under Magic (1.314 ns), as recorded with commit
  0b63469, 2026-12-17 (the run not recorded). With the second verdict that driver converges in 9
  iterations, 1.35 % inside under Magic, and all 15 hold the window under both (least margin under
  Magic 0.34 %; the same report). Both extractors' figures are in `loop.json` (`extractors`) and
  `reports/drivers.md`. Cost: one Magic extraction (about 0.5 s, as recorded with commit 0b63469;
  the run not recorded) and six simulations per loop that klayout-pex finds converged, and per
  refusal.

## Measured figures (this 8-core machine)

Each figure names the run that made it: the command and the commit or date, or the committed
report it is read from (`reports/*.md`, whose header names the command that writes it). Where the
run itself was not recorded, that is said beside the figure, and "as recorded with commit X" names
the commit whose work the figure was recorded with (in this file, in the commit's message or in
the closing note of the session that made it). The same holds for the figures in the sections
above and below.

- **Models** (`reports/models.md`, written by `taperloop fit` for commit ff420ac, 2026-12-16):
  inverter tau_out within 2.9-4.9 % on average per fit file (worst single
  point 18-85 %, at the extremes of load and input edge: the hv 10-100 ns sub-model at L 0.45 um
  since the 128-finger variant joined it), E_sc within 3.0-7.2 % of the stage energy on average;
  the paper's eq. 5 fitted to the same points: 215-294 % on average. Shifter: beta
  within 10.4 % worst, E_sc,ls within 10.0 % worst, at every k, corner and temperature (the same
  report); a shifter sized by the fit at an unfitted 0.3 ns input has rise and fall within 10 %
  of their mean at all six points (k = 1 and 2: `tests/test_ls_fit.py`, every CI run).
  Characterising the inverter grid from scratch (`taperloop fit`): 1,980 decks, about 85 min on 8
  cores (the 128-finger variant alone 38 min), as recorded with commit ff420ac, 2026-12-16; the
  shifter core: 1,296 decks, about 8 min, as recorded with commit 22692f5, 2026-12-16; neither
  run's log kept.
- **Sizing** (model, tt 27 C): 1.0-4.6 s per cross-domain case, 0.1-0.4 s single-3.3 V
  (`make bench`, `reports/bench.md`, 2026-12-17, commit 77e531e with local changes). Energy
  1.02-1.32 x the floor C_L V_DDH^2/2; with a 100 MOhm source the cross-domain driver needs 0.28 x
  (1 pF, 1 ns) and 0.61 x (5 pF, 2 ns) the single-3.3 V driver's energy; with a 1 kOhm source the
  single-3.3 V driver is the cheaper one (the cross-domain driver needs 1.01-1.22 x its energy: a
  shifter to pay for), as the paper's argument predicts (the 16 cases sized on the committed fits
  by `size.size_cv` and `size.size_hv`, as `tests/test_size.py` sizes them, 2026-12-18, commit
  310e5a5 with the work tree's uncommitted changes; `tests/test_size.py` holds the 100 MOhm cases
  under 0.7 x on every CI run).
- **Closed loop, 16 cases** (`reports/drivers.md`, written by `taperloop drivers` for commit
  662d53a, 2026-12-17: all 32 loops with their hand-over; CI runs the 16 cross-domain loops from
  scratch in `tests/test_drivers.py`, each handing over its driver with the kit DRC/LVS of its
  cell and Liberty at six points):
  15 of 16 cross-domain drivers converge with every extracted stage and the output in window at
  tt/ss x -40/27/125 C, in 3-9 iterations; extracted energy within 0.1-3.5 % of the model's at
  convergence, 1.02-1.45 x floor. Single-3.3 V: 14 of 16 (1.01-4.90 x floor; 10 MOhm, 5 pF at
  1 ns converged before the fingers were folded for simulation and now ends at its limit, a
  row of `UNMET.md`).
- **Generated cells**: every converged case's cell 0 kit-DRC markers and LVS match
  (`tests/test_drivers.py`, every CI run; the loop's cells found a Metal1 spacing fault under the
  driver's VDD strap at the widest lv PMOS, fixed in commit 22d5aca); e.g. `make size` (100 MOhm,
  1 pF, 2 ns): 4 lv + shifter + 2 hv, 141.5 um2, 1.24 x floor (model), sized in 3.9 s, cell +
  views + sign-off + Liberty in 52 s (as recorded with commits 22692f5 and 0bc6cba, 2026-12-16;
  the runs not recorded).
- **Block** (the flow `tests/test_block.py` runs; figures as recorded with commit 22692f5,
  2026-12-16, the run not recorded): 322 instances (the 27 logic cells and shifters, a generated
  driver, 34 taps, decaps, fillers) on 9 rows of 7.56 um in a 130 x 130 um die; kit DRC 0 markers,
  kit LVS match (both asserted on every CI run), routed worst slack +2.5 ns at a 5 ns virtual clock
  (tt 27 C); flow 93-200 s.
- **Row library**: Liberty, `reports/shifters.md` and `reports/kit_compare.md` regenerated on the
  current step settings for commit c15892f, 2026-12-16 (table values moved by 0-2 %, up to 12 % at
  the fastest edges where the old step was off, as recorded with that commit). Every cell 0 markers
  and LVS match in its bench, the abutment array clean (`reports/cells.md`, written by
  `taperloop cells` for commit feae68b, 2026-12-17; `tests/test_signoff.py` and
  `tests/test_abut.py` on every CI run); `tl_lv_inv_4` = 1.00 x `sg13g2_inv_4` area
  (`reports/kit_compare.md`, `taperloop compare`, commit c15892f). `tl_ls_dn` 36.3 um2 = 0.16 x
  `sg13g2_LevelDown` (compared whole, extracted, at 15 points); at tt 27 C, 50 fF: delay 251 / 845
  ps against 96 / 528 ps, energy 41.5 against 62.0 fJ per transition (`reports/shifters.md`,
  `taperloop shifters`, commit c15892f).
- **Tests** (`make bench-ci`, `reports/bench_ci.md`, commit 639aeb7, 2026-12-18): 1374 checks, none
  skipped (`make test`: 1367 in the suite, then 7 checks of the suite's own structure). `.ci/run` on
  a clean clone of this tree with an empty `HOME`, the machine otherwise idle (the report holds the
  CPU per test module, the seconds heavy runs held a slot, and the machine's own speed taken beside
  each run): 8 cores, 11.0 min wall, 76 CPU-min, core use 0.86, green; pinned to 2 cores
  (`taskset -c 0,1`), 33.0 min, 65 CPU-min, core use 0.98, green. The CPU of the closed loops is
  counted in the report against `tests/test_driver_views.py`, the first module of the group that
  shares them. The specification's limit is 60 minutes on 8 cores and on 2 (`.ci/run` ends within
  60 minutes on either): both met. The figures of the run before (commit 737c1d9, 2026-12-17, 935
  checks): 8 cores 15.2 min, pinned to 2 36.6 min, both green; this machine ran faster on
  2026-12-18 (reference deck about 1.0 s against 1.1-1.75 s). This
  machine's CPUs are shared with work outside it, and its speed moves: one characterisation deck
  (`tl_ls_up_iso`, one load) took 0.54 s at 19:00 and 1.0 s at 21:40 on 2026-12-17, both times on
  an idle machine (as recorded with commit 3654b8d; the command not recorded); the reference deck
  took 1.75 s before the 8-core run and 1.32 s after it, 1.18 s and 1.11 s around the pinned one
  (`reports/bench_ci.md`; an earlier pinned run, of commit b25fcfe, at about half that speed, took
  56.8 min, as recorded with commit 3654b8d). The suite runs on one pytest-xdist worker per core (`nproc`), a test module whole to one worker, and the workers take
  the groups in `tests/conftest.py`'s order (`--no-loadscope-reorder`: pytest-xdist otherwise hands
  out the groups with the most tests first, and the 16 closed loops, a group of few tests, started
  150-275 s late: a timeline of heavy runs sampled every 5 s, as recorded with commit 3654b8d,
  2026-12-17; the sampling command not recorded). The 16 loops (which feed `test_drivers` and `test_loop`) run one per core, each
  in a process of its own (`drivers_report.run_loops`; their own Python, sizing and refits, no longer
  takes turns in one interpreter), and their heavy runs go first: every heavy run (an ngspice deck,
  an extraction, a kit DRC or LVS) holds one of `nproc` machine-wide slots (`taperloop/slots.py`,
  `flock`ed files, a waiter blocked in the kernel, one poller per class), and a free slot goes to a
  loop's run before an independent one (`slots.chain`: each of a loop's runs waits for the one
  before it; characterisation decks do not). The converged loops' cells are checked on one kit DRC
  sheet (`<loops>/signoff_sheet`) instead of one DRC run each; kit DRC runs one thread each
  (`--density_thr=1`, as ngspice runs one); the two Python environments install at once. Kit
  DRC/LVS runs are cached by their inputs like decks and extractions, so a cell signed off by two
  tests is checked once. Every heavy run enters a ledger; `tests/after/test_suite_structure.py`
  holds the counts of a clean run (2188 decks of which 2182 distinct, 131 extractions / 130, 111
  kit runs) and fails on a job run twice. The ledger also keeps each run's seconds in its slot and
  each test module's CPU seconds, which `make bench-ci` reports (no test reads a time). Earlier
  changes that took time out of the suite: parallel fingers folded for simulation (a driver's
  Liberty deck 32 s -> 6.7 s, as recorded with commit 6ae3c48, 2026-12-17, the command not
  recorded), the kit DRC of the library, the test drivers and the planted rule cases each on one
  sheet (154 kit runs -> 119: the clean-run counts `tests/after/test_suite_structure.py` held at
  commits 34532fd and feae68b), and the sizer's traversal without repeated per-state work (a
  loop's resize 17.7 s -> 5.8 s, as recorded with commit 87a61a7, 2026-12-17, the command not
  recorded; the same designs to the bit: `tests/test_traversal.py`).
  Parallel work follows `nproc` (CPU affinity and a cgroup CPU quota).

## The row template in one paragraph

7.56 um rows (18 Metal1 tracks of 0.42 um) on a 0.48 um site `tl_site`. From the bottom: VSS
rail (Metal1), the 1.2 V NMOS window, the 1.2 V NWell with the 1.2 V PMOS window, then a
ThickGateOx band holding the 3.3 V NMOS window (between the two NWells, 1.84 um apart where
NW.b1 asks 1.80) and the 3.3 V NWell with the 3.3 V PMOS window, the VDDH Metal2 track over it,
and the VDD rail (Metal1) on the top edge. All bands run edge to edge in every cell, so any cell
abuts any other; rows mirror about either edge. Taps live in `tl_tap` (and inside drivers wider
than the pitch), at most 36.5 um of cells apart. Details: `docs/template.md`.

## Sign-off, as the tests run it

- Kit DRC `run_drc.py --no_density` (main and maximal decks, markers from the lyrdb) and kit LVS
  `run_lvs.py --run_mode=deep --top_lvl_pins` (verdict from the lvsdb, plus our check that every
  schematic pin pairs with the layout net of its name: the deck alone passed a cut input) of
  every cell in a `tl_tap | cell | tl_tap` row, of the abutment array (every ordered pair, R0 /
  MX), and of the generated drivers. Schematics are written from topology and sizes.
- Many benches, one DRC run (`signoff/sheet.py`): the library's 24 benches (and the test drivers',
  and the planted rule cases') flattened onto one sheet 60 um apart (three times LU.a / LU.b, the
  farthest reach of any rule on the layers our cells draw) and checked in one kit DRC run, each
  marker counted to the bench it lies on; a marker on no bench fails every one. A kit DRC run of
  an inverter's bench took 24 s, nearly all of it start-up and rule decks (as recorded with commit
  87a61a7, 2026-12-17; the command not recorded); the sheet of 24, 18.5 s (`reports/cells.md`,
  `taperloop cells`, commit feae68b, 2026-12-17).
  Several closed loops run at once (`taperloop drivers`, the tests' 16) hand over their converged
  cells with one such sheet (each report's DRC verdict is its cell's part; a test plants a thin
  Metal1 wire in one of two driver benches and only that driver is not signed off); a loop run
  alone (`make driver`) checks its cell in a run of its own.
- A real block (`tests/cases/block/`): every row cell, every shifter and a generated driver,
  placed and routed by OpenROAD-flow-scripts on our 7.56 um rows (tapcell with `tl_tap`, VDD/VSS
  followpins, each row's VDDH Metal2 track strapped by the PDN), the merged GDS through the kit's
  DRC (0 markers) and LVS against OpenROAD's `write_cdl -include_fillers` netlist (our cells have
  no ties of their own, so the schematic is flattened before the kit compares it with the
  flattened layout), OpenSTA timing on the routed block.
- Damage caught by tests: Metal1 and poly spacing cut, the only gate contact removed, an hv
  stage without ThickGateOx, the 3.3 V NWell on VDD, a too-long run between taps, a kit cell
  copied in, a LEF pin moved, a Liberty delay halved, a Liberty arc naming no pin or a short
  table (which OpenSTA only warns about), a buffer's inner node cut, the isolation shifter's A
  and EN swapped, a shifter fit with s2 halved, a fit used at another temperature (27 C at 125 C;
  the loop too), a damaged driver gate strap, a Via1 into the routed driver removed, one hv back-end
  stage of a generated driver without ThickGateOx (fails the kit LVS on device type: that stage's
  two devices extract as `sg13_lv_*` against `sg13_hv_*`, `tests/test_lvs_damage.py`). Every
  planted fault is a patch a test applies to a copy, or a broken function a test installs for the
  length of one test (`tests/damage/`; nothing in `taperloop/` makes one); each opens by saying it
  is a deliberate test bug, and each raises when it finds nothing to damage
  (`tests/test_damage.py` applies every one of them to an already damaged or an empty copy).
- A check that cannot run fails (`tests/test_readers.py`, `tests/test_meas.py`,
  `tests/test_liberty_gate.py`, `tests/test_lef.py`, `tests/test_ci_summary.py`): a missing, empty,
  cut-short or garbled DRC report (only the merged report of both decks is read; a run without it
  has no marker count and is never clean), LVS database, fit file, `UNMET.md`, report.json, routed
  DEF or timing report, Liberty or LEF file, a `.meas` that ngspice reported failed or that did
  not parse, and CI's own JUnit results each fail naming what is missing. `taperloop size` signs a
  cell off only on a complete DRC report with 0 markers and a read, matching LVS database.
- Every min or max in `taperloop/` that is judged, reported or written (65 places) is named by a
  test that gives it unequal inputs in both orders; the other places are classified with their
  reason (layout geometry, simulation set-up, ...); a new one without either fails
  (`tests/test_minmax_sites.py`).
- Leakage in Liberty and in the shifter and kit comparisons is a settled DC reading, one operating
  point per input state (`spice/bench.leak_deck`); a reading below zero by more than ngspice's
  current tolerance (1 pA times the supply) is an error naming the cell, state, supply and corner;
  one within it is written as that resolution, as the Liberty `comment` says
  (`tests/test_leakage.py`).
- Generated drivers as a flow uses them (`tests/test_driver_views.py`, on every converged driver of
  the CI's loops): one arc re-simulated off the Liberty grid on a separately written bench, all four
  timing tables within 10 % (worst -1.59 %, `make test` run of 2026-12-18), and the driver simulated
  at ss -40 C and ss 125 C against the function in its handed-over Verilog.
- Tap spacing (`tests/test_tap_spacing.py`): our check passes the stated 36.48 um run and fails one
  site more by name; the kit's LU.a passes 37.92 um and fires at 38.40 um.
- The single-3.3 V driver beside the cross-domain one after extraction
  (`tests/test_drivers.py`): from 1 kOhm, 200 fF, 1 ns the single-3.3 V driver spends less; from
  10 MOhm, 0.5 pF, 2 ns the cross-domain one does (both loops of each pair converged and signed
  off in CI).
- Just past each limit, with a just-inside twin that passes: the kit LVS on an lv cell, an hv cell,
  `tl_ls_up_cc` and a generated driver, one device's W or L 1.01 x the MOS tolerance off each side
  (fails on the device/net pairing; 0.99 x matches; the tolerance, 1e-6 relative, stated once in
  `signoff/lvs.py` and read from the kit's deck and KLayout by a test), two ports swapped on the
  `.SUBCKT` line (A/Y, VDD/VSS, VDD/VDDH: the deck's port check and our pin check fail it, each
  term shown); a Metal1 or GatPoly space or width 5 nm under M1.b / M1.a / Gat.b / Gat.a (that
  rule alone fires; at the rule, 0 markers); one LEF pin edge 1 nm off (that pin alone named); one
  Liberty table entry 10.1 % off either way (that entry alone; 9.9 % passes); the loop's verdict
  with one point's output edge 0.1 % past the window, one stage past its window, a point, an edge
  or a stage missing (incomplete evidence is a failure), and Magic's output 0.5 % outside.
- `.ci/run` prints a table of every test and its time at the end, then the unmet list.

## Reproducibility

- The same source gives byte-identical views on any clone: CI regenerates the six Liberty files
  and the LEF and compares them with the committed ones byte for byte.
- klayout-pex numbers a netlist's unnamed internal nets differently from run to run, whatever
  `PYTHONHASHSEED` is (8 runs of klayout-pex on `tl_ls_up_cm` at seed 0 gave 3 netlists, as
  recorded with commit e70cc84, 2026-12-17, the command not recorded; the numbering comes from the
  KLayout LVS step it runs, not from Python), and ngspice's last digits follow the order. Every
  extraction is therefore written in a canonical form (`extract.canonical_kpex`: the `Date:`
  line dropped, internal nets renumbered in the order the devices name them, coupling
  capacitors sorted): 20 recorded runs with 10 raw variants gave one canonical text (as recorded
  with commit e70cc84; the command not recorded). On every CI run `tests/test_determinism.py`
  writes a small netlist in each form kpex was seen to write (nets renumbered, devices and ports
  reordered, another date), and runs klayout-pex twice on a real bench.
- Every tool subprocess runs with `PYTHONHASHSEED=0` and the kit named explicitly (`PDK` =
  `ihp-sg13g2`, `PDK_ROOT`; `guards.tool_env`), whatever the shell exports; the block flow with
  `OR_SEED = 42`.
- Every parallel worker has a run folder of its own, locked while it runs (ngspice decks,
  extractions, kit DRC/LVS, the flow); two workers asking for one deck run it once.
- Limits are counts (model evaluations, loop iterations, decks). Subprocess timeouts remain only
  as last-resort guards (`taperloop/guards.py`); a guard that fires is an error naming the run
  folder and its log. Timings go to `make bench` (`reports/bench.md`; its last run, 2026-12-17,
  commit 77e531e with local changes): sizing of every case, Liberty from scratch (137.8 s, 666
  decks, 20 extractions on 8 cores) and from its cache (10.9 s, 0 decks), one closed loop (100 MOhm,
  1 pF, 2 ns: 6 iterations, 103 s).

## Driver names

A generated driver's name carries R_s, C_L, tau and the window exactly, each with the largest
SPICE prefix that leaves an integer: `tl_drv_r100meg_c750f_t2n_w30` (`tl_drv_hv_...` for the
single-3.3 V driver; 12.5 % is `w12p5`). A value the name cannot hold exactly (over six
significant digits) is refused, and a case list with two specs that would share a name is
refused naming both.

## Extraction and simulation

- klayout-pex 2.5D CC is the extractor (reads the kit's KLayout technology, runs its own LVS
  against our schematic); Magic (`extract_cell(name, engine="magic")`) is the loop's second
  extractor, judging the output of every driver klayout-pex finds converged.
- Extraction is cached by the bench GDS hash, simulations by the deck text, under `build/`.
- An extractor writes a device per finger; identical parallel fingers (same nets, model and
  parameters) are folded into one device with `m=<count>` before anything simulates them
  (`spice/fold.py`). The kit's MOS subcircuits hand `m` to the PSP model as `mult`, so the circuit
  is the same: ngspice evaluates the model once per device instead of once per finger (a generated
  driver's Liberty deck: 278 fingers to 42 devices, 32 s to 6.7 s, delays within 1e-5, as recorded
  with commit 6ae3c48, 2026-12-17; the command not recorded). `tests/test_fold.py` simulates a
  folded cell and the same cell written out finger by finger in one bench (delays, transitions,
  energies within 0.1 %) and reads `m` -> `mult` from the kit's model files.
- Characterisation benches (Liberty, driver loops, shifter and kit comparisons) leave the time
  step to ngspice's truncation-error control, made strict (`trtol=1`, `chgtol=1e-16`), with a
  maximum step of 1/100 of the run, and put one input slew per deck: against the same deck with a
  10 ps maximum step this agrees within 0.2 % in delay and transition and 0.6 % in energy, where
  the fixed step of 1/4000 of the run used before missed by 10 % and 22 % at the fastest edges,
  and the whole Liberty set regenerated in 137 s instead of 602 s on 8 cores (as recorded with
  commit c15892f, 2026-12-16; the commands not recorded; `make bench` later took 137.8 s from
  scratch, `reports/bench.md`). `tests/test_char.py` holds the agreement within 1 % (times) and
  2 % (energy) and catches the old settings. The inverter grid and shifter fits keep the benches
  they were fitted with.
- Measures are read whole or not at all (`spice.ngspice.Measures`): every `.meas` a deck declares
  comes back as a number, or as failed where ngspice says so (it prints a failed measure on stderr
  only, `... failed!`); a declared measure that is neither, a value that does not parse, or one
  printed twice is an error naming the deck and the measure. Reading a failed measure raises,
  naming both; only the edges a too-short window can miss are asked for with `.get`, and then only
  to rerun the deck with a longer window (`spice.bench.settle`, at most four tries); a name the
  deck does not declare raises (`tests/test_meas.py`).
- ngspice runs one thread per deck (`set num_threads=1` in our copy of the kit's `.spiceinit`) and
  at most one deck per core however many threads ask; with the kit's OpenMP default, eight decks
  at once ran 15-40x slower each (as recorded with commit a8920ec, 2026-12-16; the command not
  recorded).
- A 3 ps edge into a 3.3 V stage can stall ngspice's gear integration ("timestep too small"); the
  characterisation then reruns that deck with trapezoidal integration.

## Unmet figures

Every figure not met and every row, cell and fault of the specification not built yet stands in one
list, [`UNMET.md`](UNMET.md) (id, what, target, measured now, evidence), which `.ci/run` prints at the end
of every run with its row count. Each row is held to a probe in the tests: an unmet figure missing
from the list fails, and so does a met figure still in it. `make release VERSION=x.y.z` (the only
way a release is cut: version in `pyproject.toml`, a commit and a tag) refuses, naming the rows,
while the list holds one.
