# ig-taperloop

A row library and (to come) a closed-loop, energy-optimised cross-domain gate-driver sizer for
the IHP SG13G2 open process: 1.2 V (`sg13_lv`) front end, level shifter, 3.3 V (`sg13_hv`)
back end. Every cell is drawn by our own PCells with `klayout.db` and signed off with the
kit's own DRC and LVS decks.

## Set-up on a fresh machine (kind `chip`)

Main job (for now: build every row cell and sign it off; it becomes "size a driver" once the
sizer lands):

    make cells

Tests (what `.ci/run` calls):

    make test

Both create `.venv/` and install what they need from PyPI (klayout, numpy, scipy, matplotlib,
pytest), then run. They use the kit where it lies: `$PDK_ROOT/ihp-sg13g2` and the kit tools'
Python `$PYTHON_EXE` (for `run_drc.py` / `run_lvs.py`), as set on this kind of machine.

## What is here

| path | what |
|---|---|
| `taperloop/tech.py` | layers by the kit's names, rule values (checked against the kit's json by a test), the row template |
| `taperloop/pcells/` | our PCells: MOS stages (lv/hv, N/P, W, L, fingers, mirrored, split), contacts, vias, taps, rails, well/implant/oxide bands, Metal1/Metal2 routes |
| `taperloop/cells/` | the cell families: `logic.py` (inverters, buffers), `ties.py`, `phys.py` (tap, fill, decap), `shifters.py` |
| `taperloop/views/` | CDL/SPICE schematics written from topology and sizes; Verilog; LEF (+ checker); Liberty (+ reader) |
| `taperloop/extract.py` | parasitic extraction of a cell in its tap bench row: klayout-pex 2.5D CC (default) or Magic |
| `taperloop/spice/` | ngspice benches (characterisation, functional, DC), corner/temperature runner, `.meas` parsing, cache |
| `taperloop/characterise.py` | Liberty per corner and temperature, functional checks, DC tests |
| `taperloop/models/` | the paper's level-shifter model (beta, E_sc,ls) refitted from our extracted shifter; fit files in `models/fits/` |
| `taperloop/signoff/` | kit DRC, kit LVS (verdict from the lvsdb), abutment array, XOR against kit cells, damaged copies |
| `docs/template.md` | the row template's figures, generated from `tech.py` (`make template`) |
| `reports/` | `cells.md` (size, area, DRC, LVS, check times), `kit_compare.md`, `shifters.md`, `ls_fits.png` |
| `lib/` | committed views: `tl.lef`, `tl_{tt,ss}_{m40C,27C,125C}.lib`, `tl.cdl`, `tl.v` |

`build/` holds everything generated (GDS, benches, run directories, extraction and simulation
caches) and is never committed.

Other commands (all through `.venv/bin/taperloop`): `lib` (extract, characterise, write LEF and
the six Liberty files), `compare` (reports/kit_compare.md), `shifters` (reports/shifters.md),
`fit-ls` (level-shifter fits and plot), `template` (docs/template.md).

## The row template in one paragraph

7.56 um rows (18 Metal1 tracks of 0.42 um) on a 0.48 um site `tl_site`. From the bottom: VSS
rail (Metal1), the 1.2 V NMOS window, the 1.2 V NWell with the 1.2 V PMOS window, then a
ThickGateOx band holding the 3.3 V NMOS window (between the two NWells, 1.84 um apart where
NW.b1 asks 1.80) and the 3.3 V NWell with the 3.3 V PMOS window, the VDDH Metal2 track over it,
and the VDD rail (Metal1) on the top edge. All bands run edge to edge in every cell, so any cell
abuts any other; rows mirror about either edge. Taps live only in `tl_tap`, at most 36.5 um of
cells apart; rows start and end with a tap. Details and the rules behind each figure:
`docs/template.md`.

## Sign-off, as the tests run it

- Each cell is checked in a bench row: `tl_tap | cell | tl_tap` (cells without devices: beside
  an lv and an hv inverter whose bodies they must not disturb; the tap: as the only tie of its
  row). Kit DRC: `run_drc.py --no_density`, main and maximal decks, markers counted from the
  merged lyrdb; a run without the merged report counts as failed.
- Kit LVS: `run_lvs.py --run_mode=deep --top_lvl_pins`; the verdict comes from the lvsdb. On
  top of the deck we require every schematic pin to pair with the layout net of its own name
  (without this, a cut input would still "match", as the damaged-contact test showed).
- Benches and the abutment array are checked flat: the kit's maximal deck (KLayout 0.30.8, deep
  mode) crashed with signal 11 on the hierarchical array; it never finished, so it would have
  counted as a failure, not a pass.
- The abutment array (every ordered pair of the 23 cells adjacent, rows R0 / MX / R0) found a
  real fault on its own: pSD bands of two rows meeting only at a corner where a tap (then
  without bands) sat diagonally to another; the tap now carries the bands, opened over its ties.
- Damage caught by tests: Metal1 and poly spacing cut (M1.b, Gat.b), the only gate contact
  removed, an hv stage without ThickGateOx, the 3.3 V NWell tied to VDD, a too-long run between
  taps (LU.a, LU.b), a kit cell copied into ours (XOR), a lost pair in the abutment walk, a LEF pin
  moved or deleted, a Liberty delay halved (comparison and off-grid arc check), a buffer's inner
  node cut (functional check after extraction), a shifter's gate contact removed (flip check),
  a level-shifter fit with s2 halved (balance check).

## Extraction and simulation

- Default extractor: **klayout-pex 2.5D, CC mode** (PyPI `klayout-pex` 0.6.12 in `.venv-pex/`, on
  pyenv's Python 3.12, installed by the Makefile). Why: it reads the same KLayout technology as the
  kit's LVS, runs its own LVS against our schematic, and lands within a few % of the kit Liberty on
  the kit's cells (see `shared/NOTES-kit.md`); Magic's caps run 5-10 % higher and its installed
  version is older than klayout-pex's Magic engine wants. `extract_cell(name, engine="magic")`
  gives the Magic netlist (a test runs the functional check on it).
- Extraction is cached by the hash of the bench GDS (written without timestamps) and its
  schematic; simulations by the hash of the deck text (which holds the netlist).
- ngspice runs one thread per deck (`set num_threads=1` added to our copy of the kit's
  `.spiceinit`), decks in parallel over the cores: with the kit's default OpenMP threads, eight
  decks at once ran 15-40x slower each (measured: one deck 1.75 s alone, 40 s in a batch of 8).

## Figures measured (this 8-core machine, 2026-12-16)

- Whole-library DRC + LVS (23 cells) plus the abutment array: 103 s wall (`make cells`).
- `lv_inv_4`: 10.89 um2 = 1.00 x sg13g2_inv_4. Its drive is ~1/3 of the kit's (one finger,
  W 0.80 / 1.20 um): extracted delay at tt 27 C, 1/10/100 fF is 26.7/49.2/256.7 ps against
  22.8/31.1/88.1 ps for sg13g2_inv_4 (worse), energy per transition 2.47/9.30/74.4 fJ against
  6.18/13.2/79.8 fJ (better). See `reports/kit_compare.md`.
- Six Liberty files from scratch (extraction + 72 characterisation decks of 49 points + DC
  tests): 164-192 s; rerun from cache: 4 s. One off-grid arc per cell within 10 % (worst seen 6.0 %).
- Level shifters (cc, cm, iso, dn) flip at 5 corners x 3 temperatures x {1.2/3.3 V, 1.08/3.0 V}:
  all 120 runs pass. `tl_ls_up_iso` holds Y at VSS (< 1 uV) with EN low and A low, high or
  floating, with VDD at 1.2 V or 0 V, at all 15 corner/temperature points; with EN high its clamp
  generator draws 5-13 uA from VDDH (EN low: < 1.3 nA).
  `tl_ls_up_cc` 79.8 um2 = 0.84 x sg13g2_LevelUp's bounding box (asked: 1/3, not reached); at tt
  27 C, 50 fF its mean delay is 952 ps against 825 ps for sg13g2_LevelUp (slower; not reached).
- Level-shifter beta refit: worst fit error 6.6 %; sized by the fit at an unfitted 0.3 ns input
  transition, rise and fall transitions of Q2 agree within 8.3 % at tt/ss x 3 temperatures.
- Tap spacing: runs of 36.5-37.4 um between taps are clean in the kit deck, 38.4 um fires LU.a;
  stated: 36.5 um.
- `make test` on a fresh clone (`.ci/run`, installs included): 135 passed, 640 s on 8 cores
  (the machine also running another test session); most of it is characterisation from scratch
  (Liberty regeneration, shifter grids, fits), which runs in parallel over `nproc` and, judging
  by per-deck times, should stay within about 30 minutes on 2 cores.

## Known gaps (left for the next session)

- sg13g2_LevelDown is not compared: klayout-pex stops at its ESD resistor; its Magic netlist
  aborted in ngspice ("timestep too small") in the shifter bench.
- The E_sc,ls fit uses a stand-in definition (energy against a 10 ps input edge); it does not yet
  separate the latch's contention from its switched capacitance and is not fit for sizing.
- Figures not reached: `tl_lv_inv_4` delay against sg13g2_inv_4 (the 3-site area cap leaves one
  lv finger in this row template), `tl_ls_up_cc` area (1/3 of sg13g2_LevelUp) and speed.
