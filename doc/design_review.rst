Design review
=============

The plan was reviewed twice before the first cells were drawn, and once more after its changes. Each finding below has its failing case, its severity, the fix that is now in the design and the test or run that covers it. A finding whose part is not built yet says so and keeps a row in ``signoff/pending``.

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
     - ``tests/test_r1.py`` draws the landing on both outer tracks and measures 0.185 um at 0.26 um, 0.18 um at 0.27 um and 0.175 um at 0.28 um, and 0.135 um for Via1_YX. The template deck and the routed block are not built yet (``todo:deck_template``, ``frill:routed``).
   * - R2
     - Each XOR3 input must be measured in four side states and two edges. With X and XB swept apart the library needs about 9,400 transients, about 52 minutes on 2 cores.
     - high
     - X and XB are loaded alike and measured in one transient, one transient per input, table point and corner walks every side state and both edges, and accuracy comes from ``reltol``.
     - Not built yet (``todo:char_budget``, ``frill:liberty``, ``frill:arcs``).
   * - R3
     - The no-keeper XOR3 draws about 2 nA in DC against a few hundred pA of whole-cell leakage, a ratio inside the undecided band.
     - high
     - The DC figure is the current through the PMOS gated by the candidate net, against the same device with the net clamped to VDD.
     - Not built yet (``todo:deck_restoration``, ``todo:fault_xor3_dcvspgb_no_keeper``).
   * - R4
     - A two-deep NMOS pass node reaches 0.51 V at ss, 1.08 V, -40 C, where a CPL output inverter sized at the Liberty corners may not switch.
     - medium
     - A cold bench runs every legal vector of the CPL and DPL cells and the CPL ring at that corner.
     - Not built yet (``todo:cold_bench``).
   * - R5
     - In the block the complement input of a first-level XOR3 arrives about 65 ps after the true one, and static timing follows the true rail alone.
     - medium
     - Complement input pins get their own arcs, the block's buffer and inverter are matched within a stated skew, and the fixed-driver bench runs with the complement late.
     - Not built yet (``todo:fixed_driver``, ``frill:arcs``).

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
     - Not built yet (``todo:deck_restoration``).
   * - S2
     - A DPL node restored by a PMOS pass device in one input state but not in the other (its second PMOS missing) is reported clean, and the ngspice check may pick the vector in which it is full swing.
     - high
     - A net is judged in every legal vector that drives it high and needs a conducting PMOS path in each. The ngspice check runs all these vectors and keeps the worst.
     - Not built yet (``todo:deck_restoration``).
   * - S3
     - A gate end cap 0.05 um from the VSS edge meets the template's side-edge rules, and a flipped row below can put its own cap 0.05 um from the same edge, 0.10 um apart against Gat.b of 0.18 um.
     - medium
     - ``[edges]`` of the rule table applies to all four edges. The cell scripts place Activ and GatPoly by it, and the abutment check of ``signoff`` places every cell above and below itself.
     - The ``abutment`` item of ``signoff run`` for the five cells now drawn. The template deck's cases each side of the limit are not built yet (``todo:deck_template``).
   * - S4
     - With A and AB swapped on one XOR3 of the parity block, LVS still matches the wrong netlist, the vote hides the inverted tree, and a logic simulation on true-rail functions shows correct parity.
     - medium
     - Cell models give X when an input pair is not complementary, and the block test checks all 512 inputs at each tree's outputs, the vote and the disagreement flag.
     - Not built yet (``todo:parity9_function``).
   * - S5
     - Without a list of dual-rail pins, a misnamed complement (AN for AB) makes A look single-rail, and every pairing rule skips it.
     - medium
     - Each library profile in ``rules/template.toml`` lists every cell's dual-rail pins (``[profile.frill] dual_rail``). Both decks will read it and fail a cell with no entry or a listed pin without its complement.
     - The list holds the five cells now drawn. The decks that read it are not built yet (``todo:deck_template``, ``todo:deck_pairing``).
