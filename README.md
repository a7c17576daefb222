# Frill

Frill is a set of KLayout QA decks for cell libraries built from dual-rail pass-transistor logic, and a small IHP SG13G2 library that proves them. The library gives every deck rule real cells to pass and real faults to catch, and it places the pass-transistor families beside the kit's static CMOS cells on the same silicon.

Cells are drawn by Python scripts on our own klayout.db PCells, from a rule table (`rules/template.toml`) and a hand-written CDL schematic per cell. The layout script reads its transistor sizes from the schematic, so the two cannot drift apart. LEF is generated from the layout, Liberty from ngspice runs on the netlists that `signoff extract` writes, and Verilog and the datasheet (`doc/datasheet.md`) from the cell script and the committed Liberty. All of them are committed, and `signoff run` holds them equal to the rebuilt ones.

## Requirements

| Tool | Use |
|---|---|
| `signoff` | sign-off of every cell and view (required) |
| IHP SG13G2 kit under `$PDK_ROOT` | layers, rule values, device models, DRC and LVS |
| KLayout 0.30, Magic, netgen | layout, extraction and LVS, through `signoff` |
| ngspice 45 | simulation, through `signoff` |
| Icarus Verilog | tests of the Verilog models and the block |
| OpenROAD | placement and routing of the test block |
| Python 3.11 with `requirements.txt` | the generators and tests |

`signoff` is our sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is a row of `signoff/pending`, which lists what is not met or not built yet, with its reason. No release is cut while that list holds a row.

## Use

On a fresh machine, `.ci/run` installs what is missing (Debian packages and a Python venv in `build/venv`) and then runs `make test`. After that:

    make          # layout, extraction, characterisation and views of every cell, into build/
    make test     # the same, then pytest and signoff run signoff/frill.toml
    make update   # copy the rebuilt LEF, Liberty, Verilog and datasheet over the committed ones
    make sizing   # the XOR3 sizing sweep behind doc/sizing.md (not run by CI)

Set `PYTHON` to a Python with the packages of `requirements.txt` (`make PYTHON=build/venv/bin/python`) and `JOBS` to the number of ngspice runs at once (the core count by default).

## Characterisation

`python -m frill.char` writes `lib/frill_tt_1p20V_25C.lib` and `lib/frill_ss_1p08V_125C.lib`, the two corners of the locked limits. Tables are 5 input slews by 5 output loads, with 50% delay thresholds, 20% to 80% slew thresholds and a straight input ramp. One ngspice run per input, table point and corner walks the input through both edges in every state of the other inputs, and a table holds the slowest of those states. The rails of a dual-rail pair switch together, and the complement rail gets arcs of its own, so static timing follows whichever rail of a pair arrives later. Pin capacitance is charge over swing, leakage is given for every legal input state, and internal energy excludes the load's CV2. Every run is single-threaded in its own folder under `build/char/`.

## Wiring resistance

The extracted netlists carry Magic's wiring capacitance but no wiring resistance, because `signoff extract` with `parasitics = "rc"` fails on every tapless cell (`rc:extraction` in `signoff/pending`), so the library keeps `parasitics = "c"`. `python -m frill.rc`, which `make` runs as the target `rc`, stands in. KLayout joins each cell's GatPoly, Metal1 and diffusion through Cont, and every layout net is matched to its net of the extracted netlist. R is the net's GatPoly and Metal1 squares times the sheet resistance of the kit's typical interconnect file, plus every contact in series. Squares are counted rectangle by rectangle, long side over short side, which over-states any one path. C is the sum of the wiring capacitors on the net, without device capacitance.

The signal net of greatest R*C is then cut in a copy of its cell's extracted netlist, with the resistor between the drivers (or an input pin) and the gates (or an output pin) and all of the net's wiring capacitance beyond it. Both netlists go through the characterisation's own transients at tt and the middle table point. The check fails if any arc gains more than 5% or 2 ps, the tolerance to which `signoff run` holds the Liberty, and such a miss would have to stand in `signoff/pending` as `rc:added_delay`. In the run that wrote the committed `doc/rc.md`, the worst net is qb of `frill_xor3_dcvspgb_1`, with 539.5 ohm and 1.687 fF (0.91 ps). It adds at most 2.33 ps (0.75%) to an arc, and the closest arc to its limit gains 2.07 ps against 12.36 ps. `tests/test_rc.py` compares the added delay with R times the far side's capacitance, the net's wiring plus the gates beyond it at the gate capacitance per um of `frill_inv_1`'s Liberty pin.

## Template

Rows are 4.62 um high, two Metal1 tracks taller than the kit's 3.78 um row, so that dual-rail cells can keep each true and complement pin pair on neighbouring tracks. The site `FrillSite` is 0.48 um wide, one Metal2 pitch. Rails are Metal1, 0.26 um wide, so a 0.21 um Via1 landing on track 1 or 10 keeps 0.185 um from the rail (M1.b is 0.18 um). Every number of the template is in `rules/template.toml`, and kit rule values are read from the kit's own DRC table.

Cells are tapless. `frill_tap_1` ties the substrate and the NWell, and the block places a column of taps every 60 sites. Tap cells carry no pSD beside a PMOS, so every PMOS keeps pSD.c and pSD.i inside its own cell's pSD. That pSD stops 0.155 um (half of pSD.b) under the VDD edge, because with taps staggered between rows one row's pSD can end exactly where the other's begins, and two regions meeting at a corner break pSD.a. NWell overhangs each side edge by 0.13 um and merges with the neighbour's, so a PMOS at a row end still keeps NW.c from its own NWell edge. Activ and GatPoly keep half their spacing rule from all four edges, because rows are flipped about the shared rails.

Dual-rail pins are listed as true and complement pairs in `[profile.frill.dual_rail]` of the rule table. The Verilog models and the `legal` pairs of the sign-off configuration come from that list, and a model drives its outputs to X unless every input pair is exactly 0 and 1.

## Cells

| Cell | Function | Size (um) | Area (um2) |
|---|---|---|---|
| `frill_inv_1` | Y = !A | 0.96 by 4.62 | 4.4352 |
| `frill_buf_1` | X = A | 1.92 by 4.62 | 8.8704 |
| `frill_tap_1` | substrate and NWell ties | 0.96 by 4.62 | 4.4352 |
| `frill_fill_1`, `frill_fill_2`, `frill_fill_4` | filler | 0.48, 0.96, 1.92 by 4.62 | 2.2176, 4.4352, 8.8704 |
| `frill_xor3_dcvspgb_1` | X = A ^ B ^ C, XB = !X | 5.28 by 4.62 | 24.3936 |

The areas are the `CELL.area_um2` figures of `signoff run signoff/frill.toml` (build/signoff/frill/report.json), and `tests/test_readme.py` holds this table to the committed LEF sizes.

The kit's `sg13g2_inv_1` is 1.44 um by 3.78 um (5.44 um2). `frill_inv_1` is 19% smaller in spite of the taller row, because its gates are turned to run along x and both devices fold into the height: the NMOS has two 0.39 um fingers and the PMOS three 0.36 um fingers (0.74 um and 1.12 um in the kit's cell).

`frill_buf_1` is two `frill_inv_1` stages side by side, like the kit's `sg13g2_buf_1` (1.92 um by 3.78 um). In the parity block it drives the true rail of each input while `frill_inv_1` drives the complement rail, and `doc/datasheet.md` gives the skew between the two.

`frill_xor3_dcvspgb_1` is the DCVSPG XOR3 with output inverters of the IBM comparison (Section 2). Its widths come from the sizing study in `doc/sizing.md` (`make sizing`, not run by CI). Its eight pass devices form one row whose diffusions are all shared, B and BB are joined in Metal1 below the row and A and AB by poly above it, the output inverters' NMOS sit in the bottom corners and every PMOS in a band under the VDD rail. The kit needs two `sg13g2_xor2_1` for the same function, 2 times 3.84 um by 3.78 um (29.03 um2), so the Frill cell is 16% smaller. The pins of C and AB share a Metal2 column, as do CB and A, so a router reaches one of each pair from below and the other from above.

## Test block

`block/parity9` is the hybrid 9-bit parity checker of the IBM comparison (Section 4): every input drives a first-level XOR3 as a pair, through `frill_buf_1` on the true rail and `frill_inv_1` on the complement rail, and a fourth XOR3 combines the three. `make block` places and routes it in OpenROAD (`block/parity9/flow.tcl`, one Tcl file per step, with every template number written from the rule table by `template.py`) and streams it to GDS in KLayout (`stream.py`). The flow places a full column of taps every 60 sites, a Metal1 follow-pin and Metal2 straps over the tap columns, fills the rows with the fill cells and routes on Metal2 to Metal4. The router has no per-pin via choice, so `access.tcl` fails the flow if a Via1 on an outer track has any landing but the 0.21 um one. `signoff run` holds the routed block to the kit's DRC and to LVS, and `tests/test_block.py` simulates its Verilog over all 512 inputs. In a `.ci/run` pinned to 2 cores on 2026-12-22, OpenROAD took 4.8 s and the whole `make block` 6 s, against a budget of 4 minutes.

## Layout of the repository

| Path | Contents |
|---|---|
| `rules/template.toml` | the rule table |
| `cells/` | `CELL.py` layout scripts and `CELL.cdl` schematics |
| `frill/` | `pcells.py`, `layout/` (builder), `char/` (characterisation), `views/` (LEF, Verilog and datasheet writers), `rc.py` (wiring resistance), `spice.py`, `liberty.py`, `logic.py` |
| `sizing/` | the XOR3 sizing study |
| `block/parity9/` | the test block: Verilog, OpenROAD flow and stream script |
| `lef/`, `lib/`, `verilog/` | committed generated views |
| `signoff/` | `frill.toml`, the locked `frill.limits.toml`, `pending` |
| `doc/` | `datasheet.md`, `rc.md`, `sizing.md`, `design_review.rst` (faults found in the plan, and the test or run that covers each) |
| `tests/` | pytest files, `cases/` (our own inputs), `fixtures/`, `faults/` |

The plan's own open rows in `signoff/pending` are keyed `todo:NAME`, not `frill:todo:NAME`, because `signoff` reads any row under the configuration's name as one of its checks.
