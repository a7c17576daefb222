# Frill

Frill is a set of KLayout QA decks for cell libraries built from dual-rail pass-transistor logic, and a small IHP SG13G2 library that proves them. The library gives every deck rule real cells to pass and real faults to catch, and it places the pass-transistor families beside the kit's static CMOS cells on the same silicon.

Cells are drawn by Python scripts on our own klayout.db PCells, from a rule table (`rules/template.toml`) and a hand-written CDL schematic per cell. The layout script reads its transistor sizes from the schematic, so the two cannot drift apart. LEF is generated from the layout, Liberty from ngspice runs on the netlists that `signoff extract` writes, and Verilog and the datasheet (`doc/datasheet.md`) from the cell script and the committed Liberty, with the datasheet's pass-input figures from a run of our own bench. All of them are committed, and `signoff run` holds them equal to the rebuilt ones.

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
    make update   # copy the rebuilt LEF, flow files, Liberty, Verilog and datasheet over the committed ones
    make sizing   # the XOR3 sizing sweeps of both families behind doc/sizing.md (not run by CI)

`make` uses the venv that `.ci/run` made (`build/venv/bin/python`) where it exists, and `python3` otherwise. Set `PYTHON` to use another Python with the packages of `requirements.txt`, and `JOBS` to the number of ngspice runs at once (the core count by default).

Each stage of `.ci/run` prints its time. On 2026-12-23, after characterisation started every edge from a settled cell, a clean clone of main, run with an empty HOME and pinned to two cores (`taskset -c 0,1 bash .ci/run`), passed with these stage times, 1198 s in all (20 min):

| Stage | Time on 2 cores (s) | Plan's budget on 2 cores (s) |
|---|---|---|
| install (venv and pip, Debian packages already present) | 14 | 180 |
| layout | 2 | 60 |
| extraction | 3 | 60 |
| characterisation, both corners | 464 | 1200 |
| views and datasheet with the pass-input bench, QA decks with their ngspice checks | 50 | 120 |
| block flow and streaming | 9 | 240 |
| pytest (1000 tests) | 437 | 360 |
| `signoff run`, with its four planted faults and three benches | 219 | 1080 |

Pytest runs over its share of the plan, which stands in `signoff/pending` as `ci:pytest_budget`. Characterisation took 0.356 s of a worker for each edge of `frill_xor3_dcvspgb_1` and 0.376 s for `frill_xor3_cpl_1` in that run, so the plan's whole library of about 4,700 edges would take roughly 850 s.

## QA decks

The decks are the product. Each one reads only a library's own files and one profile of a rule table, so it runs on any library drawn to a row template, ours or another:

    python -m frill.qa template --profile NAME [--rules FILE] --gds FILE... [--lef FILE...] --report DIR

`--rules` defaults to `rules/template.toml`. A profile is `[profile.NAME]` of that file. It gives the row, the Metal1 and Metal2 tracks, the Via1 landing, the well and implant heights, the edge clearances, the layers by the kit's names, the supply and body pins, the device subcircuits by type, the tap cell and every cell of the library with its dual-rail pin pairs. A profile length may name a kit rule (`pactiv_nwell = "NW.c"`), whose value is read from the kit's DRC table. `[profile.frill]` is the template that our cells are drawn to, and `[profile.sg13g2_stdcell]` describes the kit's own standard cells.

Every top cell of every GDS is checked as a cell of the library, or, where it places cells of the library, as a block. The deck writes `DIR/template.lyrdb`, which opens in KLayout's marker browser, `DIR/template.json`, a list of findings with rule, cell, place in um, measured value and limit, and `DIR/template.md`. It exits with 0 when it finds nothing, 1 with findings and 2 when it cannot run. A missing, empty or garbled GDS, LEF or rule table, a cell that the profile does not list, or a GDS layer that the profile does not name stops it with a message naming the file, and no report is written.

| Rule | Measured | Limit from the profile |
|---|---|---|
| `height`, `width` | the prBoundary box, and the LEF SIZE where a LEF is given | the row height, a whole number of sites, LEF equal to layout |
| `rail_width`, `rail_centre` | the band where Metal1 covers the whole cell width, at the top (power) and bottom (ground) edge | the rail width, centred on the edge |
| `rail_pin` | the labels on each rail | a label of a power pin of the profile on the top rail and of a ground pin on the bottom rail |
| `pin_access` | each signal pin (every labelled pin but the profile's supply and body pins): the best margin of a Via1 landing centred on a Metal2 and Metal1 track crossing inside the pin shape, the turned landing too except on the outer tracks (R1 of `doc/design_review.rst`) | not negative |
| `pair_tracks` | the Metal1 tracks where each pin of a listed pair has a landing | two of them next to each other |
| `nwell`, `psd` | the NWell and pSD edges, pSD of every cell but the tap | the template's heights, the NWell overhang and the full cell width |
| `tap_implant` | pSD of the tap cell | the inset from every edge |
| `edge_activ`, `edge_gatpoly`, `edge_metal1` | the nearest shape to each of the four edges, Metal1 off the rail bands (S3) | half the kit's spacing rule |
| `pactiv_psd`, `pgate_psd`, `pactiv_nwell` | PMOS diffusion and gate inside the cell's own pSD and NWell (D1) | pSD.c, pSD.i and NW.c |
| `tap_pitch` | in a placed block, the farthest point of each logic cell from a tap of its row | the tap pitch |

A new library's profile names its supply pins in `[profile.NAME.supplies]`. `power` and `ground` list them (VDD and VSS for ours, VPWR and VGND for a library that names them so), and every deck takes the rails and supplies from there, never from a pin's `*.PININFO` direction or the LEF's `USE`. `body` lists body pins (VPB and VNB, say). They are neither signals nor supplies, and the pairing deck and `pin_load` take each at the power level where it is the bulk of a PMOS and at the ground level under an NMOS, as a block ties them. `[profile.NAME.devices]` gives every MOS device subcircuit of the netlists its type (`sg13_lv_nmos = "nmos"`), which is all that the restoration deck needs of a device, and a subcircuit that it does not type stops the deck. `[profile.NAME.metal1] offset` puts the Metal1 tracks at offset + pitch * k, and is 0 when left out, as for ours and the kit's. Rows are flipped about their rails, so the offset must be 0 or half the pitch and the row height twice the offset plus tracks - 1 pitches. The rails are centred on the cell edges at any offset, and a signal track is one on which a Via1 landing clears both rails. A 4.62 um row with tracks from 0.21 um, for example, gives `offset = 0.21` and `tracks = 11`, and under 0.26 um rails its signal tracks are 1 to 9.

The pairing deck reads the LEF and SPICE or CDL netlists, with or without wiring capacitors and with or without AD, AS, PD and PS:

    python -m frill.qa pairing --profile NAME [--rules FILE] --lef FILE... --netlist FILE... [--gds FILE...] [--measured FILE] --report DIR

It writes `pairing.json` and `pairing.md`, and `pairing.lyrdb` where a GDS is given, with the same exit status. It reads a netlist's `.option scale`, so a CDL with sizes in microns under `.option scale=1u` gives the same loads as one in SI units, and a width or length that comes out outside 10 nm to 1 mm (a width in microns without a scale) stops the deck with a message. A device parameter that is not a number (`topography=normal`) is skipped, unless it is W or L. The supply levels come from the profile, never from the LEF's `USE`, and a subcircuit that holds devices but no power or ground pin of the profile stops the deck. Pairs come only from the profile's `dual_rail` list. A LEF macro with no entry (`pair_entry`), a listed pin that the LEF or the netlist lacks (`pair_pins`), and an unlisted pin beside one named as its complement (P beside PB or P_N, `pair_unlisted`) are findings. The load of an input is the charge it gives over its swing, the mean of its rising and falling edges and of the legal states of the other inputs, and the load of an output is its small-signal capacitance at its level. In each state the cell is settled at switch level, as the restoration deck does it, so a channel gated by a net made inside the cell turns on wherever that net is high, and then in volts. A channel passes the level that turns it on in full and the other level only as far as its threshold at that level lets it, so a net that an NMOS passes rises to VDD less a threshold (0.763 V in the XOR3's tree, where ngspice gives 0.774 V) and one that a PMOS passes falls to a threshold above VSS. An input moves the nets it reaches through channels that are on in both of its states, and it supplies each of them up to the level it can pass, a restorer supplying the rest. Every gate on a moving net draws the charge of the charge-sheet surface-potential equation between its two levels, with its channel at the level of its diffusions. Flat band, doping, the surface potential of inversion, the body factor, the quantum-mechanical correction, the charge area (`lap`, `dlq`, `dwq`), the overlaps (`lov`, `novo`), the outer fringe (`cfrw`) and the junctions come from the kit's PSP cards and the corner's `.params` (`[kit] models`, section `typical`, and the card of each device in `[kit.devices]`) by PSP 103's own geometry scaling, at the card's reference temperature of 27 C. For the extracted 0.13 um NMOS the charge length is 37.4 nm, which is why the drawn W*L*Cox gave 1.7 to 2.2 times the gate charge that ngspice draws. Wiring, overlaps and fringe count by how far their two ends move apart, so wiring to the complement of an input counts twice, and a net that nothing drives keeps its charge and follows the nets it couples to. `pair_load` fires where the larger load of a pair is more than `ratio` (1.10) times the smaller. A pass input's load is right in the mean and not edge by edge: on the rising edge the deck is 30% to 60% above ngspice, because the keeper helps earlier, and below it on the falling edge, which has no contention charge against the restorer.

`python -m frill.qa.pin_load` measures the same pins in ngspice at tt, sharing no code with the deck: an input by charge over swing with its pair switching together and the other inputs at each legal state in turn, an output by a small-signal analysis with an ideal source at its DC level. The pair rises, is held for `window_ns` of `[profile.NAME.pairing]` (2 ns) and falls again, and each edge's charge is taken over that window from the start of its ramp. The window is fixed because a node that an NMOS passes high creeps up in subthreshold, and its charge never settles. For every input, `pin_load.json` and the printed lines give the tail, the current still flowing at the end of the window in fF per ns, worst over states and edges. It is reported and not judged. A pin that draws under 1 aF, a figure that is not finite, a window shorter than the input ramp, a profile without `window_ns` or an unreadable netlist stops the run with exit status 2, and nothing is written. The window comes from runs of the clean `frill_xor3_dcvspgb_1` with 20 ns between edges (2026-12-23). From 2 ns on, every input's current times the time since its edge stays within 25% of its value at 20 ns, so the edge is over and what still flows is creep, and any window from 1 to 10 ns moves the load of C by -0.6% to +1.3%. At 2 ns the tails of the XOR3 are 0.003 to 0.021 fF/ns (0.18% to 0.31% of the load per ns), and with the planted no-keeper fault C and CB carry 0.28 fF/ns (about 5%). Given its file with `--measured`, the deck adds a `pair_agreement` finding wherever the ngspice ratio gives the other verdict or a load lies more than `band` (25%) from its ngspice figure, and the report gives both loads and ratios of every pair. In `make qa` on 2026-12-23 every pin of `frill_xor3_dcvspgb_1` lay within 9% of its ngspice figure (C 8.3% above, X 1.8% below), where the deck's earlier estimate put AB, C and CB 28% to 41% above it. Its supply and body nodes come from the profile as in the deck, and a missing power or ground port, or a body pin that is the bulk of both an NMOS and a PMOS or of no device, stops the run.

The restoration deck reads LVS netlists, with pin directions from their `*.PININFO` lines:

    python -m frill.qa restoration --profile NAME [--rules FILE] --netlist FILE... --report DIR

It writes `restoration.json` and `restoration.md`. Every subcircuit of the netlists is judged as a cell of its own, so a cell that a spare-cell macro places is judged alone and again, opened up, inside the macro. Each cell becomes a networkx graph with the nets as nodes and each MOS channel as an edge with its type and gate net. The deck needs nothing of a device but its type, which it takes from `[profile.NAME.devices]`, so it reads no model file. Every legal vector is applied to the inputs (the listed pairs complementary, the other inputs free), with the supplies of `[profile.NAME.supplies]` and the inputs at full swing. Each net is then settled by switch-level evaluation, repeated until no level changes, so that a keeper or a feedback PMOS counts only once its gate is driven. A channel whose gate is undecided is taken as off.

A storage loop (cross-coupled inverters, a latch's feedback through a clocked inverter or a transmission gate, a keeper) keeps no level in a vector that does not write it. Every net that gates a device and still has no level is therefore tried at low and then at high, upstream nets first, and each level that the cell does not drive the other way becomes a state of its own, so a latch or a flip-flop is judged in both of its states. A tried net that no channel drives keeps its level only as charge, unless a diode-connected device joins it to a supply at that level, as in the kit's tie cells. The search is bounded by count. It tries at most 10 nets in one vector (1024 states), and a cell that needs more stops the deck with a message naming the cell, the vector and the nets. A loop that holds neither level, such as a ring oscillator, leaves its nets undecided.

In each state a net is strong-high when conducting PMOS channels alone join it to a supply or an input that is high, and weak-high when it is high only through paths that hold an NMOS, and the same holds for low with the types swapped. The findings below each give their vector and the levels tried.

| Rule | Fires on |
|---|---|
| `weak_high`, `weak_low` | a weak high at a PMOS gate or an output pin, a weak low at an NMOS gate or an output pin |
| `contention` | a net joined to both levels at once |
| `floating` | a net held only as charge, high at a PMOS gate or low at an NMOS gate (the storage node of a latch without a keeper) |
| `undecided_output` | an output with no level (a disabled tristate output, by design) |
| `undecided` | a gate net whose loop holds neither level, or a vector that never settles |

For every cell that needed levels tried or was not judged in full, the report gives its vectors, the vectors settled by trying levels, the states judged, the nets settled that way, the nets held as charge and the nets and vectors still undecided. A cell with an undecided net is marked as not judged in full. A net that gates nothing and is no output (a stack node) needs no level and is only counted. Every clean net that an NMOS channel passes a high to is listed with its restorer: a cross-coupled PMOS pair, a feedback PMOS from an inverter, a PMOS pass device beside the NMOS ones (a transmission gate or a DPL tree), or a static pull-up gated by an input. A PMOS pull-up that is none of these is a `restorer` finding. The profile's supplies are supplies whatever a pin's `*.PININFO` direction says, so a CDL that marks VDD and VSS as inputs gives the same verdicts as one that marks them as supplies, and the report notes each direction that it overrode. A body pin that reaches a channel's drain or source, and a device subcircuit that the profile does not type, stop the deck with a message. The extracted netlists of our cells carry no `*.PININFO`, so `make` copies each with its schematic's line into `build/qa/netlists/`.

In `make qa` on 2026-12-23 the deck tried levels in 115 of the kit's 733 vectors. They lie in its 16 latches, flip-flops and clock gates, in `sg13g2_sighold` and in the two tie cells. Trying levels settled 94 nets and turned those 19 cells' 275 vectors into 388 states, and every one of the 19 was judged in full with no finding. The six tristate cells (`sg13g2_ebufn_*`, `sg13g2_einvn_*`) leave Z undecided while TE_B is high (12 vectors), and these are the kit's only restoration findings. Our own cells settle in every vector without trying a level.

`python -m frill.qa.restoration_spice` checks the deck's verdicts in ngspice at tt, 1.20 V and 25 C, sharing no code with the deck's graph:

    python -m frill.qa.restoration_spice --profile NAME [--rules FILE] --netlist FILE... --deck DECK_JSON --out FILE [--jobs N]

Its own switch-level pass picks the candidates. A net is a candidate for a high when, in some legal vector, a path of conducting channels that holds at least one NMOS joins it to a high supply or input, whatever else drives it too, so q and qb of the XOR3 are candidates although the keeper also drives them. The same holds for a low through a PMOS. A candidate that gates a PMOS (an NMOS for a low) or is an output pin is simulated in every legal vector that puts it at that level, one ngspice run per vector in its own folder under `build/qa/restoration_spice/`. A run holds two copies of the cell, every output of each loaded with the extracted `frill_inv_1`, and the second copy has the candidate held at its rail by an ideal source. Both judged figures are the current through the PMOS devices that the net gates (NMOS for a low), with the load inverter's where the net is an output, once in the operating point and once `settle_ns` (5 ns) after the input edge from the nearest vector in which the net sits at the other level. Each is divided by the same figure of the clamped copy, and the greater ratio over both figures and all vectors gives the verdict. A net is flagged at `flagged` (10) times or more and clean at `clean` (2) times or less, and a ratio in between is undecided, which fails. The whole supply current at 5 ns is recorded with its greatest ratio and is not judged, because the keeper of a restored tree is still recharging its internal nodes then. In `make qa` on 2026-12-23 it read 15.5 times the clamped cell for q of our XOR3 (A=1 B=1 C=1) and 7.47 times for qb, while the PMOS that q and qb gate carried 1.00 times their clamped current in DC and 0.92 to 0.97 times at 5 ns, so both are clean, as the deck says (`doc/qa/frill.md`).

A candidate that gates no device and is no output (p and pb of the XOR3), or that gates only devices of its own type (the gate of an NMOS pass device, left to the planned `weak_pass_gate` rule), is not simulated and is reported as not judged with its reason. It counts neither as clean nor as an agreement with the deck. Each cell gets one line of its nets by verdict (`frill_xor3_dcvspgb_1: ngspice clean q, qb; not judged p, pb`), and the last line counts the nets judged, agreeing and disagreeing and names those not judged. Every judged verdict is compared with the deck's report, which gives flagged for a `weak_high` or `weak_low` finding, the finding's own kind for a net that the deck left at no level or at one held as charge (`contention`, `floating`, `undecided`, `undecided_output`), which no ngspice verdict agrees with, and clean for any other net, because the deck judges every net of the cell. The profile's supplies are supplies whatever `*.PININFO` says, and a cell with a body pin stops the run, because it does not bias one. The check has no storage-loop search of its own and judges only cells that no other cell places, which is enough for our library and not for a library with latches (`todo:restoration_spice_storage`). The run prints and keeps every disagreement and exits 1 on one, an undecided net included. A not-judged net leaves the exit status as it is, so 0 says that every judged net agrees and says nothing of the others. It exits 2 when a netlist, the deck's report or a model file cannot be read or a vector does not converge. With the keeper removed (`tests/faults/xor3_dcvspgb_no_keeper.patch`, run on 2026-12-23), q and qb are flagged by the deck and by ngspice at 224 times in DC and 5.5e4 to 7.5e4 times 5 ns after the edge.

`make qa` runs the template deck on our cells and the routed `parity9`, the pairing deck and the restoration deck on our extracted netlists, each with its ngspice check, and all three decks on the kit's `sg13g2_stdcell` GDS, LEF and CDL, whose findings are reported and not required to be zero. On our own library `python -m frill.qa.listed build/qa/frill signoff/pending --profile frill` then passes a finding only where the profile expects it or `signoff/pending` lists it as a miss (`qa:DECK:CELL:RULE[:PIN]`). Any other finding fails the target, on any cell, and so does an expected finding or a listed miss that no longer fires, or a key that is both. Each report gives, for every rule that fires, what it measures and why that matters to a user of the library, and a profile's `reasons` table adds the cause found on its own library. `python -m frill.qa.doc` writes `doc/qa/frill.md` and `doc/qa/sg13g2_stdcell.md` from the reports, and `signoff run` holds both equal to the rebuilt ones. `make qa-bench` prints the time of the template and restoration decks on both libraries on one core (`frill.qa.bench`, a benchmark and not a test). On 2026-12-23 it gave a best of three runs of 0.62 s for the template deck on the kit's 84 cells and 0.15 s for the restoration deck over their 733 legal vectors (846 states), against a goal of 30 s each, and 0.06 s and under 0.01 s (16 vectors) for our 7 cells.

A finding that is a deck's intended result on a cell, and not a miss, is listed under `[[profile.NAME.expected]]` of the rule table. The CPL XOR3 is the case in point: its output inverters are driven by q and qb, which only the NMOS tree pulls high, as in the paper's CPL gate, so the restoration deck must flag both and its ngspice check must confirm them.

| Key | Meaning |
|---|---|
| `deck`, `cell`, `rule`, `pin` | the finding, `weak_high` or `weak_low` of the restoration deck on a cell of the profile |
| `reason` | why the cell is drawn so |
| `static_na` | the DC current in nA through the devices that the net gates, the greatest over the vectors that drive the net to its level in `python -m frill.qa.restoration_spice` |
| `run` | the run that measured it |

An unknown or missing key, an empty reason, a figure that is not a positive finite number, a cell that the profile does not list or an entry given twice stops every deck that loads the profile. `frill.qa.listed` passes an expected finding only on exactly its cell, rule and pin, where ngspice flags the same net and the measured current lies within 2% of `static_na`, and it prints the two figures side by side, as `doc/qa/frill.md` does under Expected findings. The 2% is our own band, which keeps the tabled figure current whenever the cell changes. With the keeper removed (`tests/faults/xor3_dcvspgb_no_keeper.patch`, in a scratch copy on 2026-12-23) and q and qb of the patched cell listed at 4.70 nA, `make qa-frill` passed and printed 4.696 nA for each. Listing 9.40 nA, the net p, or weak_low on qb made it fail. `tests/test_qa_listed.py` holds the same rule on another cell, another pin of the same cell, another rule on the same pin, and an expected finding that does not fire or that ngspice does not flag, to a failure.

## Characterisation

`python -m frill.char` writes `lib/frill_tt_1p20V_25C.lib` and `lib/frill_ss_1p08V_125C.lib`, the two corners of the locked limits. Tables are 5 input slews by 5 output loads, with 50% delay thresholds, 20% to 80% slew thresholds and a straight input ramp. One ngspice run per input, table point and corner holds a copy of the cell for each edge of the input, rising and falling in every state of the other inputs, and a table holds the slowest of those states. Each copy starts from the DC operating point of the state before its edge, as a cell does whose input has been still. This matters for `frill_xor3_cpl_1`, whose tree nodes go on rising through NMOS alone for microseconds after an edge, so an edge that closely follows another is faster than one from a settled cell. `tests/test_liberty_settled.py` runs every arc of that cell again at both corners, in decks of its own with `.meas` thresholds, each edge from the DC point of its side state, at 1000 ps and 20 ps with 1 fF and at the middle point (160 ps, 12 fF), and holds the tables to 5% or 2 ps either way. The rails of a dual-rail pair switch together, and the complement rail gets arcs of its own, so static timing follows whichever rail of a pair arrives later. Pin capacitance is charge over swing at the fastest slew and the lightest load, from the same runs, given for the pin's own rising and falling edges (`rise_capacitance`, `fall_capacitance`) and as their mean (`capacitance`). Leakage is given for every legal input state. Internal energy is counted as in the kit's own Liberty. It is the mean of the energy that VDD gives in the edge's window and the energy that VSS takes back, each less the current still flowing in the last fifth of the edge's window, taken over the whole window. That current is close to the leakage for every cell but `frill_xor3_cpl_1`. There q and qb are still below VDD, so the PMOS that they gate still draw the current that the datasheet gives under the cell's static current (5 ns after the edge), and its energy leaves that current out. Half the load's CV2 comes off for every output that switches, rising or falling. The switching input's own current is not counted, because it belongs to the load of the input's driver. A static input counts with the rail at its level, so a pass input held high (C or CB of the XOR3) adds to the VDD side and one held low to the VSS side, because an A or B edge moves charge through the tree between them while no arc of its own fires. Where X and XB switch together, each carries half of the event's energy. The convention was found by simulating the kit's `sg13g2_inv_1` (its `spice/sg13g2_stdcell.spice`) at 96.6 ps and 23.4 fF, a point of the kit's typical tables, under ten candidate conventions. Only the mean of VDD and VSS with half of CV2 off each edge, and an even split of a whole cycle's energy, which cannot be measured edge by edge, came within 10% of both of the kit's figures. The whole load CV2 off the rising edge, our earlier convention, gave +162% and -157%. `tests/test_char_spice.py` runs the kit's inverter through the same code at that point and holds it to the kit's figures within 10%. The run that the test makes gave 1.80 fJ rising and 1.70 fJ falling on 2026-12-23, against 1.71 and 1.75 fJ in the kit's Liberty. Over the kit's whole table the match holds within 10% at loads up to 39 fF at tt, and from 64.8 fF up our figures run above the kit's, by 11% at its middle point and up to 51% at 0.3 pF. The first comment of each file names the ngspice version, the kit's model file and section, and a digest of the cell scripts and schematics, the rule table, the locked limits and the frill modules that made it. Every run is single-threaded in its own folder under `build/char/`.

## Views

`lef/frill.lef` is the library LEF. Like the kit's `sg13g2_stdcell.lef` it holds the site `FrillSite` and then every macro, so a flow reads the kit's technology LEF and this one file, in that order:

    read_lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    read_lef lef/frill.lef

`python -m frill.views.lef` writes it from the cell GDS. Pins are the `Metal1.pin` shapes under their labels, the rest of Metal1 is OBS, and pin directions come from the `*.PININFO` line of the schematic. Characterisation, the datasheet and `signoff` read their sizes and abstracts from this file too, so there is no LEF of one cell.

Every signal pin carries the antenna data that OpenROAD's `check_antennas` needs, written as the kit's LEF writes it. `ANTENNAGATEAREA` (under `ANTENNAMODEL OXIDE1`) is the gate area, GatPoly over Activ, on the pin's net, and `ANTENNADIFFAREA` is the diffusion, Activ outside GatPoly, on that net. The net is traced in the cell's own layout through Metal1, Cont, GatPoly and diffusion, never through a channel, and a figure is written only where it is not zero. The pass inputs C and CB of the XOR3 reach diffusion and no gate. The figures below are those of the committed `lef/frill.lef`, and `tests/test_lef.py` compares the inverter's with a hand calculation from the schematic's fingers and the drawn drains, and the XOR3's gate areas with its schematic.

| Cell | Pins | Gate area (um2) | Diffusion area (um2) |
|---|---|---|---|
| `frill_inv_1`, `frill_buf_1` | A | 0.2418 | |
| `frill_inv_1`, `frill_buf_1` | Y, X | | 0.4074 |
| `frill_xor3_dcvspgb_1` | A, AB, B, BB | 0.104 | |
| `frill_xor3_dcvspgb_1` | C, CB | | 0.152 |
| `frill_xor3_dcvspgb_1` | X, XB | | 0.255 |

The template's routing numbers are in `flow/`, for any OpenROAD flow that places these cells. `flow/make_tracks.tcl` puts Metal1 and Metal2 on the template's tracks and the layers above on the pitch and offset of the technology LEF, and is sourced after `initialize_floorplan` in place of a platform's own file. OpenROAD counts track offsets from the die's lower-left corner but places rows on the absolute site grid, so the file takes the template's offsets from that corner, and `tests/test_flow.py` places rows under dies that start at (0, 0), (0.21, 0.21) and (0.5, 0.13) um and finds every pin track on a Metal1 track. `flow/tracks.info` gives the same tracks as the table of layer, direction, offset and pitch that the kit's LibreLane platform reads (it has no header line, because that reader takes every line as a track, and it assumes a die that starts at the origin). A flow's Metal1 follow-pins must be as wide as the cell rails (0.26 um). The kit's LibreLane platform draws 0.44 um (`PDN_RAIL_WIDTH`), which would leave 0.095 um between the rail and a 0.21 um Via1 landing on track 1 or 10, against M1.b of 0.18 um. No LibreLane run was made. `flow/check_outer_via1.tcl` is sourced after detailed routing. It fails the flow if a Via1 on an outer Metal1 track of a `FrillSite` row has any landing but the 0.21 um one of `Via1_XX`, because the router has no per-pin via choice and the tall landing breaks M1.b to the rail. `python -m frill.views.flow` writes all three from the rule table.

The first line of every generated LEF and flow file names its generator and a digest of its sources, which are each cell's script and schematic, the rule table and the `frill` modules that the generator imported (`frill.provenance.digest`). A commit hash would not do, because committing the view changes it. `make update` copies the rebuilt `lef/` and `flow/` files over the committed ones, and `signoff run` holds the two equal.

`doc/datasheet.md` is written by `python -m frill.views.datasheet` from the committed Liberty files and LEF, and from the written results of two runs, the pass-input bench (`build/bench/pass_inputs.json`) and the restoration deck's ngspice check (`build/qa/frill/restoration_spice.json`, which `make doc` and `make qa-frill` share). It imports neither tool. A cell script that sets `DONT_USE = "reason"` gets `dont_use : true; /* reason */` in the Liberty and the same reason in the datasheet, and the tap and fill cells carry theirs in the same way. A DONT_USE that is not one line of text, or a cell with no output and no DONT_USE, stops characterisation. For every net that ngspice flags, the cell's section gives the current through the PMOS that the net gates, in DC free and clamped and 5 ns after the edge, and the greatest DC current over the net's vectors as power beside the Liberty's leakage at tt. The section XOR3 cells beside the kit sets every cell of function A ^ B ^ C beside two `sg13g2_xor2_1` in series, with area, the slowest arc and the mean energy of an input event at both corners, leakage at both corners and the static current at tt. The kit's figures come from its own Liberty files at our middle table point (160 ps, 12 fF) by straight-line interpolation, an estimate from its tables and not a simulation of the pair. The first cell drives the second's pin capacitance, the second takes the first one's output slew, and each takes its slowest side state as our Liberty does. The pair's leakage is each cell's leakage in the state that the path gives it, which comes to twice the cell's mean, and its greatest state is given too. `tests/test_datasheet.py` compares the kit's pair with a hand calculation on a made-up cell whose tables are linear, its leakage state by state, and the static current with ngspice on the CPL test case's PMOS alone, within 5%.

## Wiring resistance

The extracted netlists carry Magic's wiring capacitance but no wiring resistance, because `signoff extract` with `parasitics = "rc"` fails on every tapless cell (`rc:extraction` in `signoff/pending`), so the library keeps `parasitics = "c"`. `python -m frill.rc`, which `make` runs as the target `rc`, stands in. KLayout joins each cell's GatPoly, Metal1 and diffusion through Cont, and every layout net is matched to its net of the extracted netlist. R is the net's GatPoly and Metal1 squares times the sheet resistance of the kit's typical interconnect file, plus every contact in series. Squares are counted rectangle by rectangle, long side over short side, which over-states any one path. C is the sum of the wiring capacitors on the net, without device capacitance.

The signal net of greatest R*C is then cut in a copy of its cell's extracted netlist, with the resistor between the drivers (or an input pin) and the gates (or an output pin) and all of the net's wiring capacitance beyond it. Both netlists go through the characterisation's own transients at tt and the middle table point. The check fails if any arc gains more than 5% or 2 ps, the tolerance to which `signoff run` holds the Liberty, and such a miss would have to stand in `signoff/pending` as `rc:added_delay`. In the run that wrote the committed `doc/rc.md` (`make update` on 2026-12-23), the worst net is qb of `frill_xor3_cpl_1`, with 575.0 ohm (0.977 ps). It adds at most 10.32 ps to an arc, on C/CB to X falling (3.9% against a limit of 13.35 ps), because qb gates the 3.6 um output NMOS, three fingers of 1.2 um, whose gate is strapped in poly below the devices. That is the least margin of any check on that cell. `tests/test_rc.py` compares the added delay with R times the far side's capacitance, the net's wiring plus the gates beyond it at the gate capacitance per um of `frill_inv_1`'s Liberty pin.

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
| `frill_xor3_cpl_1` | X = A ^ B ^ C, XB = !X | 8.64 by 4.62 | 39.9168 |

The areas are the `CELL.area_um2` figures of `signoff run signoff/frill.toml` (build/signoff/frill/report.json), and `tests/test_readme.py` holds this table to the committed LEF sizes.

The kit's `sg13g2_inv_1` is 1.44 um by 3.78 um (5.44 um2). `frill_inv_1` is 19% smaller in spite of the taller row, because its gates are turned to run along x and both devices fold into the height: the NMOS has two 0.39 um fingers and the PMOS three 0.36 um fingers (0.74 um and 1.12 um in the kit's cell).

`frill_buf_1` is two `frill_inv_1` stages side by side, like the kit's `sg13g2_buf_1` (1.92 um by 3.78 um). In the parity block it drives the true rail of each input while `frill_inv_1` drives the complement rail, and `doc/datasheet.md` gives the skew between the two.

`frill_xor3_dcvspgb_1` is the DCVSPG XOR3 with output inverters of the IBM comparison (Section 2). Its widths come from the sizing study in `doc/sizing.md` (`make sizing`, not run by CI). Its eight pass devices form one row whose diffusions are all shared, B is joined by a Metal1 line below the row, BB by a poly strap under that line and A and AB by poly above the row, the output inverters' NMOS sit in the bottom corners and every PMOS in a band under the VDD rail. The kit needs two `sg13g2_xor2_1` for the same function, 2 times 3.84 um by 3.78 um (29.03 um2), so the Frill cell is 16% smaller. The pins of C and AB share a Metal2 column, as do CB and A, so a router reaches one of each pair from below and the other from above.

`frill_xor3_cpl_1` is the CPL gate of the same comparison (Figure 2(a) there): the same NMOS tree, then output inverters with a strong NMOS and a weak PMOS and no keeper. Its widths come from the CPL section of `doc/sizing.md`, and they make it the largest cell of the library. Each pass device is 1.5 um wide, as tall as an NMOS may reach under NW.d of the NWell, and each output NMOS is 3.6 um, folded into three fingers of 1.2 um. The schematic keeps one device per transistor, and LVS merges the fingers.

The pass devices form one row of single fingers, with the diffusions P C PB CB P QB PB Q P under the gates BB B BB B A AB A AB. Each diffusion has its contacts only at the top or the bottom of its finger, so Metal1 runs across the row itself. PB joins its two bottom contacts at their own level, P has a level above it, QB one above P and Q runs at the top contacts. That is every level a 1.5 um finger holds, and the script stops with a message for pass devices outside 1.46 um to 1.52 um. Above the row BB and AB are poly straps, and B and A are Metal1 lines between pads on their gates. Q and QB run out of the row's right end to two poly pads in the gap before the inverters. Q's poly straps the tops of Q's three gates between the NMOS and the PMOS, QB's runs down and straps the bottoms of QB's gates under the NMOS, and the two PMOS sit on the middle gate columns. The cell is 8.64 um wide (18 sites), 63.6% larger than `frill_xor3_dcvspgb_1` and 37.5% larger than two `sg13g2_xor2_1`.

Its Liberty marks it `dont_use`, so that synthesis never picks it, and a block places it by hand. Q and QB reach only VDD less a threshold, so the output inverters' PMOS are not fully off. The restoration deck reports them as `weak_high`, which is the cell's intended finding, and its ngspice check flags both.

## Pass inputs

C and CB of `frill_xor3_dcvspgb_1` feed its pass tree, so the cell that drives them supplies the current that moves the internal nodes. The Liberty and signoff's own re-simulation drive them from ideal sources, and static timing cannot see the difference, because the net on C does not switch. `benches/pass_inputs.sp` measures it. It is a `[[bench]]` of `signoff/frill.toml`, run by `signoff run` at both corners, with three copies of the cell on the same A, AB, B and BB ramps at the Liberty's middle table point (160 ps input slew, 12 fF on X and XB), each with C low and with C high. The first copy takes C and CB from ideal sources, the second from the X and XB of another `frill_xor3_dcvspgb_1`, as at the root of `parity9`, and the third from `frill_buf_1` and `frill_inv_1`. For every arc from A, AB, B and BB to X and XB, rising and falling, the deck prints the added delay in ps and as a share of the ideal delay, the worst over side states, and the bounce of the static C and CB rails.

The `[[spec]]` rows hold both driven copies to 5% per arc, the tolerance of signoff's `arcs` check, and to a bounce of 10% of VDD, which its `logic` check calls settled. The XOR3-driven copy misses both, and the buffer-driven copy, which is how every first-level XOR3 of `parity9` is driven, misses the 5% on every arc, so each of those rows is listed in `signoff/pending` with its figures. Its bounce meets 10% only with A and B on the bench's 160 ps ramps. With A and B from `frill_buf_1` and `frill_inv_1`, as in `parity9`, it fails. The delays in ps are stretch rows for the datasheet. `python -m benches.pass_inputs` writes the deck, and `make doc` runs `signoff sim signoff/frill.toml pass_inputs` and puts its figures in the Pass inputs section of `doc/datasheet.md`. `tests/test_pass_inputs.py` runs the deck's measurements on stand-in cells of known delay.

## Cold corner

A two-deep NMOS pass node sits lowest at the cold end of the slow corner (ss, 1.08 V, -40 C), so every XOR3 is benched there, and that point is benched and not characterised. `python -m benches.cold` writes `benches/cold_CELL.sp` for each XOR3 from its schematic's ports. The deck walks A, B and C through all eight legal vectors in Gray order and back to the first, one input per edge, holds each vector for 5 ns and reads the outputs at its end. A node that an NMOS passes high creeps up in subthreshold long after the edge, so the time is fixed, as in the restoration check. Two copies of the cell run side by side:

| Copy | A, B and C with their complements from | Stands for |
|---|---|---|
| `buf` | `frill_buf_1` on the true rail and `frill_inv_1` on the complement | a first-level XOR3 of `parity9` |
| `xor` | X and XB of three more cells of the same family, each switched on A by a `frill_buf_1` and `frill_inv_1` pair with B and C held low | the root XOR3 of `parity9` |

X and XB of each copy feed C and CB of one more cell of the family, the heaviest load that `parity9` puts on an XOR3 output (the root itself drives `frill_buf_1`). For each copy and output the deck prints the worst distance from the right rail over the walk in % of VDD, and for each copy the lowest level of the tree node (q or qb) that should be high. It also prints the temperature and supply of the run. The `[[spec]]` rows hold every output within 10% of its rail, the share that signoff's logic check calls settled, and the temperature and supply to exactly -40 C and 1.08 V. They apply at `ss_1p08V_125C` only, with `at = {temp = -40, vdd = 1.08}`, and the tree levels are stretch rows. In `signoff sim signoff/frill.toml cold_frill_xor3_dcvspgb_1` on 2026-12-23, on the extracted netlists, every output of `frill_xor3_dcvspgb_1` came within 0.0044% of its rail and the keeper held the high tree node at 1.0799 V. `signoff sim signoff/frill.toml cold_frill_xor3_cpl_1` on the same day gave the sized `frill_xor3_cpl_1` a high tree node of only 0.530 V 5 ns after an edge (0.520 V in the root copy), and X and XB ended 25.1% and 32.1% of VDD from their rails from the first-level drive and 84.3% and 36.6% from the root drive, against 10%. These are listed misses (`frill:spec:cold_frill_xor3_cpl_1_*`), the family's weakness at that corner, which the CPL section of `doc/sizing.md` found in every size it swept. `tests/test_cold.py` runs the deck's measurements on stand-in cells of known levels and compares the CPL tree level with a run of the lone cell from ideal sources.

## Test block

`block/parity9` is the hybrid 9-bit parity checker of the IBM comparison (Section 4): every input drives a first-level XOR3 as a pair, through `frill_buf_1` on the true rail and `frill_inv_1` on the complement rail, and a fourth XOR3 combines the three. A second tree of four `frill_xor3_cpl_1` computes the same parity from the same input pairs, and each tree's result leaves through `frill_buf_1` (`parity`, `parity_b`, `parity_cpl` and `parity_cpl_b`). The CPL cells are placed by hand in the netlist, because their Liberty marks them `dont_use`. `make block` places and routes it in OpenROAD (`block/parity9/flow.tcl`, one Tcl file per step, with every template number written from the rule table by `template.py`) and streams it to GDS in KLayout (`stream.py`). The flow places a full column of taps every 60 sites, a Metal1 follow-pin and Metal2 straps over the tap columns, fills the rows with the fill cells and routes on Metal2 to Metal4. The flow reads the technology LEF and then `lef/frill.lef`, and takes its tracks and its outer-track Via1 check from `flow/`. After routing, `antenna.tcl` runs `check_antennas` and fails the flow on any violation. It also fails unless every net that reaches a gate pin was judged, because a LEF without antenna data would otherwise pass with nothing judged. In `make block` on 2026-12-23, on 8 cores, the log gave `antenna: 33 of 47 signal nets reach a gate pin, check_antennas judged 33 and found 0 violations`. The fourteen nets left out meet only diffusion. Ten of them reach the C and CB inputs of an XOR3 and four are the block's outputs. `signoff run` holds the routed block to the kit's DRC and to LVS, and `tests/test_block.py` simulates its Verilog over all 512 inputs and checks both trees and all four outputs. In a `.ci/run` pinned to 2 cores on 2026-12-22, OpenROAD took 4.8 s and the whole `make block` 6 s, against a budget of 4 minutes.

## Layout of the repository

| Path | Contents |
|---|---|
| `rules/template.toml` | the rule table |
| `cells/` | `CELL.py` layout scripts and `CELL.cdl` schematics |
| `frill/` | `qa/` (the QA decks and their reports), `pcells.py`, `layout/` (builder), `char/` (characterisation), `views/` (LEF, antenna, flow, Verilog and datasheet writers), `rc.py` (wiring resistance), `spice.py`, `liberty.py`, `logic.py`, `provenance.py` (source digests for view headers) |
| `sizing/` | the XOR3 sizing study |
| `benches/` | our own `[[bench]]` decks for signoff and their generator |
| `block/parity9/` | the test block: Verilog, OpenROAD flow and stream script |
| `lef/`, `lib/`, `verilog/` | committed generated views |
| `flow/` | committed generated files for OpenROAD flows: tracks (Tcl and tracks.info) and the outer-track Via1 check |
| `signoff/` | `frill.toml`, the locked `frill.limits.toml`, `pending` |
| `doc/` | `qa/` (the QA reports of each library), `datasheet.md`, `rc.md`, `sizing.md`, `design_review.rst` (faults found in the plan, and the test or run that covers each) |
| `tests/` | pytest files, `cases/` (our own inputs), `fixtures/`, `faults/` |

The plan's own open rows in `signoff/pending` are keyed `todo:NAME`, not `frill:todo:NAME`, because `signoff` reads any row under the configuration's name as one of its checks.
