Design review
=============

The reference is the current-mode sub-bandgap circuit of "Thermocompensation
principles of low-voltage reference sources", built with the kit's vertical
PNP. The delta-VBE of a 1:8 PNP pair across R2 sets a PTAT current, a
two-stage op-amp holds the pair in balance, and a resistive divider averages
the PTAT voltage with a VBE to give about 0.59 V from a 1.4 V supply.

Before any design work the plan was read against the specification to find
faults that a worked case can show. R1 to R11 come from the first pass, which
took ordinary operation, limits and mode changes, and budgets in turn. Its
figures come from the plan's study decks where one is named, and otherwise
from scratch runs that were not kept. S1 to S4 come from a second pass that
only read the plan, and nothing was simulated for them. We redid their
arithmetic and it holds for the plan as written. The fixes of R1 to R11 are in
the plan. S1 to S4 concern parts that are not built, so their fix is a rule
that the part must follow. S5 to S10 come from the plan's later review of
the op-amp's current-mode second stage, which worked copies of the closed-loop
study deck at the corners. Their fixes are in the plan, and the op-amp's loop
bench covers the part of each that is built. S11 to S15 come from scratch runs
of the loop bench with a drawn start-up in place of its stand-in, and T1 to T5
from a review of the start-up's requirements, the floorplan and the CI budget.
Their fixes are in the start-up circuit ``dt_startup``, the op-amp's tail floor
``dt_opamp_floor`` and the split benches (``doc/startup.md``), except T2 and
T5, whose fixes are in the block's supply bench and its floorplan
(``doc/reference.md``). U1 to U5 come from a review of the drawn start-up,
the tail floor and the CI time. So far the PNP array ``dt_pnp_array``, the
guard ring cell ``dt_guard_ring``, the input pair ``dt_nmos_pair``, the
mirror ``dt_pmos_mirror``, the resistor arrays, the MIM capacitor and its
strip ``dt_mim_strip``, Q3 ``dt_pnp_unit``, the op-amp ``dt_opamp`` with its
own cells, the start-up circuit and the whole reference ``dt_reference`` are
built. The op-amp is benched in a loop around the core's cells with the
start-up in place, and the block has its start-up and current benches. All pass signoff's DRC and
extraction, and all but the guard ring pass its LVS. signoff's LVS can't run
on the guard ring cell, which holds no device, so our ring check stands in
for it. The tests of R9 and
the sizing tests named for R3, R8 and R11 exist, and the rest come with the
parts that they name.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 32 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - At ss, fs and ss with low resistance, -40 °C and 1.4 V, a long
       pfet_01v8 mirror device needs 1.275 V of gate drive, so the gate line
       must come down to 0.125 V. A single-stage OTA stops at its tail node,
       near 0.24 V. A closed-loop scratch run moved ``vref`` by 10% between
       1.4 and 1.8 V at -40 °C.
     - An NMOS common-source second stage drives the gate line. The
       first-stage load and the cascodes are wide and short. The headroom
       table uses kit operating points (plan, section "Headroom at 1.4 V").
     - Row opamp_gate of the loop bench holds the gate line above 0.1 V at
       every corner and at -40, 27 and 125 °C (lowest 0.178 V, sf_hot at
       -40 °C and 1.4 V, in the signoff run of 2026-12-25). The mirror's own
       bench holds it with a kit diode of the unit's size (row mirror_gate,
       0.207 V at ss_cold). Rows vref_supply and line_regulation hold on
       the block's temperature and supply benches (tc 34.3 ppm/°C, vref_supply
       0.108% and line_regulation 1.58 mV/V at worst, ``doc/reference.md``).
   * - R2
     - high
     - The settling band was centred on ``vref`` at 300 µs. A block that
       never starts rests at leakage level, is flat after the ramp, and
       passed at about 15 µs.
     - The band is centred on the DC operating point at the same corner, and
       ``settle_us`` is printed as 300 when ``vref`` ends outside it. S3
       shows a gap that this fix leaves.
     - Planted fault ``startup_disabled``, which fails row settling of the
       block's start-up bench and row opamp_settling_corner of the cells'
       (signoff run of 2026-12-26, ``doc/reference.md``).
   * - R3
     - high
     - Q3 is biased by φT ln 8 / R2(T), so its VBE carries the resistor's TC,
       which ngspice does not apply to res_xhigh_po. With the model card's TC
       the ideal core goes from 27 to 69 ppm/°C at weight 0.525, so sign-off
       would pass a chip that misses the limit.
     - The sizing code models R(T) with and without the card's TC and picks
       the weight that minimises the larger TC (0.519 gives 37 and
       34 ppm/°C). The plan now has a TC budget. The signoff rows see only
       the ngspice model, so the datasheet gives both figures.
     - ``weight_and_tc_match_the_card_study`` in the sizing tests runs the
       card-TC study of the ideal core and compares the TC at weight 0.519
       for both R(T) curves and the minimax weight (``doc/sizing.md``). On
       the extracted block at tt and 1.8 V the card's TC moves the TC from
       33.6 to 36.6 ppm/°C (scratch runs of 2026-12-26,
       ``doc/reference.md``). The datasheet row for it comes with the
       datasheet (not built yet).
   * - R4
     - medium
     - At 125 °C the kit's res_xhigh_po mismatch of 4.64%/sqrt(W x L) gives
       0.94% on R5/R2 at 1 µm width, and a pfet pair of 100 µm² mismatches
       by about 1%. The recomputed σ/mean was 1.08% against the limit of
       1.2%.
     - R2 and R5 are drawn at 2.85 µm width and each mirror device gets about
       300 µm². The budget is held at 125 °C with an aim of 0.9%.
     - Row vref_mismatch at all five process corners. Comes with the Monte
       Carlo bench (not built yet). The mirror's row mirror_ab_mismatch
       holds branch A against branch B. 40 samples of a W 40 L 10 unit
       (400 µm²) gave 0.761%, so the unit is W 60 L 15 (900 µm²), which
       gave 0.454% against 0.6% (``doc/mirror.md``).
   * - R5
     - medium
     - The supply budget left out the NMOS diode branch that biases the tail,
       and the second stage adds about 1.1 µA. At res low the total reached
       9.6 µA against 10 µA.
     - Auxiliary branches run at half a unit current or less, and the table
       is redone at res low with at least 20% in hand.
     - Row supply_current at every corner (7.76 µA at most, at
       ss_lowres_cold) and row supply_current_corners at every corner's own
       supply and -40, 27 and 125 °C. The second misses once, 10.05 µA at
       ss_lowres_cold and 125 °C, because the budget was redone at 27 °C
       only, and stands in the pending list (``doc/reference.md``).
   * - R6
     - medium
     - At 125 °C with the inputs at 0.49 V, a W/L 26/5 input pair leaves its
       tail node at 29 to 110 mV across the process corners, and the tail
       delivers only 27 to 77% of its current.
     - A wide input pair (W/L near 30, with 0.358 V of VGS at ss and 125 °C
       in the device-voltage study of the plan's section "Headroom at
       1.4 V") and a wide tail.
     - Row opamp_tail of the loop bench holds the tail node above 0.1 V
       with the inputs at the core's VBE (lowest 0.127 V, fs_cold at
       125 °C and 1.4 V, in the signoff run of 2026-12-25). The pair,
       ``dt_nmos_pair``, is drawn at W/L 30 (four fingers of 15 µm by
       2 µm).
   * - R7
     - medium
     - A patch that sets n = 1 in the design point sizes R2 to zero, and the
       build or ngspice fails. A crash does not count as a catch.
     - The fault draws and netlists one Q8 unit and keeps R2 to R5 at their
       n = 8 sizes. The patched copy is run with ``signoff sim`` at all
       corners before the entry is added.
     - Planted fault ``pnp_ratio_one``, which fails row tc of the block's
       temperature bench. Before its entry was added the patched copy ran
       at all seven corners, and its TC came to 1,532 to 6,123 ppm/°C in a
       scratch sweep (``doc/reference.md``).
   * - R8
     - medium
     - Separate operating points of the ideal core gave a point at -30 °C
       that broke KCL by 2.6% without a warning, and a DC temperature sweep
       stepped by millivolts. A ``reset`` inside a temperature loop falls
       back to 27 °C.
     - ``gmin=1e-15`` and ``reltol=1e-6``, one operating point per
       temperature with no ``reset`` in the loop, and the PTAT current read
       two ways, with a failing figure when the readings differ by more than
       0.5%. R2 is taken from the model (57.2 kΩ), not from 2 kΩ/sq.
     - ``dipper fit`` and the sizing tests use these settings and fit R from
       ngspice. ``ptat_current_matches_the_ideal_core_within_five_percent``
       is the sizing's side of row it_model. The block's temperature bench
       takes one operating point a temperature with ``option temp`` and no
       ``reset``. Row it_model itself, and a bench test in which the two
       readings disagree, come with the PTAT bench (not built yet).
   * - R9
     - medium
     - Moving one Q8 unit by a pitch stacks it on another unit, so the check
       fails on connectivity rather than on the centroid. The unit cells'
       collector rings abut into a closed contour, so an array whose own
       ring is deleted may still pass.
     - The fault exchanges a Q8 unit with a dummy of the outer ring. The
       array's ring counts only when it lies outside the unit outline by a
       set gap, and one test case draws only the unit rings.
     - Planted faults ``pnp_off_centre`` and ``guard_ring_deleted``, which
       must fail ``make check-geometry``. The geometry check's cases in
       ``tests/cases/geometry/`` are drawn by ``checks/test_geometry.py``.
       Of these, ``unit_rings_only`` and ``ring_on_unit_outline`` must fail
       on the guard ring, and ``q8_exchanged_with_dummy`` on the centroid of
       Q8.
   * - R10
     - low
     - The amplifier of the ideal-core study had the sign of an NMOS mirror.
       In the block the gate line drives PMOS devices, so that wiring would
       latch the loop at a rail.
     - ``vb`` is the op-amp's non-inverting input overall, and the study now
       has the block's sign.
     - The port names of ``dt_opamp`` (``inp`` takes ``vb``) and the loop
       bench, whose loop closes with a phase margin of at least 61.7° at
       every corner. A loop that is positive at low frequency prints a
       negative margin (test case ``loop_positive_feedback``). The block's
       temperature and start-up benches hold their rows at every corner
       (``doc/reference.md``).
   * - R11
     - low
     - A divider of 573 kΩ loads the core so much that no weight reaches
       zero TC.
     - R3 + R4 is at least 3 x R5, and its loading is solved in the sizing
       code. The area estimate was raised to match. The loading raises the
       minimax weight from 0.520 to 0.606 (``dipper size``, 2026-12-25,
       in ``doc/sizing.md``).
     - ``design_point_meets_its_rules`` and the ``weight`` unit tests in the
       sizing code. Row tc holds on the block, 34.3 ppm/°C at worst
       (``doc/reference.md``).
   * - S1
     - high
     - The second stage pins the first stage's output one NMOS VGS above
       ``vss``, while the load's diode node follows ``vdd``. From 1.4 to
       1.95 V the two drains move 0.55 V apart, so the input offset shifts by
       0.55 V / A1, and the second stage's gain does nothing for it. Through
       the gain of 4.9 to ``vref``, 5 mV/V needs a first-stage gain A1 of at
       least 980 (about 60 dB). A plain pair on a 40/1 load gives 100 to
       300, which is 16 to 49 mV/V, and a cascode doesn't fit in the 0.11 V
       that the pair has in the cold. The loop-gain and phase-margin benches
       would not show it.
     - The op-amp must keep its first-stage drains matched over the supply
       range. One way is a first stage that drives a PMOS matched to its
       load, then an NMOS mirror into a diode-connected PMOS on the gate
       line, with the inputs swapped and the first-stage output compensated
       to ``vdd``. The budgets get a line-regulation entry. The whole row
       allows 1.0 mV/V of supply at the op-amp's input.
     - Rows opamp_line_regulation and opamp_line_balance (input
       difference within 5 mV at every supply) of the line bench. The
       first held 0.82 mV/V at worst in the signoff run of 2026-12-25,
       before the tail floor, and has missed its tightened 1 mV/V since
       (1.58 mV/V, U3). Row line_regulation holds on the block's temperature and supply benches (tc 34.3 ppm/°C, vref_supply
       0.108% and line_regulation 1.58 mV/V at worst, ``doc/reference.md``).
   * - S2
     - high
     - At ss, -40 °C and 1.4 V the wide NMOS pair needs 0.537 V of VGS at
       0.63 µA. With both comparator inputs near ``vref`` (0.587 V) the tail
       keeps 0.05 V where the plan asks for 0.1 V. At the planned lowest
       common mode of 0.3 V the tail node would sit at -0.24 V, so the pair
       is off and can't decide in 20 ns. A PMOS pair needs about 1.03 V plus
       its tail and doesn't fit at ``vref`` either.
     - Before the comparator's rows are locked, its input stage must work
       from a common mode of 0.3 V at ss, -40 °C and 1.4 V with at least
       0.1 V across its tail (for example with both inputs shifted up
       through capacitors), and a study deck must show it.
     - The study deck and the comparator's common-mode sweep. Comes with
       the comparator in the next release (not built yet). Pending in the
       row ``sense_amp:*``.
   * - S3
     - high
     - If a zero-current state exists at some corner (a weak start-up
       circuit, or the fault ``startup_disabled``), the startup bench's
       operating point can land in it with ``vref`` near 0 V. The ramp leaves
       the block there, ``vref`` ends within 1% of that dead DC value, and
       ``settle_us`` passes far below 100. No row checks the level of
       ``vref``, and the temp bench uses other solver settings and may find
       the live state at the same corner, so every row can pass for a block
       that never starts.
     - The startup bench must print ``settle_us`` as 300 unless its DC
       operating point of ``vref`` also lies within 5% of the design point's
       predicted ``vref`` at that temperature.
     - Row vref_op of the block's start-up bench holds the operating
       ``vref`` between 0.55 and 0.63 V at 63 conditions, beside rows
       settling and settling_supplies, and the planted fault
       ``startup_disabled`` fails row settling. The cells' benches hold the
       same band (U2).
   * - S4
     - medium
     - R5 is 9.3 x 57.2 kΩ (0.53 MΩ) and R3 + R4 is at least 1.6 MΩ, so
       ``vref`` sees R3 in parallel with R4 + R5, about 0.5 MΩ. A 10 MΩ
       meter then reads almost 5% low while every row passes. With the 1 pF
       load the time constant is 0.5 µs. At the comparator's 1 MHz clock, a
       kick of 10 fC at each decision that the reset takes back half a
       period later leaves ``vref`` about 2.7 mV off at every decision. That
       is more than the planned 2 mV offset σ, and a σ row misses it because
       it shifts the mean.
     - The datasheet must state the output resistance of ``vref`` and the
       load it permits. ``vref`` must be benched with the comparator's
       clocked input load, and gets a bypass capacitor or a buffer if it
       moves. The comparator's mean offset gets a limit beside its σ.
     - The load bench of ``vref`` and the comparator's mean-offset row. Comes
       with the divider's output and the comparator (not built yet). Pending
       in the row ``project:view:datasheet``.
   * - S5
     - high
     - With Cc from ``x`` to ``vdd``, a 10 µs supply ramp carries ``x`` up
       with ``vdd``, so M5 to M7 stay off. The start-up lets go once
       ``vctat`` passes 0.3 V, at tens of nA, and the starved tail then
       discharges Cc. With a stand-in that pulls only the gate line,
       ``vref`` was still outside its 1% band at 300 µs at ss and fs
       (-40 °C, 1.4 V) in the review's runs of the study deck. A capacitor from ``x`` to
       ``vss`` starts as fast but drops the PSRR at 1 kHz to 25.5 dB.
     - The start-up pulls ``x`` down as well as the gate line, and Cc stays
       on ``vdd``. The start-up bench ramps from a supply whose DC value is
       0 V.
     - Row opamp_settling of the cold-start bench with ``dt_startup``,
       which pulls ``x``, the gate line and ``d1``, at every corner, -40, 27
       and 125 °C and 1.4, 1.8 and 1.95 V: 67.6 µs at worst (sf_hot,
       -40 °C, 1.4 V, signoff run of 2026-12-26, ``doc/startup.md``). The
       fault ``startup_disabled`` fails that row. Rows settling and
       settling_supplies of the block give 86.3 µs at worst, and the
       fault's second entry fails row settling (``doc/reference.md``).
   * - S6
     - high
     - When direct iteration, gmin stepping and source stepping fail,
       ngspice falls back to a 10 µs transient and returns its last point
       with only a note. At tt_mm, seed 22 and -40 °C that point had
       ``vref`` at 0.2067 V and ``vb - va`` at -38.3 mV, with ``x`` still
       charging its capacitor. A 3 ms fallback gave 0.5829 V.
     - Every operating point comes from a 300 µs transient from zero
       (``optran 0 0 0 2u 300u 0``), and every DC bench prints the op-amp's
       input difference, which a row holds.
     - The loop bench takes each of its operating points that way, also at
       each supply of its line regulation. Rows opamp_offset (within
       ±0.3 mV, at most 0.089 mV in magnitude) and opamp_line_balance
       (within 5 mV over 1.4 to 1.95 V) hold in the signoff run of
       2026-12-25. Row vref_mismatch comes with the Monte Carlo bench (not
       built yet).
   * - S7
     - high
     - Direct iteration converges on false points with no warning. With the
       final circuit at sf, 1.95 V and 125 °C, a fresh operating point put
       ``vb`` at -33 kV and ``vref`` at 1.414 V. The body of res_xhigh_po
       turns its resistance negative above about 140 V across a 20 µm
       segment, so the kit's model admits such states. ``setseed 0`` is
       refused and repeats the previous draw.
     - Operating points by the transient from zero, as in S6. gmin stays at
       1e-12 and reltol at 1e-6 (the 1e-15 of R8 is withdrawn), no ideal
       source stays in a bench around the block, and seeds run from 1.
     - The loop bench sets ``gmin=1e-12`` and ``reltol=1e-6``. Around the
       op-amp it holds only kit devices and the library's extracted cells,
       apart from the start-up stand-in, the two sources that open the loop
       for the AC runs (0 V and 0 A at DC) and the 0.6 V source on
       ``ibias``. Its offset row
       holds at sf_hot and ff_hot at 125 °C. Rows line_regulation and
       vref_supply hold on the block's temperature and supply benches (tc 34.3 ppm/°C, vref_supply
       0.108% and line_regulation 1.58 mV/V at worst, ``doc/reference.md``).
   * - S8
     - medium
     - The first-stage load M3, M4 at W/L 40/1 adds 1.17 mV of input offset
       σ through gm3/gm1 of 0.89, for a total of 1.24 mV against the 0.7 mV
       allocation.
     - M3, M4 and M5 at W/L 200/2 (400 µm² each). A smaller load leaves too
       little across the pair at sf, -40 °C and 1.4 V, and the larger gates
       need a larger Cc.
     - Rows opamp_offset_sigma (0.620 mV over 40 samples at tt),
       opamp_loop_gain (63.3 dB at least), opamp_phase_margin (61.7° at
       least) and opamp_pair (0.124 V at least, sf_hot at -40 °C and
       1.4 V), all in the signoff run of 2026-12-25. The review's margins
       came from a voltage injection at the gate line, which leaves out
       the gate line's pole when 20 pF of gates load it. Middlebrook's two
       injections gave 37.6° for the extracted loop with Cc alone, so Rz
       of 148 kΩ now runs in series with Cc (``doc/opamp.md``, section
       Compensation). Row vref_mismatch comes with the Monte Carlo bench
       (not built yet).
   * - S9
     - low
     - The plan's cascode bias branch had to hold the cascode gates 0.2 V
       below the gate line, which is below 0 V at ss and sf, -40 °C and
       1.4 V.
     - The cascode gates are tied to ``vss``, and the bias branch is gone
       from the supply budget.
     - The mirror bench with its cascode gates at 0 V (rows mirror_gate to
       mirror_rout), and the loop bench, whose mirror has its cascode gates
       on ``vss`` and whose line regulation held at 0.82 mV/V at worst
       before the tail floor (1.58 mV/V since, U3).
       Rows line_regulation and vref_supply hold on the block's temperature and supply benches (tc 34.3 ppm/°C, vref_supply
       0.108% and line_regulation 1.58 mV/V at worst, ``doc/reference.md``).
   * - S10
     - medium
     - After a transient operating point the node voltages agree with direct
       iteration to six digits, but the currents of voltage sources carry
       the transient's last step. At sf, 1.95 V and 125 °C branch E read
       1.2125 µA against 1.2599 µA, and 0.31 µA seemed to flow into the
       cascode gates.
     - A bench that reads a current takes it from a second operating point
       by gmin stepping (``option noopiter``) and prints how far the
       voltages moved, or reads the device's own current.
     - The mirror bench reads its currents that way and prints
       ``gate_shift_uv``. The loop bench reads no DC current. Its
       currents through the loop-opening source, for ``gate_bus_pf`` and
       the loop gain, are AC ones. Rows it_model and supply_current come with their benches
       (not built yet).
   * - S11
     - high
     - A plain start-up (a pull-up of six pfets of W 0.42 µm and L 20 µm,
       a sense nfet on ``vctat`` and nfet pull-downs on the gate line and
       ``x``) never settles at ff_highres_hot, -40 °C, 1.8 and 1.95 V.
       After each release ``x`` sits 0.3 V above its balance and slews back
       at the tail current, which is biased from the rising gate line, so
       the core decays until the start-up fires again, with a period of
       about 24 µs. An ideal 0.2 µA tail floor alone did not cure it.
     - ``dt_startup`` releases on the second stage's own current, sensed on
       ``n6``, rather than on ``vctat``, so it lets go only once M5 conducts
       and ``x`` has come down to its working range. It pulls ``x``, the gate
       line and ``d1``. A floor of about 0.1 µA from six long pfets
       (``dt_opamp_floor``) keeps the tail alive when the gate line rises.
       The candidates tried are in ``doc/startup.md``.
     - Rows opamp_settling, startup_fire, startup_idd, startup_leak and
       startup_crossings_down/up on the extracted cells at every corner
       (``doc/startup.md``); fault ``startup_disabled``.
   * - S12
     - medium
     - A pull-up whose gates sit on ``vss`` conducts only once ``vdd``
       passes the pfet's threshold, so the pull-downs acted after a 10 µs
       ramp.
     - A pfet capacitor of W 16 µm and L 8 µm from ``vdd`` to the start-up's
       control node couples the ramp into it, so it fires during the ramp,
       and the weak DC pull-up keeps the DC guarantee.
     - Row startup_fire (at most 10 µs) at 63 conditions.
   * - S13
     - medium
     - Pull-downs of W 1 µm and L 1 µm sank tens of µA and left ``vref`` at
       1.37 V after 300 µs at ff_highres_hot, -40 °C, 1.95 V.
     - The pulls are mirror copies of a diode fed by the pull-up, at most
       about 10 µA at the start, and they let go on the second stage's
       current, so an overdriven core releases them. The gate line's pull
       is half that of ``x``.
     - Row opamp_settling at ff_highres_hot and ff_hot, -40 °C, 1.95 V, and
       row opamp_offset at every condition, which an overdriven operating
       point would fail.
   * - S14
     - low
     - nfet_01v8 and pfet_01v8 at W 0.42 µm and L 20 µm stop ngspice at ss
       (Pclm below zero), and L 40 µm has no model bin.
     - Every start-up and floor device is at most 15 µm long, and every
       size ran at all seven corners in the study before it was drawn.
     - The benches at every corner. Any ngspice error voids a signoff run.
   * - S15
     - high
     - The plan's study deck read the loop gain with a voltage injection
       alone, which leaves out the gate line's pole when 20 pF of gates
       load it (70.4° against 37.6° by Middlebrook's method).
     - Cc 16.7 pF in series with Rz. Rz grew from five to six segments
       (178 kΩ) with the tail floor, which costs about 2° of margin.
     - Rows opamp_phase_margin and opamp_phase_margin_card, and the loop
       bench's test case on a stand-in with a known answer.
   * - T1
     - high
     - ngspice drops the model card's TC of res_xhigh_po, so in silicon the
       bodies are about 17% higher at -40 °C and 20% lower at 125 °C than
       in sign-off, which moves Rz and the core current. With the card's
       TC the stand-in bench took 118 to 131 µs at ff_highres_hot, -40 °C.
     - The settling and the margin hold a second time with the sheet
       resistance scaled by the card's factor. A deck can't override the
       kit's parameter after signoff's header, so the card bench is a
       command that includes a scaled copy of the kit's resistor
       parameter file (``benches/card_tc.py``).
     - Rows opamp_settling_card and opamp_phase_margin_card at every corner,
       -40 and 125 °C and 1.4, 1.8 and 1.95 V.
   * - T2
     - medium
     - At 1.2 V and -40 °C the loop can't hold balance (-16.8 to -31.5 mV),
       so a 1.2 V point under a balance row would fail a gating row.
     - The supply bench takes ``balance_mv`` over 1.4 to 1.95 V and prints
       the 1.2 V difference without a row.
     - The supply bench's row supply_balance over 1.4 to 1.95 V (0.166 mV
       at worst) and its printed ``balance_1v2_mv``, -12.8 to -30.8 mV at
       -40 °C on the block (``doc/reference.md``).
   * - T3
     - medium
     - A tail floor fed from the start-up's branch must keep flowing after
       release and would break the start-up's 50 nA.
     - The floor is its own branch of the op-amp, ``dt_opamp_floor``, on the
       op-amp's supply, not the start-up's pin.
     - Rows startup_idd and startup_idd_tt read only the start-up's own
       pin. Row supply_current of the block's current bench counts the
       floor with the rest (6.66 µA at tt, 27 °C, 1.8 V).
   * - T4
     - low
     - Inside the block the start-up's currents have no port, so the
       block's bench can't read the fire time, own current or leak.
     - The loop bench around the cells reads them through 0 V sources on
       the start-up's own supply and pull pins.
     - Rows startup_fire, startup_idd, startup_idd_tt and startup_leak.
   * - T5
     - low
     - The mirror (348.75 by 37.50 µm) and the capacitor (120.92 by
       92.69 µm) can't share a 50,000 µm² block in any arrangement that
       180° turns allow.
     - The mirror in two rows, or the capacitor as a strip, with a trial
       floorplan first.
     - The stretch row area: the strip was chosen, and the wired block
       covers 83,503 µm², a miss recorded with its breakdown in
       ``doc/reference.md``.

   * - U1
     - high
     - A clean clone of project main a89cd2f ran ``.ci/run`` in 46 minutes
       on eight cores. The spec check took 191 CPU-minutes and the fault
       ``startup_disabled`` 38 more, nearly all of it the 300 µs transient
       operating point that every analysis took, so two cores would need
       about two hours.
     - Every deck that holds the start-up takes a plain ``op``. The loop
       bench drops its PSRR run, which no row read, the loop-break bench
       sweeps coarse and refines only where the sign changes, and the
       fault is judged on a settling row of seven conditions. A plain
       ``op`` then voided runs twice with the resistor model's overflow,
       so Rz moved to the supply's side of Cc and the benches skip direct
       iteration (``doc/opamp.md``).
     - Row opamp_op_agreement: the ``op``'s ``vref`` within 20 µV of the
       mean over the last 20 µs of the cold start at 63 conditions, at most
       0.049 µV. The benches and the fault took 23.6 CPU-minutes in the
       signoff run of 2026-12-26 (``doc/benches.md``).
   * - U2
     - medium
     - Under ``startup_disabled`` the cold-start bench passed its settling
       row at ss_cold, 125 °C, 1.4 V, because its operating point was the
       dead state (``vref`` 3.1 mV) and the band of 1% around it was met.
     - Every bench holds its own operating point's ``vref`` between 0.55
       and 0.63 V, and the cold-start bench also holds it against the end
       of the cold start.
     - Rows opamp_vref_op and opamp_op_agreement at 63 conditions, and
       opamp_vref_op_loop, opamp_vref_op_line, opamp_vref_op_card and
       opamp_vref_op_mismatch, and row vref_op of the block's start-up
       bench.
   * - U3
     - low
     - The floor's gates sit on ``vss``, so its current follows the supply
       (35 to 197 nA at ff, -40 °C). At ff_highres_hot, -40 °C the
       op-amp's line regulation is 1.58 mV/V against 0.57 mV/V without
       the floor, and almost all of ``vref``'s change is the input
       difference times 4.9.
     - Not fixed. A floor into a diode of its own, copied 1:1 into the
       tail and 1:2 out of ``n6``, met the line at 0.77 mV/V but cost phase
       margin (54.9°, 51.0° with the card's TC), because M5 then carries
       the floor's share and gm5 grows with it. Floors that act only while
       the tail starves kept the margin but settled too slowly (109.1 µs
       with the card's TC). Every attempt is in ``doc/startup.md``.
     - Row opamp_line_regulation, tightened to 1 mV/V, stands in the
       pending list with its best figure.
   * - U4
     - low
     - The release sensed ``n6`` alone, which can read as running while the
       core is off. At ff_highres_hot, -40 °C, 1.95 V the pulls dropped
       at 10 µs with ``vctat`` at 0.12 V, and on a ramp to 1.2 V at ss,
       -40 °C they let go with ``vctat`` near 0 V.
     - ms runs in series with mv, an nfet of W 10 µm and L 1 µm on
       ``vctat``, so ``en`` is pulled down only while both are high. The
       pull-up grew from two to six long pfets, because the earlier
       release overdrove the core. The release point lies at least
       126 mV below the operating ``vctat`` at 125 °C.
     - The release cases of the start-up alone (``benches/test_startup.py``),
       the stretch row opamp_settling_1v2 at 21 conditions, and rows
       opamp_settling and startup_fire to startup_leak.
   * - U5
     - low
     - The line bench's guard compared the DC sweep's point at the
       operating supply with the transient operating point within 10 µV.
       Without the kit's compatibility mode the two lie 16.5 µV apart and
       the bench prints 1000. The guard also read the operating point
       through ngspice's string form, which holds six digits and rounds by
       up to 5 µV.
     - The guard compares the sweep's point with a plain ``op`` at the same
       supply, read as a vector from the ``op``'s own plot.
     - The line bench's tests: the sweep 10.5 µV and 9.5 µV from the
       ``op``, on either side, and the cold-start bench's case of 20.4 µV,
       which six digits would round to 20.0 µV.
   * - U6
     - medium
     - Cold, between the grid's supplies, the released core decays and the
       start-up refires: over 100 µs at ss, 1.55 V, -30 °C.
     - Not fixed; documents name the grid.
     - None on the grid (1.4, 1.8, 1.95 V); a review's runs between.

"Not built yet" means that the case stands on the pending list that CI prints
until its part and the test land together.
