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
| `taperloop/pcells/` | our PCells: MOS stages (lv/hv, N/P, W, L, fingers), contacts, vias, rails, well/implant/oxide bands |
| `taperloop/cells/` | the cell families: `logic.py` (inverters, buffers), `ties.py`, `phys.py` (tap, fill, decap) |
| `taperloop/views/` | CDL/SPICE schematics written from topology and sizes; Verilog models |
| `taperloop/signoff/` | kit DRC, kit LVS (verdict from the lvsdb), abutment array, XOR against kit cells, damaged copies |
| `docs/template.md` | the row template's figures, generated from `tech.py` (`make template`) |
| `reports/cells.md` | per cell: size, area, DRC markers, LVS status, check times |
| `lib/` | committed views: `tl.cdl`, `tl.v` (LEF and Liberty follow with characterisation) |

`build/` holds everything generated (GDS, benches, run directories) and is never committed.

## The row template in one paragraph

7.56 um rows (18 Metal1 tracks of 0.42 um) on a 0.48 um site `tl_site`. From the bottom: VSS
rail (Metal1), the 1.2 V NMOS window, the 1.2 V NWell with the 1.2 V PMOS window, then a
ThickGateOx band holding the 3.3 V NMOS window (between the two NWells, 1.84 um apart where
NW.b1 asks 1.80) and the 3.3 V NWell with the 3.3 V PMOS window, the VDDH Metal2 track over it,
and the VDD rail (Metal1) on the top edge. All bands run edge to edge in every cell, so any cell
abuts any other; rows mirror about either edge. Taps live only in `tl_tap`, at most 30 um of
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
- Damage caught by tests: Metal1 and poly spacing cut (M1.b, Gat.b), the only gate contact
  removed, an hv stage without ThickGateOx, the 3.3 V NWell tied to VDD, a too-long run between
  taps (LU.a, LU.b), a kit cell copied into ours (XOR), a lost pair in the abutment walk.

## Figures measured (8-core machine)

See `reports/cells.md` for per-cell figures.
