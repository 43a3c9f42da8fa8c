Design review
=============

The plan was read by three reviewers who had only the requirements and the plan, and later by
a second reader of the plan and the specification. Each finding below held for the plan, was
fixed there or in the code, and is covered by the test or run named in its row. Findings R10,
R11 and R15 came up while the first cells were built and repaired. S1 and R12 to R14 come
from the second reading. E1 and V1 come from the third round, after the plan was revised
for a grid of -55 to 150 C and the datasheet: E1 from a probe of the landed code against
direct runs at 150 C, and V1 from one reviewer who had only the requirements and the revised
plan. C1 comes from a probe of the landed capacitance against a second measurement at a 2 ps
step over every side state, and V2 from the reviewer of the revised plan, who costed that
measurement for CI. P1 comes from a probe of ``report_power`` on a Yosys-mapped design
against the exact sum over its input vectors, and E2 from a measurement of one evaluation and
one answer against direct runs at 62ce80e. F1 to F3 come from trying the landed commands at
43681c2 as a new user would, with about ninety bad or odd inputs. V3 and V5 are the reviewer's
findings on the timing release, covered now that its first step is built. N1 to N9 come from a
reading of the changed timing measurement by one reviewer who had only the requirements and a
plan of the change, with probes of its own in ngspice 45, after a first build and a trial
sign-off had shown that an edge following the other in one transient came out 4.7% fast and
that one round of midpoints left a point between grid points 5.6% off. R16 to R19 come from a reading of the batched contributor runs by
one reviewer who had only the requirements and a plan of the batching, and who ran probes
of its own with ngspice 45 and copies of the project. That reading came after the batching
was built. A row whose covering part is not built yet says so, and the part stands in
``signoff/pending``.

The repairs of the runner, cache, commands and capacitance (a checked cache of parsed tables,
printed sweep points, option tables, ``char_capacitance`` and ``char_iddq`` as the only
simulating steps beside ``char_leakage``, each capacitance window from its own operating point,
and balanced terminal currents between grid points) were read by one more reviewer, who had
only their requirements and a written plan of them and ran probes of its own with ngspice 45,
tclsh and the kit. That reading came after the repairs were built and before they landed. Its
findings are the rows T1 to T12 in the second table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1, junction of a conducting transmission gate
     - sg13g2_mux4_1 with S1=0, S0=0, A0=1 at mos_ss, 1.13 V, 123.5 C. The on PMOS of the
       transmission gate has gate, source and drain at 0 and its well at VDD, so no contributor
       took it. Its well current of 189 pA is 9.5% of the cell's I(VDD).
     - high
     - Every device outside a network whose terminals are not all at one level is a single
       device contributor, typed gate_on, gate_off or junction.
     - ``contrib-partition-every-state`` (every state and bus level of the eight cells) and
       ``contrib-transmission-gate-pmos``, and the unseen-point check of sg13g2_mux4_1 at all
       five sections, mos_ss included (``make unseen``).
   * - R2, two spinning ngspice threads
     - Two unpinned ``ngspice -b`` jobs on 2 cores took 24.7 s for an 8-state batch that took
       1.3 s pinned.
     - high
     - Every run folder's ``.spiceinit`` is the kit's copy plus ``set num_threads=1``.
     - ``runner-one-thread`` and ``runner-threads-unpinned-seen`` in ``tests/runner.test``.
       The latter prints the wall time of a two-job run with and without the setting (0.36 s
       against 4.8 s for a 12-temperature deck when the suite was written). Each run prints
       its own thread count from ``/proc`` after its last analysis. Until cd6c420 the cases
       sampled ``/proc`` every 10 ms and asked for 10 samples a job, a limit in time in all
       but name: the project's CI run of cd6c420 failed ``runner-threads-unpinned-seen``
       (its printed output was cut before the case's message), and four runs here on 2
       cores gave the 12-temperature pinned jobs 12 to 19 samples.
   * - R3, every corner states the typical voltage
     - ``write_liberty -corner slow_1p08V_125C`` copied 1.2 V and 25 C from the shipped
       typical header.
     - high
     - Units and thresholds come from the shipped header. Voltage, temperature, operating
       conditions and ``default_operating_conditions`` come from the corner.
     - ``liberty-header-every-corner`` (all nine corners), ``liberty-header-every-written-file``
       (the nine files of ``make lib``), ``liberty-header-faults-seen`` and the liberty check of
       ``signoff run``, which now reads all nine corners.
   * - R4, the kelvin fault could only crash
     - sg13g2_buf_8 at 52 C passed as 325.15 to ``evaluate`` trips its range check, which no
       check counts as a catch.
     - medium
     - The fault is planted where the contributor deck writes its temperatures, so ngspice runs
       273.15 C hotter while the axis stays in Celsius.
     - ``[[fault]] kelvin`` in ``signoff/pisco.toml``. It fails 72 of 72 values of the
       unseen-point check of sg13g2_buf_8.
   * - R5, a missing cell stops the power check
     - With sg13g2_inv_1 left out of a library, ``abc -liberty`` fails and the OpenSTA power
       check cannot run.
     - high
     - Each corner's check netlist is built from the cells present, and a corner without
       sg13g2_inv_1 or sg13g2_nand2_1 is left out and listed.
     - ``power-left-out``, which removes each cell that the mapping needs from a copy of the
       typical sample in turn and expects ``check_power`` to leave the corner out with the
       cell named, before Yosys runs.
   * - R6, a stray analysis card repeats a temperature
     - A deck with a ``.dc`` card outside ``.control`` printed three blocks for two
       temperatures, and a parser keyed by name gave every temperature the 125 C values.
     - high
     - No analysis card outside ``.control``. Blocks are keyed by their ``Doing analysis at
       TEMP`` line, one for each temperature written (one for each point and state in IDDQ
       decks).
     - ``runner-two-temperatures``, ``runner-parse-third-block``,
       ``runner-parse-unasked-temperature`` and the cut and garbled outputs of
       ``tests/runner.test`` and ``tests/tables.test``. In ``runner-stray-dc-card`` ngspice 45
       did not run a stray ``.dc`` card with this template at all, so that case accepts a run
       that fails or one that gives the clean table.
   * - R7, the cache key missed the device equations
     - A rebuilt ``psp103.osdi`` kept every key and served stale currents.
     - high
     - The key line hashes ``.spiceinit``, every OSDI file, every model file reached through
       ``.lib`` and ``.include``, and the ``ngspice -v`` text.
     - ``runner-key-osdi-byte``, ``runner-key-model-byte`` and ``runner-key-spiceinit`` in
       ``tests/runner.test``.
   * - R8, the benchmark loses at 125 points
     - 66 decks at 5 sections and 578 grid points solve 190,740 points against 16,000 for
       brute force on the eight cells.
     - low
     - The benchmark reports the break-even and a loss as a loss. The contributor decks of one
       section run up to ten to an ngspice run, so the model loads once per batch. Each deck
       keeps its own text, hash and cache entry.
     - The batching is built (``runner-batch-*`` and ``tables-batch-*``, and
       ``runner-batch-agrees`` against single runs). With an empty cache on 2 pinned cores
       ``char_leakage`` of the eight cells at five sections took 48 to 62 s unbatched (at
       9e451d7) and 23 to 25 s batched. The benchmark is ``tools/tat.tcl``, and
       ``reports/tat.txt`` (at 3cc8c11) gives 40.84 s of CPU for the contributor side against
       89.17 s for brute force at the 125 points, a break-even at 57 points. ``tat-report-figures``
       works its figures again from the CPU times that it prints.
   * - R9, IDDQ and capacitance runs cost far more than planned
     - A ``.dc`` sweep that hits 1.13, 1.37 and 1.735 V needs 5 mV steps (34 s for
       sg13g2_mux4_1), and a 1 ps capacitance transient of that cell took 5.7 s.
     - medium
     - IDDQ decks use ``alter`` and ``op`` at the check points (``templates/iddq.sp``), and
       capacitance uses a 0.1 ns step.
     - The CI time on 2 cores, printed by ``.ci/run``. On a fresh clone of f9a9eef pinned to
       2 cores with an empty cache and an empty HOME, ``make test`` took 296 s and
       ``signoff run`` 214 s, 8.5 minutes in all. ``bin/pisco flows/unseen.tcl sg13g2_mux4_1``
       at f9a9eef, with its tables cached and its IDDQ runs not, took 39 s on 2 pinned cores
       (57 s of CPU for five sections at nine points).
   * - R10, ngspice's current tolerance hides pA leakage
     - With the default ``abstol`` of 1 pA, a dc sweep of an off NMOS (W 1.48 um, ng 2) gave
       5.61 pA of bulk current at 1.70 V and -40 C where a tight tolerance gives 6.15 pA. The
       unseen-point check of sg13g2_nor4_2 then missed by 7.5% (VSS of state !A&!B&!C&!D at
       1.735 V, -37 C: 35.4 pA against 38.3 pA).
     - high
     - Every contributor and IDDQ deck sets ``.option gmin=1e-15 abstol=1e-15``. A tolerance of
       1e-16 made ngspice fall back to source stepping on the PMOS stacks.
     - ``runner-abstol-default-differs`` (up to 39% apart on the grid with the default) and
       ``runner-gmin-stack`` in ``tests/runner.test``, and the unseen-point check. Tighter
       tolerances do not settle the femtoampere gate currents of the PMOS stack, which
       ``runner-abstol-stack`` and ``runner-abstol-stack-one-decade`` show and
       ``signoff/pending`` lists.
   * - R11, a fast input ramp rings at a 0.1 ns step
     - With a 0.5 ns ramp and a 0.1 ns step the unloaded output of sg13g2_inv_1 rings under
       trapezoidal integration, and the input capacitance came out 9% high (4.10 fF against
       3.75 fF at a 10 ps step).
     - medium
     - The deck first ramped over 10 ns, which C1 retired, because a floating node leaks over
       so slow a ramp. The error came from the step and not from the fast ramp. Runs of the
       capacitance deck of sg13g2_inv_1 with the 0.5 ns ramp, a 1 ns lead-in and 4 ns settles
       gave 4.125 fF at a 0.1 ns step and 3.748 fF at 10 ps under the trapezoidal rule, and
       Gear at 0.1 ns still gave 4.080 fF. The deck now ramps over 1 ns under Gear at a 10 ps
       maximum step, which gave 3.750 fF against 3.749 fF at a 1 ps trapezoidal step.
     - ``capacitance-reference-1`` (sg13g2_inv_1 within 2% of a 10 ps trapezoidal run with
       15 ns settles), ``capacitance-second-simulation`` and ``capacitance-gear-in-effect``
       in ``tests/capacitance.test``.
   * - S1, a disabled three-state driver is characterised floating
     - sg13g2_ebufn_2 with TE_B=1 and A=0 at mos_tt, 1.20 V, 25 C draws 129 pW with Z
       floating, 185 pW with Z held at 0 and 140 pW with Z held at 1. At 125 C and A=1 the
       figures are 7.0 nW floating and 12.9 nW with Z at 0. On a driven bus the floating figure
       is 30% to 46% low. The probe deck is ``tests/cases/probes/ebufn_2_disabled.sp``.
     - high
     - A disabled state is solved twice, with Z as a strong source at 0 and at 1. Each bus
       level has its own contributors, its own booking (Z feeds the groups it reaches) and its
       own IDDQ reference, which holds Z with a source of its own. Liberty takes the greater
       bus power, and the CSV gives both rows with Z's current.
     - ``iddq-floating-z-below-bus`` (the probe deck against the bus-0 row of the model, 129 pW
       against 185 pW), ``iddq-reference-bus-levels`` (the reference against hand decks with Z
       held at 0 and at 1), ``liberty-bus-greater-power``, ``commands-cli-bus`` and the
       unseen-point check of sg13g2_ebufn_2 at mos_tt with the bus driven (``make unseen``).
   * - S2, one deck hash for five process sections
     - A model characterised at tt and ss and read back in a new process held one ``deck``
       hash, so it found no ss table or returned tt currents as ss.
     - high
     - Each ``tx_leakage`` holds one ``deck`` element per process section with a ``process``
       attribute. ``evaluate`` selects by it and fails when it is absent.
     - ``contrib-round-trip-decks`` and ``contrib-round-trip-child`` (tt and ss read back from
       XML and cache alone in a new tclsh), and ``commands-cli-two-sections`` (``bin/pisco
       leakage`` at mos_ss and mos_ff in a fresh process, and a refusal at mos_sf, which the
       model has no deck for).
   * - R12, ABC also needs a buffer
     - The eight cells without sg13g2_buf_8 stopped ``abc -liberty`` with "cannot detect the
       buffer gate", also with the shipped typical file restricted by ``-dont_use``.
       sg13g2_ebufn_2 does not count.
     - medium
     - sg13g2_buf_8 joins sg13g2_inv_1 and sg13g2_nand2_1 as a cell without which a corner's
       power check is left out and listed.
     - ``power-left-out`` removes sg13g2_nand2_1, sg13g2_inv_1 and sg13g2_buf_8 in turn, and
       also sg13g2_mux4_1 and sg13g2_ebufn_2, which ``tests/cases/leakage_mix.v`` and the
       three-state map place themselves. Each leaves the corner out with the cell named.
   * - R13, the OpenSTA sum cannot catch an inverted literal
     - Inverting C1 in the lowest state of sg13g2_a221oi_1 moved OpenSTA's leakage by -0.81%
       for the instance and -0.12% for a four-cell design, under the 1% bound.
     - high
     - The written Liberty is read back by OpenSTA's rule, summing every group whose ``when``
       holds for each input vector, and compared per state with the IDDQ reference.
     - ``[[fault]] when_literal`` in ``signoff/pisco.toml``. Its patch inverts C1 in the
       ``when`` of state A1&A2&!B1&!B2&C1, and ``check_liberty`` (``flows/written.tcl``)
       then reads that state as zero and A1&A2&!B1&!B2&!C1 as the sum of both at every
       corner. ``written-duplicated-state``, ``written-orphaned-vector``,
       ``written-inverted-literal`` and the other cases of ``tests/written.test`` cover the
       read-back.
   * - R14, zero and sign-changing tables outside the grid
     - The junction contributor of the transmission gate of sg13g2_mux4_1 has a gate current
       of -6.3e-39 A at -40 C and +2.7e-50 A at -35 C, and a network of sg13g2_a221oi_1 with
       every terminal at 0 gives exactly 0 A. A log rule outside the grid raised a domain error
       at -55 C.
     - high
     - One rule for every interval (log only where the four values share a sign and none is
       zero). A network whose boundaries, gates and bulks sit at one level is quiet and gets no
       deck. The extension of the edge intervals beyond the grid is retired by E1: the grid
       now spans -55 to 150 C and 0.9 to 1.8 V, and a point outside it is refused.
     - ``evaluate-extremes-every-state`` (every state and bus level of the eight cells at
       -55 C, 150 C, 0.9 V and 1.8 V, now the corners of the grid), ``contrib-quiet-network-a221oi``,
       ``contrib-partition-every-state`` (130 states, floating nets settled), and
       ``tables-interpolate-other-sign`` and ``tables-interpolate-zero-corner``.
   * - R15, capacitance windows share one transient
     - Every window of a cell ran after the previous one in one transient, so the floating
       nodes of the PMOS stack of sg13g2_nor4_2 carried charge from one side state into the
       next. At typ_1p20V_25C pin B came out at 4.64 fF and pin C at 4.33 fF, where a
       measurement that started each side state from its own operating point gave 4.84 fF and
       4.48 fF. With the windows of B in reverse order the same deck gave 4.81 fF.
     - medium
     - Each window alters every input source and runs its own transient, which starts from
       the operating point of its side state. A cell is still one ngspice run per corner, and
       the parser refuses a measure outside the transient of its window. ``make lib`` at
       typ_1p20V_25C gave, before and after the fix, sg13g2_nor4_2 A 5.285 and 5.287 fF, B
       4.640 and 4.839 fF, C 4.328 and 4.479 fF, D 4.320 and 4.273 fF, and sg13g2_buf_8 A
       9.679 and 9.707 fF. The measurement above agreed with the old figures of A, D and
       sg13g2_buf_8 A within 1%.
     - ``capacitance-separate-side-states`` (pin B within 1% of one deck per side state at a
       10 ps step, which gave 4.838 fF) and ``capacitance-window-order`` (every pin of
       sg13g2_nor4_2 within 0.5% with its windows in reverse order, where the shared
       transient gave B 4.640 against 4.808 fF and C 4.328 against 4.523 fF) in
       ``tests/capacitance.test``, and ``capacitance-parse-10`` and ``capacitance-parse-11``
       for the parser.
   * - R16, a batched deck's entry depends on its batch
     - The members of a batch iterate until the slowest has converged, so each stops at
       another point within ngspice's current tolerance of about 1e-15 A. The same 300 decks
       run in two groupings gave 235,182 of 930,580 currents that differ under one hash (for
       example -2.096680597e-12 A against -2.093782484e-12 A), and a flow run after a smaller
       one on the same cache wrote 79 lines of its Liberty files differently in the last digit.
       ``reltol=1e-9`` left differences of 1.2e-3, and a smaller ``vntol`` made a batch 50 times
       slower.
     - high
     - Not fixed. The split of the missing decks into batches follows their count alone, not
       the worker count, so a cold build is the same on any machine. The differences stay
       within 1.1 times one Newton tolerance of a single run, 2000 times below the 2 pA floor of
       the checks.
     - ``runner-batch-history``, listed in ``signoff/pending`` as a miss (1749 of 27132
       currents of seven sg13g2_nor4_2 decks differ on the grid of -55 to 150 C, the most by
       3.33e-16 A, when an eighth deck of their batch was cached first), and ``runner-batch-agrees`` (within twice the
       Newton tolerance of single runs).
   * - R17, the per-pin currents of a state miss Kirchhoff's law by the simulator's resolution
     - Single runs leave up to 1.2e-15 A of residual in the terminal currents of a contributor,
       whatever gmin is, so six states of sg13g2_nor4_2 balanced only to 1.8e-6 of their VSS
       current (175.815806 pA in, 175.815487 pA out) with or without batches.
     - medium
     - A table is closed when it is loaded. The largest terminal at each grid point takes the
       residual, and a residual beyond 1e-14 A plus 1e-6 of the largest current fails the load
       as a broken table. The cache keeps what ngspice printed.
     - ``tables-balance-largest-takes`` (both orders), ``tables-balance-smaller-terminal``,
       ``tables-balance-inside-limit`` and ``tables-balance-past-limit``, and
       ``contrib-kirchhoff-nor4`` and ``evaluate-kirchhoff-bus``, which now pass.
   * - R18, ngspice cuts a column name to 15 characters
     - ``print i(vbottom10_m10)`` heads its column ``i(vbottom10_m10``, which the split of a
       batch output cannot map back. Batches of ten decks and terminal names of up to 7
       characters just fit.
     - low
     - A batch refuses a column name longer than 15 characters when it is composed, before
       any run.
     - ``tables-batch-column-fifteen`` and ``tables-batch-column-sixteen``.
   * - R19, one bad deck fails its whole batch
     - A batch whose output holds an error names all its members and caches nothing, and a
       rerun forms the same batch and fails the same way, while the failing deck's own text
       was not kept.
     - low
     - Each deck of a failed batch is kept under ``failed/`` by its own hash next to the batch
       deck and its output, so that it can be run alone. The batch still fails as a whole.
     - ``runner-batch-fail-model``, ``runner-batch-fail-parser`` and
       ``runner-batch-fail-lost-echo`` check the kept decks.
   * - E1, extension of the last interval to 150 C
     - At mos_tt, 1.20 V and 150 C, 185 of 1,034 per-state values of the eight cells lay beyond
       5% or 2 pA of a direct run, the worst at +9.42% (sg13g2_nor4_2, A&B&C&!D, VDD), because
       junction and gate-induced drain leakage bend upwards above 125 C. The tables stopped at
       125 C and their last interval was extended in log current. A quadratic in log current
       did better (3.7%) but is still a fit.
     - high
     - The grid spans -55 to 150 C and 0.9 to 1.8 V, the whole range that the query and the
       datasheet accept, and ``evaluate`` refuses a point outside it. Points outside -40 to
       125 C are flagged extrapolated, because the kit's models are used there beyond the
       range of its corners, but their values come from the tables like any other.
     - The unseen points at -52 C and 147.5 C and at 0.93 V and 1.785 V at all five sections
       (``make unseen``), ``check-unseen-first-interval``, ``check-unseen-last-interval``,
       ``evaluate-outside-grid``, ``commands-cli-outside-grid``, ``commands-cli-extrapolated``
       and the ``tables-interpolate-below-*`` and ``-above-*`` refusals.
   * - V1, new unseen points against the locked specification
     - The reviewer read the project's ``spec/limits``, equal to the lock as it stood, whose
       points (1.735 V, 123.5 C) no longer reach the last intervals of the widened grid.
     - medium
     - None to the design. The lock is revised with the plan, and ``spec/limits`` is copied
       from it as it stands, with unseen voltages 0.93, 1.13, 1.37 and 1.785 V and
       temperatures -52, -37, 52, 123.5 and 147.5 C. Without the copy the check would miss
       the last intervals.
     - The ``lock`` check of ``signoff run`` in the project folder, ``check-limits-real``,
       ``check-unseen-in-spec``, and the unseen points at 1.785 V and 147.5 C.
   * - C1, pin capacitance on a 10 ns ramp and a sample of side states
     - sg13g2_xnor2_1 B read 4.96 fF against 5.11 fF with a 1 ns ramp, because the floating
       node between its off PMOS devices leaks over 10 ns. On eight sampled side states
       sg13g2_a221oi_1 C1 read 3.1% low and sg13g2_mux4_1 S0 2.3% high against the mean over
       all of them.
     - medium
     - The deck ramps over 1 ns under Gear at a 10 ps maximum step. Every pin takes every side
       state and a three-state output every disabled vector (320 windows a corner for the
       eight cells). Lead-ins of 0.1 and 1 ns and settles of 2, 3, 4 and 8 ns after each edge
       were run on the three pins above, Z of sg13g2_ebufn_2 and A of sg13g2_inv_1 at mos_tt,
       1.20 V, 25 C. The lead-in moved no pin by more than 0.06%. After 2 ns settles the
       inputs came within 0.14% of 8 ns settles (S0 the most), 3 ns settles gained 0.02% for a
       quarter more time, and 4 ns settles half as much again, so the windows take a 0.1 ns
       lead-in and 2 ns settles. Z does not settle: it rises by about 0.6% with each doubling
       of the settle (5.03, 5.06 and 5.09 fF at 4, 8 and 16 ns), because the stack node of its
       off driver charges in weak inversion, and at 2 ns it reads 1.2% below 8 ns. No two
       windows of one pin leave every net at the same level, since each side input is a net
       of its own, so none is merged. At typ_1p20V_25C the ``char_capacitance`` run timed
       under V2 gave 5.111 fF for xnor2_1 B, 3.094 fF for a221oi_1 C1, 7.283 fF for mux4_1 S0
       and 4.997 fF for ebufn_2 Z, where the independent measurement reported with the
       finding (a 1 ns ramp at a 2 ps step) gave 5.107, 3.096, 7.273 and 5.059 fF. Before the
       change the same pins read 4.961, 3.000, 7.287 and 5.030 fF.
     - ``capacitance-second-simulation`` (one pin of each cell against decks of its own at a
       1 ps trapezoidal step, 40 edges within 0.2%), ``capacitance-states-eight-cells``,
       ``capacitance-states-6`` and ``capacitance-three-state-every-vector``. The four pins
       were compared with the independent measurement once, as given here, and no test
       repeats that comparison.
   * - V2, capacitance over every side state at a 2 ps step breaks the CI budget
     - 320 windows a corner cost about 490 s of CPU at a 2 ps trapezoidal step, 37 to 39
       minutes on 2 cores for nine corners, against a goal of 20 minutes for all of CI.
     - medium
     - Gear at a 10 ps maximum step (2.6 s against 9.4 s on four windows of sg13g2_mux4_1,
       charges within 0.003%, in the run reported with the finding). The cost of a window
       grows with its length at the 10 ps step, so the settles were chosen by accuracy and
       cost together (C1). ``char_capacitance`` of the eight cells at the nine corners of
       ``flows/setup.tcl`` took 497 s of wall time (976 s of CPU for the whole flow) on 2
       pinned cores with an empty build folder at a65413c, against 108 s (209 s) at c201b54
       with the 10 ns ramp and sampled side states, in the same script. With 3 ns settles it
       took 651 s (1259 s), and with 4 ns settles and a 1 ns lead-in 881 s (1733 s). The
       whole of ``.ci/run`` took 1173 s on 2 pinned cores with the 3 ns settles (f5b5ca1) and
       1084 s with the 2 ns settles (a65413c), both in fresh clones.
     - The CI time on 2 cores in each closing note. ``tests/capacitance.test`` took 35.8 s in
       ``.ci/run`` at a65413c on 2 pinned cores, against 16 s at c201b54.
   * - P1, report_power carries no duty through a leakage-only cell
     - A 31-cell Yosys-mapped adder, mux and three-state driver at typ_1p20V_25C gave
       3704.26 pW in ``report_power`` against 3865.22 pW exact, because with no timing arcs
       every internal net sits at duty 0.5. With unit arcs added to a copy, ``report_power``
       equalled the sum that takes each cell's pins as independent (3881.55 pW), which the
       reconvergent carries put 0.42% above the exact sum. On ``tests/cases/leakage_mix.v``
       mapped onto the typical Liberty at 2edeb65, ``sta/power.tcl`` with the duties of the
       primary inputs alone (an empty file of internal nets) gave 1330.251 pW against
       1306.515 pW exact (+1.82%).
     - high
     - A design in which no input reaches one cell by two paths, and the duty of every
       internal net set from our own enumeration of the primary-input vectors until the
       timing release adds arcs. ``check_power`` refuses a mapped netlist in which two pins
       of one cell depend on the same input.
     - ``make power`` (``flows/power.tcl``) at all nine corners, ``power-two-instances-by-hand``
       and ``power-two-instances-opensta`` (our sum and ``report_power`` of a NAND gate
       driving an inverter against a hand sum of 28.46 pW), and ``power-reconvergent``.
   * - E2, the cost of a point grows with the states
     - At 62ce80e one evaluation of sg13g2_mux4_1 at mos_tt, 1.27 V, 88.3 C walked its 1,064
       contributor instances and ran 8,896 interpolations, although they use 18 distinct
       decks. It was 5 times faster than a direct IDDQ run of the cell in a loaded flow, and a
       ``bin/pisco leakage`` answer 1.3 times faster. Of a 780 ms answer, 272 ms went into
       reading the XML into a dictionary and 93 ms into closing its tables again.
     - medium
     - Each cell is compiled once into a booking list of its distinct deck terminals and the
       terms of every state and bus level, so a point interpolates each deck terminal once.
       ``char_leakage`` keeps each table closed by Kirchhoff's law as a balanced entry, and
       ``write_contributors`` keeps the booking list under the model's digest, each with the
       SHA-256 of its source and of its body. An answer reads neither the XML elements nor the
       simulated tables. ``bin/pisco`` reads the package indexes of pisco, tcllibc and sha256
       alone, where a search of every index cost 35 ms of each answer.
     - ``evaluate-compiled-equals-walk`` (the 1,556 currents and powers of the eight cells
       exactly as the instance walk), ``evaluate-booking-distinct``, the
       ``commands-booking-*`` and ``tables-load-balanced-*`` cases, ``commands-cli-no-index-search``,
       and ``reports/tat.txt`` at 3cc8c11: sg13g2_mux4_1 512 times faster in a loaded flow and
       8.9 times for an answer.
   * - F1, a failed check leaves a flow's exit status at 0
     - A flow of the user's own ran ``compare_shipped`` against a shipped Liberty whose
       ``leakage_power_unit`` read ``1nW``. The command printed ``SHIPPED FAIL`` at 99.9% and
       returned its verdict, and ``bin/pisco`` ended with status 0. ``check_power`` did the same
       with ``POWER LEFT OUT``.
     - high
     - ``check_iddq``, ``check_liberty``, ``compare_shipped`` and ``check_power`` keep every
       failing or left-out verdict, and ``bin/pisco`` ends the flow with status 1 and one line
       that names each failed check with its corner, also when the flow calls ``exit 0``.
     - ``commands-flow-check-fails`` (the unit changed to ``1nW``, status 1),
       ``commands-flow-check-passes`` (the kit's own file, status 0), ``commands-flow-check-exit``,
       ``commands-flow-left-out``, ``commands-verdict-kept``, ``check-command-keeps-failure`` and
       ``written-command-keeps-failure``.
   * - F2, the cache key leaves out the simulator
     - Only ``.ci/run`` checked the ngspice version, so a user with Debian's ngspice 44.2 built
       without a word, and a build folder filled by one version could be read by another.
     - medium
     - The runner reads ``ngspice -v`` before any run or cache read and refuses any release but
       ngspice-45 (a revision such as 45.2 is taken, ngspice-450 and ngspice-45+ are not), with
       the version found and the one needed. The whole ``-v`` text was already hashed into the
       model key of every leakage, capacitance and IDDQ deck, and is now covered by a test.
     - ``runner-version-refused`` (a stand-in ``ngspice`` on PATH that prints ngspice-44.2),
       ``runner-version-rule``, ``runner-version-missing`` and ``runner-version-revision-misses``
       (an entry cached by the real ngspice is a miss under a stand-in that prints another
       ngspice-45 text).
   * - F3, a lock of another host is waited for without end
     - A ``pisco.lock`` naming another host stopped every ``char_*`` command into that folder
       for good, because the process cannot be checked from here.
     - medium
     - Every wait for the lock is bounded by a count of looks 250 ms apart, ``define_kit
       -lockwait`` (57600 by default), and ends with an error that names the file, the host and
       the process and says how to remove it. The count starts again when another run takes
       the lock.
     - ``runner-lock-other-host-bounded`` (another host's lock with a count of 2),
       ``runner-lock-other-host-released`` (a lock released after the first look is taken),
       ``runner-lock-live-bounded``, ``runner-lock-new-holder``, ``runner-lock-one-look`` and
       ``runner-lockwait-option``.
   * - V3, one target for the CI sample and the release
     - A release ``make lib`` builds arcs that the committed typical sample lacks, so
       ``[[rebuilt]]`` fails, and the ``when_literal`` fault's ``make lib`` in a copy of the CI
       build would characterise the timing of the whole library (about 12 hours of CPU) and
       time out.
     - high
     - ``make lib`` times the CI sample of ``flows/setup.tcl`` (sg13g2_inv_1, sg13g2_nand2_1,
       sg13g2_nor4_2 and sg13g2_buf_8 at typ_1p20V_25C and slow_1p08V_125C), and ``make
       release`` (``flows/release.tcl``) times every cell whose arcs are built at every corner
       into ``build/release``, judged by ``signoff/pisco-release.toml``. Faults and
       ``[[rebuilt]]`` use ``make lib`` only, whose timing the fault's copy reads from the cache
       of the CI build.
     - CI's sign-off run, whose ``when_literal`` fault builds with ``make lib`` within its time
       limit, and ``[[rebuilt]]`` on the committed typical sample with its timing.
   * - V5, per-cell load axes are not in the shipped templates
     - The shipped template gives 0.001 to 0.3 pF to every cell, while sg13g2_buf_8's own tables
       run to 2.4 pF and sg13g2_nor4_2's to 0.6 pF, and sg13g2_ebufn_2's rise and fall axes
       differ by its pin capacitance.
     - medium
     - ``kit_axes`` reads the transition index of the template that the cell's first delay
       table names and the load index of that table, the axis only. A load axis that starts
       above the template's first load by exactly the output's own ``rise_capacitance`` or
       ``fall_capacitance`` is shifted back, so sg13g2_ebufn_2 takes the external load alone
       (0.001 to 0.6 pF) on both edges. Any other start, and two edges whose shifted axes
       differ, are refused.
     - ``timing-axes-kit`` (sg13g2_inv_1 to 0.3 pF, sg13g2_buf_8 to 2.4 pF, sg13g2_nor4_2 to
       0.6 pF), ``timing-axes-ebufn2-external-load``, ``timing-axes-small``,
       ``timing-axes-edge-offsets``, ``timing-axes-other-shift`` and ``timing-axes-faults``.
   * - N1, windows that double from a guess cost a rerun of most points
     - The reviewer's emulation of a start from the heavy point's settle scaled by the load
       alone gave 2.19 to 3.50 transients per edge on a 4 by 4 sample of each cell and corner.
     - high
     - The starting window holds the lead-in and the whole ramp before the scaled settle, with
       at least 10% of the heavy point's settle. In the build, 2 of 488 edges of sg13g2_inv_1
       and 8 of 2320 of sg13g2_nor4_2 at slow_1p08V_125C needed a longer window than the
       first (``make lib`` at 97d80dd). A later round takes the heavy point's settles from the
       first round instead of simulating it again.
     - The count of longer windows in every ``char_timing`` report line,
       ``timing-real-report`` and ``timing-rounds-bent``.
   * - N2, a missed cell centre keeps both midpoints
     - sg13g2_nand2_1 A to Y at mos_tt: centre misses from the load direction (11.6%) also kept
       every transition midpoint (1.78% along it), and the transition axis grew from 7 to 49
       values over 2813 simulated points.
     - high
     - The centre rule is dropped. A candidate is kept only by its own axis, where linear
       interpolation between its neighbours misses it by more than 2% at a written value of
       the other axis. The worst miss at every simulated point off the written grid is
       reported: 1.83% for sg13g2_inv_1 at typ_1p20V_25C.
     - ``timing-refine-rows``, ``timing-refine-columns``, ``timing-refine-two-maps``,
       ``timing-between-*`` and the ``arcs`` check of CI's sign-off, which compares one point
       between grid points of every table within 5% or 2 ps.
   * - N3, the CI budget with the timing sample
     - The reviewer put the sample at about 2190 core-seconds at a step of a thousandth of the
       window, against about 1020 left under 20 minutes on 2 cores.
     - high
     - Not taken: a step of window/500, which the timing issue's own rule of a thousandth does
       not allow, and axes per arc. With fixes N1 and N2, ``char_timing`` of the sample took
       416 s of wall time and 812 s of CPU on 2 pinned cores from an empty build folder (at
       a4ec407). ``make test`` runs the suites beside the checks of ``make lib``, and the
       Liberty suite times only the cell that the timing suite times, so the whole of
       ``.ci/run`` took 996 s on 2 pinned cores at a4ec407, against 1157 s at 83c8c72.
     - The CI time on 2 cores in each closing note.
   * - N4, a window that never settles or a failed measure
     - ngspice 45 exits with status 0 when a ``.meas`` fails and leaves the value empty.
     - medium
     - An edge still unsettled at the last doubling prints ``unsettled``, which ``parse`` turns
       into an error that names the point and edge. A failed measure prints ``failed`` and an
       error on stderr, which the runner refuses, and a value that is no number is refused by
       ``parse``. A later round's deck takes its first settles from the first round.
     - ``timing-parse-unsettled``, ``timing-parse-not-a-number`` and the other
       ``timing-parse-*`` cases, and ``runner-fail-measure-outside``.
   * - N5, intervals still split at the round limit are only reported
     - sg13g2_nand2_1 A at mos_tt still had candidates after four rounds.
     - medium
     - Reported with the count of midpoints not tried. No own gate is added. The sign-off's
       ``arcs`` check compares a point between grid points of every table within 5% or 2 ps,
       and a cell whose arcs miss there is left out of that corner's timing and listed.
     - The ``arcs`` check of CI's sign-off, and the report lines of ``make lib``.
   * - N6, the step check sits where the step matters least
     - At window/250 the first two points were within 0.098% of a four times finer step while
       sg13g2_buf_8 rise_transition at 2.5074 ns, 0.1872 pF was 1.012% off.
     - low
     - The check deck also runs the greatest transition at the least load, three points in all.
     - ``timing-rounds-bent`` (the check deck's points), ``timing-rounds-step-limit`` and
       ``timing-real-report``.
   * - N7, one set of axes per cell refines every arc of sg13g2_nor4_2
     - Not probed by the reviewer.
     - medium
     - Kept. Every table of one cell at one corner shares one template, as the kit's do, and the
       cost is in the budget of N3.
     - ``liberty-timing-templates``.
   * - N8, the 2% rule splits on misses the sign-off would accept
     - sg13g2_nand2_1 A at mos_tt kept 0.0381 ns for a miss of 1.37 ps and 0.02835 ns for one
       of 0.63 ps.
     - low
     - Kept as the timing issue states it. A floor of 0.8 ps saved 7% of the points in the
       reviewer's probe.
     - ``timing-refine-rows`` and ``timing-refine-columns``.
   * - N9, a start from the operating point is the slow extreme
     - sg13g2_nor4_2 A cell_rise from the operating point is 2.2% to 3.1% slower than after the
       other edge 3 ns earlier, and sg13g2_nand2_1 B cell_fall 0.8%.
     - low
     - None. It is the sign-off command's convention, and the tables are pessimistic for the
       longest paths and up to about 3% optimistic for hold checks.
     - ``timing-hand-measures`` and ``timing-real-hand-check`` (a hand deck whose edges each
       start from their own operating point).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1, the speed of an answer rests on the C code of SHA-256
     - With tcllib's pure Tcl SHA-256 a 52 KB cache entry hashed in 0.31 s, and a query that
       loads 20 entries took 3.7 s against 0.2 to 0.3 s for a direct IDDQ run.
     - medium
     - ``.ci/run`` refuses a machine without the accelerator, and ``define_kit`` says so on
       stderr when it is missing.
     - ``commands-slow-hash``, the check in ``.ci/run``, and the answers of ``reports/tat.txt``
       (26 to 77 ms of CPU at 3cc8c11, against 0.20 to 0.68 s for a direct IDDQ run).
   * - T2, a repeated option keeps its last value
     - ``bin/pisco leakage ... -vdd 1.2 ... -vdd 1.5`` would answer at 1.5 V with exit 0.
     - medium
     - The one parser refuses a second occurrence of any argument. This was built already.
     - ``commands-repeated-option``.
   * - T3, a model written before its tables
     - ``write_contributors`` after ``define_cell`` alone could write deck hashes that no cache
       entry holds.
     - medium
     - A contributor gets its decks only after ``char_leakage`` ran them all, and the model
       writer refuses a contributor without a deck. This was built already.
     - ``commands-contributors-before-tables`` and ``contrib-model-no-deck-written``.
   * - T4, the sweep inherits ngspice's default current tolerance
     - The all-off PMOS stack of sg13g2_nor4_2 at mos_tt, -40 C, 1.60 V gave 8.793 pA in a sweep
       and 9.267 pA at an ``op`` with the default abstol.
     - medium
     - The written plan left out ``abstol=1e-15``, which every contributor and IDDQ deck
       carries since finding R10.
     - ``runner-abstol-default-differs`` and ``contrib-hand-table-value`` (a sweep row against
       an ``op`` of the same device).
   * - T5, grid axes without a bound or a point count
     - An axis of 0.1 mV steps ran an 8001-point sweep. ``floor`` of the span over the step
       gives 7 points for 1.0 to 1.7 V by 0.1 V, where ngspice prints 8 rows.
     - medium
     - ``define_grid`` takes N as the rounded span over the step plus one, refuses a stop that is
       not a whole number of steps, and refuses more than 401 points. The parser needs one
       row per grid voltage.
     - ``tables-axis-too-many-points``, ``tables-axis-most-points``, ``tables-axis-not-whole-steps``
       and ``runner-fine-grid-end``.
   * - T6, a count of 010 read as octal
     - ``expr {"010" + 0}`` is 8 in Tcl 8.6.
     - low
     - Counts are converted with ``scan %d`` and only the converted value is used.
     - ``commands-jobs-accepted``.
   * - T7, the flow line of an error inside a loop
     - A ``write_liberty`` that fails on line 6 inside a ``foreach`` from line 4 was reported at
       line 4.
     - medium
     - The line of the innermost file frame is moved on by the body lines of the loops and
       branches inside it.
     - ``commands-flow-error-nested`` (an error on line 8 inside an ``if`` inside a
       ``foreach``).
   * - T8, a usage error spans several lines
     - ``char_leakage -jobs 0`` in a flow prints its error line and then the synopsis.
     - low
     - Kept, because the synopsis of a bad option is asked for. The first line is the error
       with the flow file and line, and the Tcl stack goes only to ``pisco.log``.
     - ``commands-unknown-option-synopsis`` and ``commands-flow-error-line``.
   * - T9, progress lines and page breaks in the printed sweep
     - ngspice printed `` Reference value :  9.50000e-01`` with a carriage return in 6 of 12
       runs of one deck, and ``print`` without ``nobreak`` repeats its header every 55 rows.
     - low
     - The deck sets ``nobreak`` and a width for every column, prints currents only (the sweep
       column comes by itself), and the parser reads only the header and the numbered rows.
     - ``tables-parse-reference-value``, ``tables-deck-print-width`` and
       ``runner-fine-grid-end`` (51 rows).
   * - T10, a datasheet needs every process section
     - The example flow defines only a mos_tt corner, and a datasheet plots every section.
     - medium
     - ``char_leakage -process`` takes the sections. ``write_datasheet`` plots the sections
       of the defined corners and evaluates every file of every cell before it writes one, so
       a missing table stops it with nothing written.
     - ``datasheet-missing-section`` and ``datasheet-nothing-written-on-error``.
   * - T11, the Z source of sg13g2_ebufn_2 in one capacitance run
     - TE_B measured 6.142 fF with Z free and 6.315 fF with Z held at 0.
     - low
     - Z's ramp source reaches the pin through a link resistor of 1 ohm in Z's own windows
       and 1e15 ohm in the others, so Z is unloaded while an input is measured.
     - ``capacitance-three-state-inputs`` (A and TE_B within 0.1% of a deck without a source
       on Z) and ``capacitance-three-state-windows``.
   * - T12, a closed standard output
     - ``bin/pisco leakage ... >&-`` exited 0, because tclsh reopens a closed standard output on
       /dev/null.
     - low
     - ``bin/pisco`` starts as a shell script that refuses a closed standard output before it
       runs tclsh.
     - ``commands-cli-closed-stdout`` and ``commands-cli-null-stdout``.

Concerns of the same reading that had no failing case: a second bad entry of one deck would
have replaced the first under ``failed/`` (each is now kept, ``runner-fail-twice-kept``); the
query trusts the deck hashes of a model, so after a kit update it answers from the tables of
the old kit until ``char_leakage`` runs again. The third concern, tables extended outside
the grid with no bound on their error (the PMOS stack of sg13g2_nor4_2 was 8.6% off at 150 C
and 1.20 V), is gone with E1.
