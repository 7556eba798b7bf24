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

Size a driver (the main job; `RS`, `CL`, `TAU`, `WINDOW` default to 100meg, 1p, 2n, 30%):

    make size RS=100meg CL=1p TAU=2n WINDOW=30%

Run the tests (what `.ci/run` calls):

    make test

Both create `.venv/` (PyPI: klayout, numpy, scipy, matplotlib, pytest) and `.venv-pex/`
(klayout-pex 0.6.12 on pyenv's Python 3.12), then run. They use the kit and tools where they lie:
`$PDK_ROOT/ihp-sg13g2`, `$PYTHON_EXE` (the kit's `run_drc.py` / `run_lvs.py`), `$FLOW_HOME`
(OpenROAD-flow-scripts), `ngspice`, `openroad`, `sta` on PATH. `make size` writes into
`build/runs/size/`: `report.md`, `report.json`, `<cell>.gds`, `.cdl`, `.lef`, `.lib` and the
sign-off run.

## Commands (`.venv/bin/taperloop ...`)

| command | what |
|---|---|
| `size --rs R --cl C --tau T --window W [--out DIR]` | size, generate, sign off, views, report; SPICE suffixes (`100meg`, `1p`, `2n`); bad input: a clear error, exit 2, nothing written |
| `loop (same options) [--max-iter N] [--single]` | the closed loop for one spec; `loop.csv`, `loop.png`, `loop.json` and every iteration's fits in its folder; exit 1 unless converged |
| `drivers` | every case of `tests/cases/drivers.csv` through the loop, cross-domain and single-3.3 V: `reports/drivers.md` |
| `fit` | characterise the inverter grid and the shifter core (extracted), refit all models, `reports/models.md` + plots |
| `cells`, `lib`, `shifters`, `compare`, `template` | the row library: sign-off, Liberty/LEF, shifter and kit comparisons, template doc |

## How the sizer works

- **Models** (`taperloop/models/`, fits in `taperloop/models/fits/`, one file per device domain,
  corner and temperature, each naming its devices, data range and fit error; using one outside
  its range or temperature raises, e.g. a 27 C fit at 125 C):
  - Inverters, refitted from 22 extracted inverters (W, fingers and L drawn by the Stage PCell
    that draws the drivers) x 15 input transitions (3 ps .. 10 us) x 7 loads, at tt and ss,
    -40/27/125 C: the paper's sub-models per decade of input transition, one table per drawn L.
    Two departures from the paper, both measured (reports/models.md): its eq. 5 joins the step
    and slow-input limits harmonically, which caps tau_out at tau_in/p2 and missed our data by
    ~200 % on average; the same two limits added, plus the stage's intrinsic transition and the
    slow-input square-root term, fit within 3-5 % on average. And current does not scale with 1/L
    at these lengths, so the sizer picks L from the characterised lengths (lv 0.13-2 um, hv
    0.45, 0.6, 0.9 and 2 um) and W freely. E_sc is the paper's eq. 9.
  - Level shifter core, refitted per k from extracted variants: beta = s1 tau_in + s2 (two
    sub-ranges), E_sc,ls = r1 k tau_in + r2 with E_sc,ls *measured* (0 V probes on the latch
    PMOS: the charge through the PMOS whose drain is falling), Q2's pull-up 2.2 R C, input and
    switched capacitance. The paper assumes beta independent of L; here it is not (a latch at
    L = 0.9 um balances near beta 18-40, at 0.45 um near 5-10), hence one table per k.
- **Traversal** (`taperloop/size.py`): the paper's Fig. 10 loop over (tau_in,ls, k); for each, the
  front end (load: the shifter's input) and the back end (source: Q2) are sized by a dynamic
  program over stage sizes and binned input transitions, with branch and bound on energy; the
  last stage is polished on the 5 nm width grid. Every transition is evaluated at all six
  corner/temperature points, rise and fall apart; the output must lie in the window at all six
  and is aimed 3 % inside it where the grid allows (centred: the spread over the six points is
  most of a +-30 % window). Energy is the tt 27 C figure, per output transition, both supplies.
  The same traversal sizes the single-3.3 V driver. Sizing takes 2.1-7.0 s per case, 8.8 s to
  prove 200 fF at 10 ns infeasible (measured, this machine; the test asserts < 10 s).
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

## Measured figures (this 8-core machine, 2026-12-16)

See `reports/models.md`, `reports/drivers.md`, `reports/shifters.md`, `reports/cells.md`.

- **Models** (reports/models.md): inverter tau_out within 2.9-4.9 % on average per fit file (worst single
  point 18-85 %, at the extremes of load and input edge: the hv 10-100 ns sub-model at L 0.45 um
  since the 128-finger variant joined it), E_sc within 3.0-7.2 % of the stage energy on average;
  the paper's eq. 5 fitted to the same points: 215-294 % on average. Shifter: beta
  within 10.4 % worst, E_sc,ls within 10 % worst, at every k, corner and temperature; a shifter
  sized by the fit at an unfitted 0.3 ns input has rise and fall within 10 % at all six points
  (k = 1 and 2, tested). Characterising the inverter grid from scratch: 1,980 decks, about 85 min
  on 8 cores (the 128-finger variant alone 38 min); the shifter core: 1,296 decks, about 8 min.
- **Sizing** (model, tt 27 C): 2.1-7.0 s per cross-domain case.
  Energy 1.02-1.46 x the floor C_L V_DDH^2/2. With a 100 MOhm source the cross-domain driver
  needs 0.28 x (1 pF, 1 ns) and 0.61 x (5 pF, 2 ns) the single-3.3 V driver's energy; with a
  1 kOhm source the single-3.3 V driver is the cheaper one (no shifter to pay for), as the paper's
  argument predicts.
- **Closed loop, 16 cases** (reports/drivers.md, `taperloop drivers`: 8.6 min on 6 cores for all 32
  loops, extractions cached and simulations not; CI runs the 16 cross-domain loops from scratch,
  `tests/test_drivers.py`, 6-7 min on 8 cores with the kit DRC/LVS of the 15 converged cells):
  15 of 16 cross-domain drivers converge with every extracted stage and the output in window at
  tt/ss x -40/27/125 C, in 3-7 iterations; extracted energy within 0.2-3.5 % of the model's at
  convergence, 1.02-1.45 x floor. Single-3.3 V: 15 of 16 (1.01-4.68 x floor).
- **Generated cells**: every converged case's cell 0 kit-DRC markers and LVS match (test; the
  loop's cells found a Metal1 spacing fault under the driver's VDD strap at the widest lv PMOS,
  fixed); e.g. `make size` (100 MOhm, 1 pF, 2 ns): 4 lv + shifter + 2 hv, 141.5 um2, 1.24 x floor
  (model), sized in 3.9 s, cell + views + sign-off + Liberty in 52 s.
- **Block**: 322 instances (the 27 logic cells and shifters, a generated driver, 34 taps, decaps,
  fillers) on 9 rows of 7.56 um in a 130 x 130 um die; kit DRC 0 markers, kit LVS match, routed
  worst slack +2.5 ns at a 5 ns virtual clock (tt 27 C); flow 93-200 s.
- **Row library** (cells unchanged this session; Liberty and reports regenerated on the new step
  settings, table values moved by 0-2 %, up to 12 % at the fastest edges where the old step was
  off): every cell 0 markers and LVS match in its bench, the abutment array clean;
  `tl_lv_inv_4` = 1.00 x `sg13g2_inv_4` area. `tl_ls_dn` 36.3 um2 = 0.16 x `sg13g2_LevelDown`
  (compared whole, extracted, at 15 points); at tt 27 C, 50 fF: delay 251 / 845 ps against
  96 / 528 ps, energy 41.5 against 62.0 fJ per transition.
- **Tests**: 250 pass. `.ci/run` on a clean clone, all 16 loop cases included: 1095-1409 s
  (18-23.5 min, two runs) on this 8-core machine; 2537 s (42.3 min) pinned to 2 of its cores (`taskset -c 0,1`; `nproc`
  follows the affinity). The longest checks (8 cores / 2 cores): the 16 closed loops with the
  DRC/LVS of their cells (426 / 916 s), committed Liberty equal to regenerated (the whole library
  at six points, 217 / 673 s), the routed block (127 / 126 s). Parallel work follows `nproc`
  (CPU affinity and a cgroup CPU quota).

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
  the loop too), a damaged driver gate strap, a Via1 into the routed driver removed.
- `.ci/run` prints a table of every test and its time at the end.

## Extraction and simulation

- klayout-pex 2.5D CC is the extractor (reads the kit's KLayout technology, runs its own LVS
  against our schematic); Magic is available (`extract_cell(name, engine="magic")`).
- Extraction is cached by the bench GDS hash, simulations by the deck text, under `build/`.
- Characterisation benches (Liberty, driver loops, shifter and kit comparisons) leave the time
  step to ngspice's truncation-error control, made strict (`trtol=1`, `chgtol=1e-16`), with a
  maximum step of 1/100 of the run, and put one input slew per deck: against the same deck with a
  10 ps maximum step this agrees within 0.2 % in delay and transition and 0.6 % in energy, where
  the fixed step of 1/4000 of the run we used before missed by 10 % and 22 % at the fastest edges
  (test, which also catches the old settings); the whole Liberty set regenerates in 137 s
  instead of 602 s (8 cores). The inverter grid and shifter fits keep the benches they were
  fitted with.
- ngspice runs one thread per deck (`set num_threads=1` in our copy of the kit's `.spiceinit`) and
  at most one deck per core however many threads ask; with the kit's OpenMP default, eight decks
  at once ran 15-40x slower each.
- A 3 ps edge into a 3.3 V stage can stall ngspice's gear integration ("timestep too small"); the
  characterisation then reruns that deck with trapezoidal integration.

## Known gaps

- **200 fF at 10 ns +-30 % has no cross-domain driver** (issues 5 and 6: blocked on this one case
  of 16). A 10 ns edge on 200 fF needs a weak last stage, and a longer L makes a stage weaker but
  spreads its transition more over tt/ss x -40..125 C (a minimum hv stage, measured: L 0.6 um
  1.82 x, 0.9 um 2.0 x, 1.2 um 2.15 x; the window allows 1.86 x). The stage before it cannot slow
  its input enough to pull the spread back: a simulated sweep of two-stage hv tails (stage A
  0.30 um at L 0.45-8 um driving stage B 0.30 um at L 0.6-1.2 um on 200 fF) finds none whose rise
  and fall lie in 7-13 ns at all six points; the closest (L 8 / 0.9 um) spans 6.2-11.6 ns (1.86 x).
  Three-stage tails with a 10 um long middle stage come no closer: 7.05-13.16 ns (1.87 x) at
  L 0.45 / 10 / 1.0 um (`tests/test_size.py`, with a positive control on a 4-8 ns band). A design
  with zero margin to the window's edges would still have to survive extraction and the loop. The sizer refuses the case
  with an error. The single-3.3 V driver's sizing meets it from the 100 MOhm source (an R C edge
  does not spread), but its loop ends at the limit, its extracted output a few % out at one end.
- **Level shifter figures of issue 4 not reached (blocked by the template)**: `tl_ls_up_cc` is
  79.8 um2 = 0.84 x `sg13g2_LevelUp`'s bounding box, asked <= 1/3 (31.7 um2, i.e. 8 sites), and
  slower (952 vs 825 ps mean delay, 50 fF, tt 27 C). In 8 sites the 3.3 V NMOS window (0.60 um
  tall) holds one finger per pull-down; that core, as a schematic without wiring and even with
  pull-ups longer than would fit (W 0.30, L 1.0 um), does not flip at ss -40 C on 1.08 V / 3.0 V,
  where the issue asks every shifter to flip, and takes 1.79 ns at tt 27 C against the kit's
  0.83 ns (`reports/shifters.md`; test). "A third of the area and faster" cannot both hold in this
  template.
- `tl_lv_inv_4` delay against `sg13g2_inv_4` (issue 3): the 3-site area cap leaves one lv finger
  under the row's 3.3 V half (see reports/kit_compare.md).
- The inverter models are fitted at fixed W_p/W_n (lv 2.1, hv 2.8) and at the characterised gate
  lengths only; the grid's characterisation (about 85 min on 8 cores) is not rerun in CI: CI checks the
  committed fits against fresh extracted simulations of cells that were not in the grid.
- In the routed block the resizer's buffering and timing repair are off (it does not know the two
  supply domains); our fillers' widths let `tl_hv_decap_4` and `tl_fill_4` go unplaced.
