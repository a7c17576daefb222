Design review
=============

The plan was reviewed twice before the first cells were drawn, and its changes were reviewed once more. Each finding below has its failing case, its severity, the fix that is now in the design and the test or run that covers it. A finding whose part is not built yet says so and keeps a row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A Via1 landing on a pin on track 1 or 10 (0.21 um high, Via1_XX) keeps only 0.175 um from a 0.28 um rail, against M1.b of 0.18 um. A 0.29 um landing (Via1_YX) keeps 0.135 um.
     - high
     - Rails are 0.26 um wide (``rules/template.toml``), which leaves 0.185 um. Outer-track pins take the 0.21 um landing, and the block flow keeps the router to it there.
     - ``tests/test_outer_track_landing.py`` draws the landing on both outer tracks and measures 0.185 um at 0.26 um, 0.18 um at 0.27 um and 0.175 um at 0.28 um, and 0.145 um for a Via1_YX landing at 0.26 um. In the routed ``parity9`` block, ``flow/check_outer_via1.tcl``, which ``python -m frill.views.flow`` writes from the rule table and the block flow sources, fails the flow on any Via1 of an outer track whose landing is not 0.21 um high (``tests/test_block_access.py`` plants one), and the ``routed`` item of ``signoff run`` passes the kit's DRC on the block. A copy of the routed DEF with one such via swapped to Via1_YX failed that DRC with M1.b. The template deck's ``pin_access`` rule takes only the 0.21 um landing on the outer tracks, and ``tests/test_qa_template.py`` holds it one grid step either side of the limit.
   * - R2
     - Each XOR3 input must be measured in four side states and two edges. With X and XB swept apart the library needs about 9,400 transients, about 52 minutes on 2 cores.
     - high
     - X and XB are loaded alike, and one transient per input group, table point and corner holds a copy of the cell for each side state and edge, each from the DC point of the state before its edge. A maximum step of 5 ps (or a tenth of the input ramp) is kept, because the tables hold signoff's 5% or 2 ps with it.
     - ``make JOBS=2 char`` on 2026-12-22 (2 workers on an 8-core machine) took 281 s for both corners, 4.7 minutes against the 20-minute share on 2 cores, with 0.444 s of a worker for each edge of the extracted XOR3 and 0.265 s for the inverter. A whole ``.ci/run`` pinned to 2 cores (``taskset -c 0,1``) on the same day, after ``frill_buf_1`` was added, took 362 s for characterisation (0.544 s of a worker per XOR3 edge) and about 8 minutes in all. Since every edge starts from a settled cell (L1), the clean-clone ``.ci/run`` of 2026-12-23 on two cores took 464 s for characterisation, 0.356 s of a worker per edge of the DCVSPGB XOR3 and 0.376 s of the CPL XOR3. Each CI run prints the same figures. The ``arcs`` check of ``signoff run`` holds the tables to its own simulations.
   * - R3
     - The no-keeper XOR3 draws about 2 nA in DC against a few hundred pA of whole-cell leakage, a ratio inside the undecided band.
     - high
     - The DC figure is the current through the PMOS gated by the candidate net, against the same device with the net clamped to VDD.
     - ``python -m frill.qa.restoration_spice``, with ``tests/test_restoration_spice.py``. On the extracted no-keeper fault, q and qb pass 4.7 nA through their output PMOS in DC against 0.021 nA with the net clamped (224 times), and 1.2 to 1.6 uA 5 ns after an edge (5.5e4 to 7.5e4 times), so the deck and ngspice both flag them, and the ``xor3_dcvspgb_no_keeper`` row of signoff's ``faults`` check holds that (it runs the whole ``make qa-frill`` and looks for the ngspice verdict). In the clean cell both judged figures are taken at the gated devices (T0): q and qb read 1.00 times in DC and 0.92 to 0.97 times at 5 ns and are clean, as the deck says. The whole supply current at 5 ns, which read 7.5 to 15.5 times for q and qb because the keeper still recharges the tree's internal nodes, is recorded and not judged. p and pb gate no device and are no output, so they are reported as not judged.
   * - R4
     - A two-deep NMOS pass node reaches 0.51 V at ss, 1.08 V, -40 C, where a CPL output inverter sized at the Liberty corners may not switch.
     - medium
     - A cold bench runs every legal vector of the CPL and DPL cells and the CPL ring at that corner.
     - ``benches/cold_frill_xor3_dcvspgb_1.sp`` and ``benches/cold_frill_xor3_cpl_1.sp`` (``python -m benches.cold``) are ``[[bench]]`` rows of ``signoff run`` at ss, 1.08 V, -40 C with ``[[spec]]`` rows of 10%, and ``tests/test_cold.py`` checks their measurements on stand-in cells and the CPL tree level against a second, hand-written deck. The CPL sizing study (``python3 -m sizing --family cpl``, ``doc/sizing.md``) takes the cold corner as a legality condition. On 2026-12-23 the DCVSPGB cell came within 0.0044% of its rails there. The sized CPL cell (pass 1.5 um, inverter 3.6/0.4 um) missed: 5 ns after an edge its tree node sat at 0.52 to 0.53 V and X and XB ended 25% to 84% of VDD from their rails (``frill:spec:cold_frill_xor3_cpl_1_*`` in ``signoff/pending``), and no size of the sweep meets the bench when a CPL cell drives another. The CPL ring at this corner is not built (``todo:cold_bench``).
   * - R5
     - In the block the complement input of a first-level XOR3 arrives about 65 ps after the true one, and static timing follows the true rail alone.
     - medium
     - Complement input pins get their own arcs, the block's buffer and inverter are matched within a stated skew, and the fixed-driver bench runs with the complement late.
     - Complement input pins have their own arcs in ``lib/``, held by the ``arcs`` check. The block drives each pair with ``frill_buf_1`` and ``frill_inv_1``, two stages of the same size against one, so the true rail is the late one: ``doc/datasheet.md`` gives 13 to 24 ps at tt and 34 to 47 ps at ss from the Liberty of ``python -m frill.char``. The sizing study (``python3 -m sizing --jobs 3`` on 2026-12-22) ran the chosen XOR3 with each true rail late by that skew, read from the committed Liberty at its middle table point, and ``doc/sizing.md`` gives its delay and energy beside the matched case: 24.4 ps added at tt and 47.1 to 47.4 ps at ss, the skew itself, with 0.1% to 0.5% more energy. A signed-off fixed-driver bench is not built yet (``todo:fixed_driver``).

Second review
-------------

These cases were found by reading the plan and the specification. Their parts are not built yet, so each rule went into the design below and into the reason of its pending row, and each case will be run when its part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - An XOR2 whose output X is a bare NMOS pass node gates no PMOS inside its own cell, so the restoration deck passes it. The inverter it drives treats its input as full swing and passes too, and in the block the receiving PMOS sees about 0.70 V.
     - high
     - Every output pin is judged as if it gated a PMOS. In the ngspice check each output is loaded with ``frill_inv_1`` and that inverter's PMOS current is measured.
     - ``test_findings[nmos_output]`` in ``tests/test_qa_restoration.py``: a bare NMOS pass output is a ``weak_high`` finding as an output. ``tests/test_restoration_spice.py`` confirms the CPL cases' verdicts in ngspice.
   * - S2
     - A DPL node restored by a PMOS pass device in one input state but not in the other (its second PMOS missing) is reported clean, and the ngspice check may pick the vector in which it is full swing.
     - high
     - A net is judged in every legal vector that drives it high and needs a conducting PMOS path in each. The ngspice check runs all these vectors and keeps the worst.
     - ``test_findings[dpl_xor2_open]``: a DPL XOR2 with one PMOS pass device missing is weak in one of its two high vectors, and the finding names that vector. The ngspice check runs every such vector and keeps the worst (``test_verdict_takes_the_worst_vector``).
   * - S3
     - A gate end cap 0.05 um from the VSS edge meets the template's side-edge rules, and a flipped row below can put its own cap 0.05 um from the same edge, 0.10 um apart against Gat.b of 0.18 um.
     - medium
     - ``[edges]`` of the rule table applies to all four edges. The cell scripts place Activ and GatPoly by it, and the abutment check of ``signoff`` places every cell above and below itself.
     - The ``abutment`` item of ``signoff run`` for every cell now drawn, and the template deck's ``edge_activ``, ``edge_gatpoly`` and ``edge_metal1`` rules, with cases one grid step either side of each limit on all four edges in ``tests/test_qa_template.py``.
   * - S4
     - With A and AB swapped on one XOR3 of the parity block, LVS still matches the wrong netlist, the vote hides the inverted tree, and a logic simulation on true-rail functions shows correct parity.
     - medium
     - Cell models give X when an input pair is not complementary, and the block test checks all 512 inputs at each tree's outputs, the vote and the disagreement flag.
     - ``tests/test_block.py`` simulates ``parity9`` in Icarus over all 512 inputs and checks each DCVSPGB tree's X and XB and both outputs. On a scratch copy of the netlist, A and AB swapped on one XOR3 made every vector fail, and AB taken from another input gave X in 256 vectors. The other trees, the vote and the flag are not built yet (``todo:parity9_vote``).
   * - S5
     - Without a list of dual-rail pins, a misnamed complement (AN for AB) makes A look single-rail, and every pairing rule skips it.
     - medium
     - Each library profile in ``rules/template.toml`` lists every cell's dual-rail pins (``[profile.frill] dual_rail``). Both decks will read it and fail a cell with no entry or a listed pin without its complement.
     - The list holds every cell now drawn. The template deck reads it (``pair_tracks``) and stops on a cell that it does not list. The pairing deck reads it too, and finds a cell with no entry (``pair_entry``) and an unlisted pin beside its complement's name (``pair_unlisted``), with cases in ``tests/test_qa_pairing.py``.

Review of the changes
---------------------

The fixes of the second review, and two changes that the first drawn cells forced, were given to a reviewer who had no part in them, with the requirements and nothing of the project's code. The changes were:

.. list-table::
   :header-rows: 1
   :widths: 5 60 35

   * - ID
     - Change
     - Where
   * - C1
     - Activ and GatPoly keep half their spacing rule from all four cell edges (S3).
     - ``[edges]`` of ``rules/template.toml``
   * - C2
     - A PMOS keeps pSD.c (diffusion) and pSD.i (gate) from the side edges and the VDD edge, because a tap cell has no pSD beside or above it. The first inverter failed pSD.c in the kit's DRC next to a tap.
     - ``[edges]`` ``pactiv`` and ``pgate``
   * - C3
     - Each library profile lists every cell's dual-rail pins (S5).
     - ``[profile.frill]``
   * - C4, C5
     - The restoration deck judges outputs as PMOS gates (S1) and judges a net in every legal vector that drives it high (S2).
     - ``frill/qa/restoration.py``
   * - C6
     - Cell models give X for a non-complementary input pair, and the block test checks every tree (S4).
     - ``todo:parity9_vote``
   * - C7
     - The plan's own pending rows are keyed ``todo:NAME``, because ``signoff`` reads a row under the configuration's name as one of its checks.
     - ``signoff/pending``
   * - C8
     - ``frill_inv_1`` is two sites wide with its gates turned to run along x.
     - ``cells/frill_inv_1.py``

The reviewer drew the cases in klayout.db and ran them through the kit's DRC, ran the circuit cases in ngspice 45 at tt, 1.20 V, 25 C, and the Verilog case in Icarus. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - C2 ignores NW.c. With NWell stopping at the side edges, the inverter's PMOS is 0.30 um from its own NWell edge where no cell abuts it (a row end, or the cell alone), against NW.c of 0.31 um. The kit's DRC flagged both edges. ``signoff`` checks a cell between taps, so it did not see this.
     - high
     - NWell overhangs each side edge by ``nwell_overhang`` (0.13 um), so a PMOS drawn ``pactiv`` (0.18 um) inside the cell keeps NW.c exactly. The overhang merges with the neighbour's NWell.
     - ``test_pmos_keeps_nw_c_at_a_row_end`` in ``tests/test_layout.py`` measures 0.31 um with the overhang and 0.305 um one grid step under it, and ``test_inverter_pmos_keeps_nw_c`` measures 0.43 um in ``frill_inv_1``. The routed block's DRC will see real row ends (``frill:routed``). The template deck's ``pactiv_nwell`` rule measures the same enclosure in every cell, with cases 5 nm either side of 0.31 um in ``tests/test_qa_template.py``.
   * - D2
     - The deck looks only for weak highs. A DPL node held low only through a PMOS pass device settled at 0.158 V in DC and drew 1.27 uA through its load inverter 5 ns after the edge, as much as a weak high.
     - medium
     - The dual rule: a net driven low that VSS or a low input does not reach through NMOS alone is flagged where it gates an NMOS or is an output. The ngspice check measures both devices of the load inverter, and a planted DPL fault with one NMOS removed covers it.
     - ``test_findings[pmos_pass]``: a PMOS pass node into an NMOS gate is a ``weak_low`` finding; the ngspice check flags it at 202 times its clamped DC current (``python -m frill.qa.restoration_spice`` on the deck's cases).
   * - D3
     - A DPL node with its two PMOS pass inputs swapped is joined to B and BB in every legal vector, so it is never driven high and never judged. In ngspice it sat at 0.615 V with 3.7 uA between the inputs.
     - medium
     - A net that the switch-level evaluation finds driven to both levels in a legal vector is a contention finding of its own.
     - ``test_findings[dpl_xor2_crossed]``: a DPL pair with its PMOS pass inputs swapped is a ``contention`` finding with its vector.
   * - D4
     - A model written as ``if (A == AB) ... else ...`` takes the else branch when AB is open (z), so an unconnected complement input gives correct parity in the 512-vector test.
     - medium
     - A pair is good only when ``(A ^ AB) === 1'b1``; every other state drives X. One generator writes every dual-rail model, and a test leaves one rail open.
     - ``test_xor3_model_gives_x_for_a_bad_pair`` in ``tests/test_views.py`` drives an equal pair and an open (z) rail and reads X on both outputs.
   * - D5
     - If a cell's entry leaves X out, X and XB count as single-rail and the planted faults on XB pass their decks. The pairs are also stated in ``legal`` of the sign-off configuration and in the models.
     - medium
     - A pin that is not listed while its cell also has its complement's name is a finding. ``legal`` and the models are held equal to the list.
     - The template deck holds every listed pair to neighbouring tracks and finds a pin of a pair that the layout lacks (``tests/test_qa_template.py``). The pairing deck finds an unlisted pin whose complement's name is present (``pair_unlisted``, ``tests/test_qa_pairing.py``).
   * - D6
     - A fixed "add B" suffix cannot describe a library named in the kit's way (A_N, RESET_B).
     - low
     - The list holds explicit [true, complement] pairs, and a profile may state that it has no dual-rail cells.
     - The format of ``[profile.frill]``, which the template deck reads. The kit's profile lists Q and Q_N and no active-low pin (A_N, RESET_B) as a pair.
   * - D7
     - Read over every net, C5 flags the first-level node of each DCVSPG and CPL tree, which is NMOS-only by design.
     - low
     - The rule covers only the deck's candidates: PMOS gates and output pins.
     - The restoration deck judges only PMOS gates and output pins for a weak high: the first-level nodes p and pb of ``frill_xor3_dcvspgb_1`` and the NAND2 stack node of ``tests/cases/restoration/`` give no finding (``doc/qa/frill.md``, ``test_findings[nand2]``).
   * - D8
     - The kit draws its ties across the rails over the full cell width, so C1 flags every kit cell twice.
     - low
     - A profile may accept Activ that crosses a top or bottom edge over the full cell width (an abutted tie).
     - ``activ_across_rails`` of ``[profile.sg13g2_stdcell]``: the template deck sets aside the band where Activ or pSD covers the whole width across the edge, and measures what is joined to it (``test_activ_across_rails`` and ``test_diffusion_joined_to_a_tie``). On the kit it finds no edge or enclosure fault (``doc/qa/sg13g2_stdcell.md``).

No fault was found in C1 at its limit (the kit's DRC passed flipped rows with Activ 0.105 um and GatPoly 0.09 um from the edge, and failed one grid step inside), in C4 on the bare NMOS output of S1 (48 times its clamped DC current), or in C7.

Review of the amended plan: restoration figures, the CPL cell and pass inputs
-----------------------------------------------------------------------------

The plan was amended after the first landed decks showed two faults in it: the 5 ns figure of the restoration check was taken at the whole supply, and the CPL cell's intended finding had no place. One reviewer with no part in the plan was given the requirements, the amended plan and the measured figures, and worked cases through it. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T0
     - ``frill_xor3_dcvspgb_1`` with A=1 B=1 C=0: 5 ns after the edge the keeper is still recharging the tree's internal nodes, so the whole supply draws 5.9 nA against 0.17 nA with the net clamped (35.6 times), and p, pb and q read as flagged while the deck calls them clean. The PMOS that q and qb gate carry 0.92 to 1.00 times their clamped current in DC.
     - high
     - Both judged figures are taken at the devices that the net gates (the load inverter's for an output). The whole supply at 5 ns is recorded and not judged, and a net that gates no device and is no output is reported as not judged.
     - ``python -m frill.qa.restoration_spice`` in ``make qa``: on 2026-12-23 q and qb read 1.00 times in DC and 0.92 to 0.97 times at 5 ns and are clean, as the deck says, while the supply read 15.5 and 7.47 times. ``test_xor3_is_judged_at_the_gated_devices`` in ``tests/test_restoration_spice.py`` holds q's supply past the flagged limit and its gated figures within the clean one, so a return to the whole-supply verdict fails it, and ``test_not_judged_is_neither_clean_nor_an_agreement`` holds p and pb as not judged.
   * - T1
     - The root XOR3 of ``parity9`` takes C and CB from a first-level XOR3 whose output inverters are 0.30/0.45 um. Its A and B arcs run 14% to 30% slower than the Liberty, and a drive-2 cell would still miss 5%.
     - high
     - A dual-rail pass driver sized against the 5% and 10% rows at both corners and the cold corner drives every pass input of the block, a block rule (``pass_drive``) finds any other driver, and a whole path of the routed block is timed by OpenSTA and ngspice within 5%.
     - Not built yet (``todo:pass_driver``, ``todo:pass_drive_rule``, ``todo:whole_path_timing`` and ``todo:pass_input_liberty`` in ``signoff/pending``). The shift is measured by the ``pass_inputs`` bench, whose missed rows are listed there too.
   * - T2
     - The first amendment named nets "reached by NMOS channels alone". q and qb of the DCVSPGB XOR3 are also reached through the keeper, so they dropped out and the clean limit would never run on a library cell. A net that an NMOS passes high and that gates only an NMOS pass device was neither judged nor listed.
     - medium
     - A candidate is every net that an NMOS channel drives high in some legal vector, whatever else also drives it, and that gates a PMOS or is an output. A weak high at the gate of an NMOS that passes a high is a finding of its own kind (``weak_pass_gate``), which comes with the majority carry cell.
     - ``test_xor3_candidates_include_the_kept_nets`` in ``tests/test_restoration_spice.py`` finds q and qb of the XOR3's schematic as candidates in four vectors each, with its keeper present, and ``test_path_through_a_pmos_then_an_nmos`` a net fed from an inverter through an NMOS. A high candidate that gates only NMOS devices is reported as not judged, naming ``weak_pass_gate`` (``test_judged_candidates``). The rule itself is not built yet (``todo:weak_pass_gate``).
   * - T3
     - The CPL XOR3 is the paper's gate and the deck must flag it. As a row of ``signoff/pending`` it could never clear, so no release could be cut while the cell exists.
     - medium
     - The finding goes in ``[profile.frill.expected]`` with its reason and measured figure, ``make qa`` fails when it is missing or when any other finding appears, the report and the datasheet give its static current, and the Liberty marks the cell ``dont_use``.
     - ``[[profile.frill.expected]]`` in ``rules/template.toml`` lists q and qb of ``frill_xor3_cpl_1`` as ``weak_high`` at 4.61 nA, and ``python -m frill.qa.listed`` in ``make qa-frill`` passes them only where the deck finds them, ngspice flags them and the measured current is within 2% (4.609 nA on 2026-12-23), and fails on any other finding. ``tests/test_qa_listed.py`` holds the same rule on another cell, another pin, another rule on the same pin, and an expected finding that does not fire or that ngspice does not flag, to a failure, and ``tests/test_rules.py`` the table's form. The Liberty marks the cell ``dont_use`` from ``DONT_USE`` in its script, and ``doc/datasheet.md`` gives its static current beside ``frill_xor3_dcvspgb_1`` and two ``sg13g2_xor2_1``.
   * - T4
     - The budget allots 57 of 60 minutes on 2 cores, and a drive-2 XOR3 would add about 1,400 edge measurements with no line for the whole-path run.
     - medium
     - The pass driver adds 4 edges a table point, the whole-path run has a 2-minute line taken from ``signoff run``, and every issue measures ``.ci/run`` on 2 cores.
     - The stage times of ``.ci/run`` on 2 cores in the README, which each CI run prints again.

Found by the drawn checks
-------------------------

Two faults of the template were found by the kit's DRC as ``signoff`` runs it, after the reviews. Each is fixed in ``rules/template.toml`` and has a test one grid step either side of its limit.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A cell beside a tap has no pSD beyond its own side edge, so a PMOS drawn Activ's half spacing from that edge fails pSD.c, and its gate pSD.i. The first inverter failed pSD.c this way.
     - high
     - A PMOS keeps pSD.c (diffusion) and pSD.i (gate) from the side edges and from the top of its own pSD (``pactiv`` and ``pgate`` in ``[edges]``).
     - The ``drc`` and ``abutment`` items of ``signoff run`` for every cell drawn.
   * - F2
     - With taps staggered by one tap width between two rows, one row's pSD ends at the VDD edge exactly where the other row's pSD begins, and the two regions touch at a corner (pSD.a and pSD.b). ``signoff``'s abutment check placed ``frill_fill_1``, ``frill_fill_4`` and ``frill_tap_1`` this way once the library held six cells.
     - high
     - pSD stops 0.155 um (half of pSD.b) under the VDD edge (``psd_top``), so the pSD of two rows never meets.
     - ``test_psd_of_staggered_taps`` in ``tests/test_template.py`` places the staggered rows with the library's own cells and finds no pSD fault at 4.465 um and one at 4.47 um, and the ``abutment`` item of ``signoff run``.

Review of the repairs after the first trials
--------------------------------------------

The repairs to pass-input drive, energy per edge, the library views and wiring resistance changed the plan. The changes were given to a reviewer who had no part in them, with the requirements and the plan and nothing of the project's code:

.. list-table::
   :header-rows: 1
   :widths: 5 60 35

   * - ID
     - Change
     - Where
   * - C9
     - One library LEF holds the site and every macro, and characterisation and the datasheet read each cell's size from it. The per-cell LEF files and the site file go.
     - ``lef/frill.lef``
   * - C10
     - Every signal pin carries ``ANTENNAGATEAREA`` and ``ANTENNADIFFAREA`` from the layout, and the block flow fails unless ``check_antennas`` judged every net that reaches a gate.
     - ``frill/views/lef.py``, ``block/parity9/antenna.tcl``
   * - C11
     - The template's tracks and the outer-track Via1 check are generated flow files.
     - ``flow/``
   * - C12
     - Generated views name their generator, the ngspice version and model file, and a digest of their sources.
     - ``frill/provenance.py``
   * - C13
     - The load's CV2 comes off the edge on which VDD charges it, and X and XB share an event's energy.
     - ``frill/char/``
   * - C14
     - C and CB get ``rise_capacitance`` and ``fall_capacitance`` by charge over swing.
     - ``frill/char/``
   * - C15
     - A bench drives C and CB from ideal sources, from another XOR3 and from the buffer pair, with 5% and 10% specification rows.
     - ``benches/pass_inputs.sp``
   * - C16
     - Wiring resistance is bounded from the layout while Magic's RC extraction fails on tapless cells.
     - ``frill/rc.py``, ``rc:extraction``
   * - C17
     - The sizing study runs the true rail late by the datasheet's skew.
     - ``sizing/``, ``doc/sizing.md``

The reviewer ran ngspice 45 on a stand-in DCVSPGB XOR3 of its own with the kit's ``sg13g2_buf_1`` and ``sg13g2_inv_1`` as drivers, KLayout on kit cells and OpenROAD on small floorplans. Stand-in figures show a mechanism and its size, not the library's own numbers. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The buffer pair that drives every first-level XOR3 of ``parity9`` slowed the stand-in's A arcs by 12.6% at tt and 14.6% at ss, as much as an XOR3 driver, but C15 gave those rows no limit. The Liberty still times the A and B arcs from ideal pass inputs.
     - high
     - The buffer-driven rows bind at the same 5% and 10% as the XOR3-driven ones.
     - ``signoff run`` (``spec``): the library's buffer-driven arcs move by 5.3% to 11.2% and miss, each listed as ``frill:spec:pass_buf_*``. Timing the Liberty arcs with a real driver, and comparing a routed path with ngspice, are not built (``todo:pass_input_liberty``).
   * - E2
     - The pass input that is high gave 1.73 to 2.23 fJ on each A edge of the stand-in, 15% to 19% of the event's internal energy, and no table counted it, because the C net does not toggle.
     - medium
     - A static high input's energy in the edge, less its own leakage, is added to the event before it is split between X and XB.
     - ``test_charge_from_a_high_pass_input_is_counted`` in ``tests/test_char.py`` fails without it. In the ``make -j8 all`` run of 2026-12-22 the XOR3's A arcs rose from 5.23 to 6.24 fJ and its B arcs from 5.09 to 7.62 fJ at tt. Since the kit's convention was taken up (E11), a static input counts with the rail at its level, a high one on the VDD side and a low one on the VSS side, held by ``test_static_pass_inputs_count_with_the_rail_at_their_level`` (4.50 fJ by hand, where the earlier rule gives 3.60).
   * - E3
     - The kit's LibreLane platform reads a ``tracks.info`` table, not Tcl, and its 0.44 um follow-pins leave 0.095 um to a 0.21 um landing on track 1 or 10 (reasoned from the platform's configuration, no LibreLane run).
     - medium
     - ``flow/tracks.info`` is written beside the Tcl, and the README states the 0.26 um follow-pin.
     - ``test_tracks_info_gives_both_directions`` in ``tests/test_flow.py`` and a ``[[rebuilt]]`` row. The outer-track check still judges only the Via1 landing, not a wider follow-pin, which the kit's DRC of the routed block would catch.
   * - E4
     - OpenROAD counts track offsets from the die corner but places rows on the absolute site grid. With the die at (0.21, 0.21) every pin was 0.21 um off its Metal1 track.
     - medium
     - ``make_tracks.tcl`` takes the template's offsets from the die corner.
     - ``test_tracks_meet_the_rows_wherever_the_die_starts`` in ``tests/test_flow.py`` runs OpenROAD with the die at (0, 0), (0.21, 0.21) and (0.5, 0.13) um. The former file fails the last two.
   * - E5
     - Characterisation reads area from a LEF that is written after it, so a resized cell would need two builds (reasoned).
     - medium
     - No change. ``make`` writes ``build/lef/frill.lef`` from the GDS alone, before characterisation, which reads that file and not the committed one.
     - The Makefile's prerequisites (``build/lib/stamp`` needs the built LEF) and each clean-clone ``.ci/run``.
   * - E6
     - A digest over the imported modules depends on what else the process imported, and the kit's model parameter files are not in it.
     - medium
     - No change. Each view is written by one generator process that ``make`` starts, so its imports are fixed. A change of the kit's models changes the Liberty figures, which the ``rebuilt`` item compares within 1%.
     - Not covered by a test. Named as a weakness.
   * - E7
     - On the kit's tables the true rail's lag runs from +96 ps down to -51 ps over slew and load, so one table point is one sample, and at slow slews and heavy loads the complement is late.
     - medium
     - The fixed-driver bench is to be run over the skews of the routed block at both corners.
     - Not built (``todo:fixed_driver``).
   * - E8
     - The resistance check cannot cut a pass-tree net, which touches no driver and no gate. It puts contacts in series (68 ohm against 4.25 ohm for four 17 ohm contacts) and counts a wide strap along its long side (3.33 squares against 0.30), and it ranks nets by wiring C alone.
     - medium
     - No change. The over-counts make R larger, so the delay that the check adds is an upper bound on the nets it cuts.
     - Not covered. The pass-tree nets and the ranking stay weaknesses of ``python -m frill.rc``.
   * - E9
     - The 'tool:' row may be a property of the tapless layout, not a fault of the tool (reasoned).
     - low
     - The row stays. The same layouts pass ``lvs`` and ``pex`` of ``signoff run`` with ``parasitics = "c"``, with ``frill_tap_1`` as the library's tap, so only the RC path fails on them.
     - ``rc:extraction`` in ``signoff/pending``.
   * - E10
     - The stand-in's C rise capacitance grew 19% from the fastest slew to 1.5 ns, so the fastest slew gives the least value.
     - low
     - No change. The Liberty keeps the fastest slew, where the ``arcs`` item of ``signoff run`` agreed within 0.1% on the inverter.
     - Not covered. Named as a weakness.
   * - E11
     - The kit's inverter also draws -0.47 to -1.34 fJ on its falling edge, so a non-negative table per edge cannot be met while the sum stays right.
     - low
     - Internal energy follows the kit's own convention, the mean of what VDD gives and VSS takes back less half the load's CV2 on each edge of an output, under which the kit's inverter and ours are positive on both edges. The figure of -0.47 to -1.34 fJ came from our earlier convention applied to the kit's cell; the kit's Liberty itself is positive. Of ten conventions simulated on ``sg13g2_inv_1`` at 96.6 ps and 23.4 fF, this one gave 1.80 and 1.70 fJ against the kit's 1.71 and 1.75 fJ, and the earlier one +162% and -157%.
     - ``test_energy_convention_is_the_kits`` in ``tests/test_char_spice.py`` runs the kit's inverter through the characteriser and holds both figures within 10%, and ``test_internal_energy_is_never_negative`` in ``tests/test_char.py`` fails on any negative table of ``lib/``. The match is within 10% at the kit's loads up to 39 fF and not above (11% at its middle point, up to 51% at 0.3 pF), which stays a weakness.
   * - E12
     - The router reached a track-1 pin with ``Via1_XY``, whose landing equals ``Via1_XX``'s, so a check by name would fail a legal via.
     - low
     - None needed: the check judges the landing shape.
     - ``test_short_landing_of_another_name_passes`` in ``tests/test_block_access.py`` renames every outer via of ``parity9`` to ``Via1_XY``.

The reviewer found no fault in C10 (its rule gave the kit's own antenna figures on six kit cells) or in the read order of C9.

Review of the template deck by unseen cases
-------------------------------------------

The template deck is run at review on libraries it has never seen, so a reviewer with no part in it wrote thirty cases of its own in klayout.db and ran them through the deck's command line before reading its code: rails in two boxes, notched or on the wrong layer, labels on pin corners, L-shaped and ring pins, flipped and split child cells, a second top cell, a 0.0005 um database unit, a made-up 5.04 um row, every edge at and one step inside its limit, butted ties, wells in two pieces, blocks with taps at one end, flipped rows and rows of fill, LEF sizes and pins that disagree with the layout, and garbled rule tables. The deck agreed on the rails, labels, edges, butted ties, wells, blocks and inputs. Its disagreements:

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - An unknown kit rule name (``pactiv_nwell = "NW.zz"``) crashed the deck with exit status 1, the status of findings, so ``make qa-kit``, which accepts 1, would have passed on a crash.
     - high
     - Every rule name of ``[edges]`` is resolved when the profile is read, and any other exception ends the deck with status 2.
     - ``test_profile_typing_errors_stop_the_deck`` in ``tests/test_qa_template.py``.
   * - P2
     - A misspelt key (``activ_across_rail``) was ignored and turned the kit's 117 findings into 597.
     - medium
     - A key or table of a profile that no reader knows stops the loader.
     - ``test_profile_typing_errors_stop_the_deck`` (a misspelt key and a key of no reader).
   * - P3
     - A placed block with a profile that has no taps table passed with exit 0 and a note.
     - medium
     - The deck stops with status 2 and says that the profile has no taps table.
     - ``test_block_without_taps_table_stops``.
   * - P4
     - The ``pin_access`` figure stopped at -0.105 um, half the landing, so pins 0.15 and 0.21 um off their track read alike, and the kit page hid overhangs of 0.135 um to 0.195 um.
     - medium
     - The overhang is the least growth of the pin shape that takes the landing in, found by bisection.
     - ``test_pin_far_off_its_track`` (0.145 um and 0.195 um, worked out by hand). ``doc/qa/sg13g2_stdcell.md`` now gives 5 to 195 nm.
   * - P5
     - A pin labelled in the layout but missing from the LEF was not reported.
     - low
     - It is a ``pin_access`` finding.
     - ``test_layout_pin_missing_from_the_lef``.
   * - P6
     - Findings with no measured place are marked at the cell's origin.
     - low
     - No change.
     - Not covered. Named as a weakness.
   * - P7
     - A notched rail also gives three ``edge_metal1`` findings that describe the rail as a signal wire.
     - low
     - No change: the rail findings come first in the report.
     - Not covered. Named as a weakness.
   * - P8
     - Diffusion 0.05 um past the top of its pSD was reported as 0.05 um inside it.
     - low
     - Activ out of the pSD counts as part of the diffusion unless it is a tie accepted across the rail, so the deck reports it 0.05 um outside, and the part inside at 0 um.
     - The ``pactiv_psd`` and ``pactiv_nwell`` cases of ``test_rule_limits``.
   * - P9
     - A site width other than the Metal2 pitch is refused, though no rule of the deck needs it.
     - low
     - No change: the loader keeps the template's own rule for every profile.
     - Not covered. Named as a weakness.
   * - P10
     - ``outer_tracks = [1, 99]`` was accepted, so track 10 lost the short landing of R1.
     - medium
     - Every outer track must be a signal track of the row.
     - ``test_profile_typing_errors_stop_the_deck`` (outer track past the row).
   * - P11
     - An instance turned by 90 degrees is judged as a row cell, and one placed off the row grid is reported as standing in a row with no tap.
     - low
     - No change.
     - Not covered. Named as a weakness.
   * - P12
     - A pair limit was written as 0.001 um and a centre as 4.6450000000000005.
     - low
     - Limits in tracks keep their unit, and every value is rounded to 1e-6 um.
     - ``test_rule_limits`` (no AB) and ``test_rail_centre_written_as_measured``.

The deck's own cases (``tests/test_qa_template.py``, every rule one grid step either side of its limit, both orders wherever a rule picks a worst value) had already found six faults, each fixed: the LEF height was held to the layout instead of the row, a pair with a missing pin wrote its limit in um, an array of taps counted as one tap over its whole extent, a bad ``dual_rail`` or ``taps`` entry crashed the deck, a diffusion joined to an accepted tie was dropped with the tie, and the rail centre was written unrounded.

Review of the pairing deck's load estimate
------------------------------------------

The pairing deck changed the plan's load of a pin: a pass input also carries the nets it reaches through the channels that a legal state turns on, a gate's channel counts by whether its drain or source reaches the level that inverts it, and wiring to the listed complement of an input counts twice. A reviewer with no part in it wrote twelve cells of its own (CPL, DPL, DCVSPG with keepers, a transmission gate, floating diffusions, a pass device gated by an internal net, unequal fingers and drains, Miller coupling, extracted against schematic drivers) and ran the deck and the independent ngspice run on each before reading the code. The deck matched the changed plan on every pin worked out by hand. The faults are in the plan's model, found against ngspice:

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The channel W*L*Cox gives 1.7 to 2.2 times the gate charge that one 0.13 um device draws over a swing, so gate-only inputs lie 46% to 84% above ngspice.
     - high
     - The gate draws the charge of the charge-sheet surface-potential equation between its two levels, with flat band, doping, the inversion potential, the body factor, the quantum-mechanical correction and the charge area (``lap``, ``dlq``, ``dwq``) from the kit's PSP cards by PSP 103's own geometry scaling. The extracted 0.13 um NMOS has a charge length of 37.4 nm.
     - ``test_device_by_hand`` (one device's figures from its model card by hand) and ``test_device_against_ngspice`` (within 10% of ngspice's gate charge) in ``tests/test_qa_pairing.py``. In ``make qa`` on 2026-12-23 every pin of ``frill_xor3_dcvspgb_1`` lay within 9% of ``pin_load`` (AB from +28% to +4.0%, C from +41% to +8.3%, CB from +37% to +5.8%), so the three ``pair_agreement`` rows left ``signoff/pending``.
   * - Q2
     - Outputs missed the overlap of every drain on them and read 31% to 58% low.
     - high
     - Each drain and source carries half of its device's gate overlap.
     - ``test_every_form_by_hand`` in ``tests/test_qa_pairing.py``. X and XB of the XOR3 moved from -21% and -24% to -9% and -10% of ngspice.
   * - Q3
     - Wiring inside a pass tree was counted by net, twice where both ends move together.
     - high
     - A capacitor counts by how far its ends move apart: not at all inside the pin's nets, once to a still net, twice to the nets of an input's complement.
     - ``test_wiring_inside_a_pass_tree_counts_at_most_once``.
   * - Q4
     - Coupling to a net that moves against the pin, other than its complement (its own inverter's output), counts once.
     - medium
     - Wiring, overlaps and fringe count by how far their two ends move apart between the settled levels of the two states.
     - ``test_wiring_counts_by_how_far_its_ends_move_apart``: a capacitor to YB counts twice, to Y not at all, to VDD once.
   * - Q5
     - A channel gated by an internal net never turns on, so a select made inside the cell (the planned majority carry) gives false findings.
     - high
     - Each legal state is settled at switch level with the restoration deck's settling, so a channel gated by a net made inside the cell turns on wherever that net is high.
     - ``test_select_made_inside_the_cell`` and ``test_carry_passes_through_its_select`` on the case cells of ``tests/cases/pairing/internal.spice``, and ``test_loads_against_ngspice``. On ``case_select`` the earlier deck gave a false ``pair_load`` (ratio 4.57) and put PB 75% below ngspice; it now lies within 10%. The carry case stays within 16% (C) of ngspice, about 10 points inside the band.
   * - Q6
     - A net reached only through NMOS counts at full swing though it rises to VDD-Vt, so a transmission gate against an NMOS-only device passed at 1.066 where ngspice gives 1.484.
     - high
     - A channel passes the level that turns it on in full and the other only as far as its threshold with body effect lets it, so an NMOS passes a high up to VDD less a threshold (0.763 V in the XOR3's tree, ngspice 0.774 V) and a PMOS a low down to a threshold above VSS (0.415 V, ngspice 0.444 V).
     - ``test_passed_levels`` (NMOS, PMOS and a transmission gate), the passed levels in ``test_device_against_ngspice``, and ``case_pass`` in ``test_every_form_by_hand``. ``pin_load`` still refuses an unrestored pass output, so ``case_pass`` has no ngspice figure.
   * - Q7
     - A gate over floating diffusions counts half a channel; ngspice shows less than its overlaps.
     - medium
     - A net that nothing drives keeps its charge and follows the nets it couples to.
     - ``test_every_form_by_hand`` and ``test_loads_against_ngspice``: ``case_weights`` P moved from +56% to +2.8% of ngspice.
   * - Q8
     - ``pin_load`` rang in trapezoidal integration and refused a plain inverter pair.
     - high
     - ``.option method=gear`` in its decks.
     - The library's run (``make qa``), and ``test_inverter_pair_rings_only_in_trapezoidal_integration`` in ``tests/test_pin_load.py``: with gear the tail of a plain inverter pair is about 4e-6 of its load per ns, in trapezoidal integration about 4e-3.
   * - Q9
     - ``pin_load`` refuses a node that an NMOS passes high, because it creeps up and its charge grows with the window; one refusal ends the run.
     - high
     - ``pin_load`` takes each edge's charge over a fixed window (``window_ns`` of ``[profile.frill.pairing]``, 2 ns) and reports the current left at its end as a tail, which is not judged. A pin that cannot be measured stops the run with its reason.
     - ``test_creeping_node_is_measured_with_its_tail`` and ``test_window_and_tail_by_hand`` in ``tests/test_pin_load.py``. The planted no-keeper fault runs the whole ``make qa-frill`` in signoff's ``faults`` check, and its pin loads are measured with tails of 0.28 fF/ns on C and CB against 0.021 fF/ns in the clean cell. The loads of the clean library did not move. The window itself depends on the time between edges: with 20 ns between them, C reads about 1% more.
   * - Q10
     - The AC run of an output holds its complement, so it counts their coupling once.
     - medium
     - The deck counts an output's coupling to its complement once too, so the two measure the same thing.
     - ``test_wiring_is_the_only_difference`` (0.03 fF from Y to YB once).
   * - Q11
     - The search that decides whether a channel is inverted runs through input nets.
     - low
     - The search through input nets is gone: a channel's level comes from the settled levels of its own diffusions.
     - ``test_either_order_of_devices_and_sides``, which covers it only in part.
   * - Q12
     - A legal state that shorts a pin to its own complement gets no finding.
     - low
     - No change.
     - Not covered. Named as a weakness.

The deck's own cases had found three faults, each fixed: the agreement check compared a rounded ratio, wiring inside a pass tree counted twice (Q3), and a negative ngspice load gave band findings instead of stopping the deck. The tests of the pairing deck and of ``pin_load`` first compared farads with ``pytest.approx`` and its default absolute tolerance of 1e-12, which passes any two loads in fF; every comparison there now sets ``abs=0``, and every other test file was swept for the same trap (three more in ``tests/test_rc.py``, and those of the characterisation and restoration tests).

Found after sign-off
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ``frill_xor3_cpl_1`` arcs were taken about 5 ns after a previous edge, so from a settled cell B to XB rose in 208 ps against 160.5 ps in the table.
     - high
     - Every edge starts from its DC point.
     - ``tests/test_liberty_settled.py``

Review of the settled-start characterisation
--------------------------------------------

Fixing L1 changed the characteriser of the plan: one transient per input group, table point and corner now holds a copy of the cell for each edge of the group in every side state, each held at its state before the edge from the DC point, in place of one walk through every side state. A reviewer with no part in it was given the requirements and the changed plan, and nothing of the project's code. It built stand-in cells of its own (a CPL and a keeper XOR3 on one NMOS tree, an unbuffered DPL XOR2, a CPL majority carry, the kit's tie cells) and ran them in ngspice 45 at tt and ss. Stand-in figures show a mechanism and its size, not the library's own numbers. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The energy baseline, the current of the window's last fifth, takes off the crowbar current that a CPL tree node below VDD leaves in the output PMOS. On the stand-in this gave 7.4 fJ where the window less DC leakage gives 11.4 fJ, and negative energy at 13 of 25 ss points.
     - high
     - No change. Taking the DC current before the edge instead was tried on ``frill_xor3_cpl_1``, and the ``arcs`` check of ``signoff run`` then failed its ss energy (21.74 fJ against 14.89 to 15.31 fJ, past the factor of 1.35). The README says that the CPL cell's energy leaves that current out.
     - ``test_internal_energy_is_never_negative`` on both Liberty files, and the ``arcs`` check, which in the clean-clone ``.ci/run`` of 2026-12-23 held the CPL cell's energy at 18.97 fJ against its 15.28 fJ (ss).
   * - G2
     - The window (both ramps, 1.5 ns and 60 ns/pF) is too short for the stand-in's slow CPL fall, which ended 25 to 145 mV off its rail at 11 of 25 ss points.
     - high
     - Any output more than 2% of VDD off its rail at the end of the window stops characterisation, so a short window cannot pass.
     - ``test_settle_limit``. Every point of both corners settled in the ``make char`` of the same run.
   * - G3
     - An unbuffered DPL output is charged from its input pins, so its energy goes negative (-54 fJ at 80 fF) and its pin capacitance depends on the load.
     - high if a DPL output is unbuffered
     - To be settled when ``frill_xor3_dpl_1`` is drawn. The choice of output stage is recorded with the reason of its pending row.
     - ``todo:frill_xor3_dpl_1``.
   * - G4
     - A pass input's charge is taken over the window, while a CPL tree goes on drawing charge through it for microseconds (stand-in C rise 6.05 fF in the window, 8.14 fF settled), and a keeper's fight makes a DCVSPGB pass input's falling charge twice its rising one.
     - medium
     - No change. The Liberty gives rising and falling capacitance apart, and the window is the one that signoff's capacitance check accepts.
     - ``test_xor3_c_capacitance_by_edge`` against a deck of its own (2%), and the ``arcs`` check (factor of 1.35). Named as a weakness for the CPL cell.
   * - G5
     - In a majority carry two of four side states leave the output still, and their energy belongs to no table.
     - medium
     - A table takes only the edges in which its output switches that way, and the energy of an edge that moves no output is not written (no hidden power).
     - ``test_an_edge_that_moves_no_output_is_in_no_table``. Hidden power is listed with ``todo:frill_maj3_dcvspgb_1``.
   * - G6
     - The plan did not say how leakage is taken, and a fifth of a keeper XOR3's leakage power at ss leaves through its pass inputs.
     - medium
     - Leakage is every source's DC power, inputs included, in every legal input state, from one DC run per cell and corner.
     - ``test_leakage_needs_every_current`` and the leakage items of the ``arcs`` check.
   * - G7
     - A tie cell has no input group, so no transient would run for it.
     - medium
     - To be settled when the tie cells are drawn.
     - ``todo:frill_tiehi`` and ``todo:frill_tielo``.
   * - G8
     - An edge soon after another: on the stand-in the slowest CPL arc came up to 3.6% later than from DC and the fastest up to 48% earlier, so a minimum delay from these tables would be optimistic.
     - medium for hold, low for setup
     - No change. The tables hold the slowest side state from a settled cell, and the library has no sequential cell and gives no minimum delay.
     - ``tests/test_liberty_settled.py`` for the settled start. Named as a weakness.
   * - G9
     - A copy whose DC point is not the state before its edge would be timed from the wrong start.
     - low
     - Every output must lie within 2% of VDD of its level before the edge when the edge starts, or characterisation stops.
     - ``test_start_limit``, one step either side of the limit.
   * - G10
     - Eight copies per transient cost time and memory (on the stand-in about 0.27 s of a worker per edge and 33 MB per transient).
     - low
     - No change.
     - The clean-clone ``.ci/run`` of 2026-12-23 on two cores: 464 s of characterisation for 2,600 edges, within the 20-minute share.
   * - G11
     - Substrate capacitance tied to a global node would join the copies and hide charge from VSS.
     - low
     - No change.
     - Read in the extracted netlists of the four logic cells, whose capacitors end on ports and internal nets only. The fill cells tie an untied substrate to node 0, and get no arc.
   * - G12
     - The plan's text left the ramp, the step and the side state of pin capacitance open.
     - low
     - A straight rail-to-rail ramp of slew over 0.6 starts at 0.2 ns, the step is at most 5 ps or a tenth of the ramp, pin capacitance is the mean over side states, and delay and slew are each the worst over side states on their own.
     - ``test_deck_starts_each_copy_from_its_state_before_the_edge`` and ``test_pin_capacitance_by_edge``.
