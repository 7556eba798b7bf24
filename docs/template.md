# Row template (generated from `taperloop/tech.py` by `taperloop template`)

All figures in um, measured from the cell's bottom edge (VSS). Every band runs across the
full width of every cell, so any two cells abut, lv beside hv, and a row mirrored about
either edge meets a copy of itself.

| figure | value | note |
|---|---|---|
| row height | 7.56 | 18 Metal1 tracks x 0.42 um |
| site | 0.48 x 7.56 | LEF `SITE tl_site`, CLASS CORE, SYMMETRY X Y |
| VSS rail | Metal1, 0.44 wide, centred on y=0 | shared with the row below (mirrored at VSS) |
| VDD rail (1.2 V) | Metal1, 0.44 wide, centred on y=7.56 | shared with the row above (mirrored at VDD) |
| VDDH (3.3 V) | Metal2 track y=6.5..6.94 | its own track inside the row, never a shared rail |
| 1.2 V NMOS window (Activ) | y=0.3..1.1 | p-substrate next to VSS |
| 1.2 V NWell (VDD) | y=1.41..3.25 | band across every cell |
| 1.2 V PMOS window (Activ) | y=1.72..2.94 |  |
| pSD over 1.2 V PMOS | y=1.42..3.24 | band; opened over tl_tap's N+ tie |
| ThickGateOx | y=3.28..7.56 | band; meets the mirrored row's at the VDD edge |
| 3.3 V NMOS window (Activ) | y=3.87..4.47 | p-substrate between the NWells |
| 3.3 V NWell (VDDH) | y=5.09..7.56 | band; meets the mirrored row's at the VDD edge |
| 3.3 V PMOS window (Activ) | y=5.71..6.94 |  |
| pSD over 3.3 V PMOS | y=5.31..7.56 | band; opened over tl_tap's N+ tie, closed along the VDD edge |
| left/right edges | Activ >= 0.18 from the cell edge | NWell, ThickGateOx, pSD bands run edge to edge |
| tap spacing | <= 36.5 um of cells between two tl_tap | rows start and end with tl_tap |

## Rules that set the heights

Values from the kit deck (`sg13g2_tech_default.json`; a test compares them):

| relation | rule value |
|---|---|
| 1.2 V NMOS to 1.2 V NWell (NW.d) | 0.31 |
| NWell around 1.2 V PMOS (NW.c) | 0.31 |
| 1.2 V NWell to 3.3 V NWell, different nets (NW.b1) | 1.8 |
| hv N+ to any NWell inside ThickGateOx (NW.d1) | 0.62 |
| NWell around hv P+ inside ThickGateOx (NW.c1) | 0.62 |
| ThickGateOx over hv gate / to thin gate (TGO.c / TGO.d) | 0.34 |
| pSD around thin PMOS gates (pSD.i) | 0.3 |
| pSD around thick PMOS gates (pSD.i1) | 0.4 |
| pSD to thick NMOS gates (pSD.j1) | 0.4 |
| substrate tie in ThickGateOx to NWell (NW.f1) | 0.62 |
| distance to a tie (LU.a / LU.b) | 20.0 |

`check_template()` finds no violated relations.

## Choices

- No `DigiBnd` marker is used: the cells meet the full thick-oxide rules (NW.c1 0.62, not the
  relaxed NW.c1.dig), so nothing depends on a marker layer.
- Taps only in `tl_tap`: substrate ties next to VSS and between the NWells, the 1.2 V NWell
  tied to VDD, the 3.3 V NWell tied to VDDH through Via1. LU.a / LU.b (20 um to a tie) hold
  with at most 36.5 um of cells between taps: every device is then within
  18.2 um horizontally and 7.6 um vertically of a tie. Shown on every CI
  run, on one kit DRC sheet (tests/test_tap_spacing.py: tl_tap | run | tl_tap, a tl_hv_inv_16
  in the middle of each run): the stated spacing's run of 36.48 um (76 sites) and one of
  37.92 um (79 sites) give 0 markers, 38.40 um (80 sites) fires LU.a alone, the farthest P+
  in the 3.3 V NWell 20.01 um from a tie; our own check fails a 36.96 um run (77 sites) by
  name. A row with a 70 um run fires LU.a / LU.b too (tests/test_abut.py).
- The 3.3 V PMOS window ends 0.62 um below the VDD edge (NW.c1), so a row may end at VDD
  without a mirrored neighbour.
- The pSD bands run edge to edge in every cell, `tl_tap` included (opened over its N+ ties,
  the 3.3 V band closed by a strip along the VDD edge), so two rows never meet with pSD
  touching only at a corner (pSD.a), wherever their taps fall. The tap's substrate-tie pSD
  next to VSS stops 0.16 um short of the edge: 0.32 um (pSD.b) to a mirrored row's.
- Every cell keeps its diffusion 0.18 um from its side edges (more than Act.b / 2).
- Level shifters may draw their own ThickGateOx box (a thick-oxide PMOS in the 1.2 V NWell
  of `tl_ls_dn`); such a box stops at least TGO.e / 2 = 0.43 um inside the cell's side edges
  and merges with the ThickGateOx band.
