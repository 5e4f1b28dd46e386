Design review
=============

The design review of the first plan found most of the faults below (the first two came up while
the plan was drafted, and the last one after the review), and the plan was fixed for each of them.
This table follows each fix into the repository. It names the test or run that covers a finding
whose part is built, and the row of ``signoff/pending`` for a part that is not built yet. Later
tables hold the findings made while the cells, the devices, the cell supply, the report, the
four further cells, the cache's entry check, the paths and formats, the constraints, the
extracted netlists, the shorter CI and the thick-oxide devices were built, the cases of the second
review (issue 5), the repairs of the stage files, the cache key and the names (issue 23), those
of the CI sample's limits, the import cycle and the side states (issue 34), the time step (issue 28)
and the constraints of the other three cells (issue 22).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - ``option temp=125`` given before ``reset`` is lost, so sg13g2_dfrbp_1 gave the same 243.9 ps
       at "125 C" as at 27 C.
     - high
     - Every point sets every parameter, calls ``reset`` and only then sets the temperature.
     - Built. The session test file runs 25 C, 125 C and 25 C in one worker and matches each run
       against a fresh ``ngspice -b`` deck with ``.temp``.
   * - 2
     - Direct runs of the checks that shared the tables' templates and point scripts would go wrong
       together with them under a dropped temperature, and the unseen-point check would pass.
     - high
     - The checks render the benches with their own ``.temp`` and ``.param`` lines and run a fresh
       ``ngspice -b`` with no cache.
     - Built. The planted fault ``drop_temperature`` (``signoff run``, faults check) removes the
       temperature from the device point scripts, and ``oltherm check unseen`` fails with Id errors up
       to 66 %.
   * - 3
     - Linear interpolation of the Id table at 0.425 V, -30 C was 22 % high for the nMOS, and
       log-bilinear still 4 % low, so the clean build would fail its own gate.
     - high
     - ``ln|Id|`` is interpolated with a cubic in both axes on a 25 mV grid, and the unseen supplies
       lie at the grid's midpoints.
     - Built. ``tests/test_interpolation.py`` holds the cubic on a table whose corners all differ
       and on a subthreshold table, where bilinear Id is over 3 % off. ``oltherm check unseen`` gives
       worst Id errors of -0.07 % (nMOS) and -0.09 % (pMOS) at the unseen points.
   * - 4
     - The kit's pMOS threshold bends by about 6 mV from its chord over -40 C to 125 C, so any
       straight line of equation 4 leaves about 3 mV at some temperature.
     - high
     - The fits use the Id table's temperatures with a 1 mV VGS step and are held against the
       unseen temperatures. The method note reports the bend (6.1 mV at 50 C) and the spread under a
       halved step and a tighter ``reltol`` (0.0002 mV).
     - Built. ``oltherm check unseen`` gives worst residuals of -0.30 mV (nMOS) and +2.63 mV (pMOS,
       40 C), and ``tests/test_judging.py`` holds a 3.01 mV case that must fail.
   * - 5
     - libngspice returned 0 for a ``tran`` that printed "singular matrix", and a ``meas`` then read
       a value from the broken plot.
     - high
     - The session fails a point on any error line that ngspice prints, and reads nothing until a
       new plot reaches the stop time.
     - Built. In the session test file a singular-matrix case must raise and cache nothing, and a
       clean point after it in the same worker must match a fresh batch run.
   * - 6
     - GCLK of sg13g2_lgcp_1 falls when CLK falls, so a bench with two rising clock edges finds no
       falling output.
     - high
     - The clock gate's bench latches GATE high and times GCLK from the CLK rise and from the
       following CLK fall.
     - Built. ``tests/test_benches.py`` and ``signoff run`` with sg13g2_lgcp_1 in the CI sample
       (row 6 under "Four cells and the asynchronous arcs").
   * - 7
     - Edge spacing from slew and load alone ignores the threefold growth of delay toward 0.8 V and
       -40 C, so the next edge can come before the outputs settle.
     - medium
     - The gaps come from a delay estimate of the point. Every output must settle within 1 % of a
       rail before each edge and at the end, and a point is rerun with doubled gaps at most three
       times.
     - Built. The settle run below, and ``tests/test_spacing.py`` in every CI run. The flip-flop
       and the latch's GATE to Q arc meet the 0.1 %. The latch's D to Q arc does not, for a reason
       of the cell itself (row 16), and its case stands as a listed miss.
   * - 8
     - A found supply near 1.20 V would name fixed corners again, a two-cell mean differs from the
       six-cell mean, and the cell tables need the found supply first.
     - medium
     - The corners are tt_ztc_25C and tt_ztc_125C, the cell supply stage runs before the cell
       tables, and only a full run writes the found supply.
     - Built. ``tests/test_supply.py`` shows that supplies whose midpoint is 1.20 V still name
       tt_ztc_25C and tt_ztc_125C. ``oltherm all`` runs ``ztc --cells`` before ``cells``, and every
       CI run (``oltherm all --sample ci`` from a clean clone) characterises at the committed supply
       and compares its cells' own supplies with the full run's.
   * - 9
     - The cache key left out ``.spiceinit``, the OSDI files and nested includes, so a rebuilt
       model would replay old results.
     - medium
     - The key covers the run folder's ``.spiceinit``, every OSDI file it loads and the whole
       include closure as ngspice resolves it.
     - Built. In the cache test file one changed byte in a copied ``.osdi`` or parameter file must
       miss the cache, and ``PDK=nokit`` must fail.
   * - 10
     - A fit against temperature in degrees Celsius keeps every residual but gives a KT1 about 12
       times too small, and no check looked at the value.
     - medium
     - Temperatures enter the fits in kelvin, and KT1 and Ute are compared with hand values from
       two direct extractions.
     - Built. ``tests/test_device_checks.py`` holds KT1 and Ute within 5 % of hand values from
       direct extractions at -40 C and 125 C, and shows that a doubled value and a fit in degrees
       Celsius (-0.018 V) miss. ``oltherm check unseen`` makes the same comparison on every run.
   * - 11
     - ngspice ignores ``OMP_NUM_THREADS`` and ran two busy threads, so a pool with a worker a core
       ran twice as many threads as cores.
     - medium
     - The run folder's ``.spiceinit`` and the checks' decks set ``num_threads=1``.
     - Built. The worker test file reads a worker's thread count, and each stage logs its CPU time
       next to its wall time.
   * - 12
     - The CI budget assumed the cheapest transient (0.4 s), while the grid averages about 2.0 s.
     - medium
     - The budget is taken from the grid average and includes ``signoff`` and its fault copies.
     - Built. ``make check`` logs the wall and CPU time of pytest, of each oltherm stage and of
       ``signoff``. A run on 2 cores within 60 minutes has not been made yet.
   * - 13
     - sg13g2_dfrbp_1 aborted with "Timestep too small" at a PWL corner at 6.0 ns under
       ``.tran 2p``, and ran with the corner at 6.003 ns.
     - medium
     - Edges start off round times, and an abort of this kind reruns the point once with every edge
       shifted by 3 ps and the step shortened by a tenth. A ramp's end corner that sits about 2e-22 s
       after one of ngspice's evenly spaced time points aborts, and a shift moves the ramp's start
       with its end, so the shift alone left such cases (a kit grid point, 0.6408 ns at 1 fF, still
       aborted with the edges shifted by -3, 1.6, 3 and 6 ps). The benches also use
       ``.option method=gear``, under which these aborts were rarer than under trapezoidal
       integration (one in 1542 points of the CI sample).
     - Built. ``tests/test_corner_abort.py``: the case deck aborts on its first try and the retry
       equals a direct run of the retry's deck. A second abort fails the point.

Later findings
--------------

These came up while the first two cells were built, and each changed the plan or the benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 14
     - ngspice keeps one internal deck for ``alterparam`` and ``reset``. With three benches loaded in
       a worker, ``reset`` on the oldest re-created the last sourced bench in its place and printed
       "No internal deck available", so 121 of 128 jobs of the first six-corner run failed.
     - high
     - A worker holds one bench. A switch removes it and sources the next, every run checks that
       ngspice holds the expected bench alone, and a job is a whole table of one bench at one corner.
     - ``tests/test_session.py``, three benches in turn in one worker, each equal to its first run.
   * - 15
     - On the kit's 7 by 7 index, signoff's between-point check put CLK to Q_N fall of
       sg13g2_dfrbp_1 at 12.2 fF 7.1 % (1.5 V, 25 C) and 6.6 % (1.5 V, 125 C) below ngspice,
       because the output transition bends between 1 fF and 23.4 fF.
     - high
     - Loads of 5 fF and 12 fF are added to every table. A sweep of that arc at 1.5 V, 25 C put
       the midpoints of the new intervals within about 2 % of linear. The slew axis was within 1 %.
     - ``signoff run``, arcs check, one point between entries for each table.
   * - 16
     - In sg13g2_dlhq_1 the feedback stack is off while GATE is high, and its inner nodes float
       (net8 at 1.41 V and net9 at -0.21 V at 1.2 V, 25 C) and relax by leakage. The D to Q delay
       moves by 0.11 % to 0.23 % for each doubling of the time since GATE rose, so the 0.1 % of
       finding 7 is not met for that arc.
     - low
     - None: it is the cell's own history effect, two orders below the 5 % bound, and the bench
       places D a settle gap after GATE, which a user's design does not fix either.
     - ``tests/test_spacing.py``, the D to Q case, a listed miss (strict xfail).
   * - 17
     - Loading both outputs of sg13g2_dfrbp_1 with the table's load moved Q's delay by 2.7 %
       against a 1 fF load on Q_N (235.5 ps and 242.1 ps at 1.2 V, 25 C, 0.1 ns, 10 fF).
     - medium
     - Each output has its own bench, with the other output open, because a Liberty table's load is
       the load on its own pin.
     - ``signoff run``, arcs check, whose reruns of both outputs agree within the bound.
   * - 18
     - ``signoff`` refused ``signoff/pending`` rows keyed ``oltherm:unbuilt:ITEM``, because a row
       under the configuration's NAME must name one of its checks.
     - low
     - The rows of parts not built yet are keyed ``oltherm_plan:unbuilt:ITEM``, which signoff takes
       as the project's own, and ``oltherm pending`` guards them.
     - ``tests/test_pending.py`` and every ``signoff run``.

Device stages
-------------

These came up while the device stages were built. The device stages added two benches, a sweep job
that caches one DC sweep an entry, the shared bisection, the cubic interpolation, the unseen check
and a check of the device supply. We read the change again for failing cases. The rows are
numbered D1 on, apart from the numbers of the plan's own review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - D1
     - The first ``oltherm ztc --devices`` failed with ``KeyError: 'vmn#branch'``. Both bisections
       probe 0.50 V and 1.50 V with the same deck, so they share its cache key, but each saved only
       its own device's current, and the pMOS probe read the nMOS entry.
     - medium
     - A cache entry of a device bench holds the current of every device of the bench.
     - ``tests/test_device_checks.py``, whose build runs both bisections in one pool on one cache.
   * - D2
     - The alpha-power model's supply lies 33 mV (nMOS) and 73 mV (pMOS) above the bisection's. Its
       threshold shift comes from 50 mV drain bias and its mobility from 0.3 V overdrive, while the
       bisection's devices are in saturation at VDS = VDD.
     - low
     - None. The model is the second method and is reported beside the bisection. The bisection's
       supply is held against direct runs either side of it.
     - ``oltherm check device-supply``, ``reports/devices.md``.
   * - D3
     - The interpolated Id table was -0.07 % (nMOS) and -0.09 % (pMOS) off at 1.1375 V, against
       -0.01 % or less elsewhere. ngspice's default ``reltol`` leaves a step in the current between
       1.125 V and 1.15 V, which ``reltol=1e-5`` removes.
     - low
     - None at first, since the error is 50 times below the 5 % bound. Row T2 later set the device
       benches to ``reltol=1e-5``.
     - The spread runs of the method note, and row T2.
   * - D4
     - A figure of the device report that no check re-ran could be wrong by a factor of 2 or a
       swapped sense (the device supply, the direction at 1.2 V).
     - medium
     - ``oltherm check device-supply`` runs each found supply plus and minus 10 mV and 1.2 V in
       fresh ``ngspice -b`` decks. The changes either side must have the signs of the bracket's ends,
       and the table's change at 1.2 V must agree within 0.2 percentage points.
     - ``tests/test_device_checks.py``: a supply moved by 50 mV, a swapped sense and a table 0.21
       points off at 1.2 V each fail.

Second review (issue 5)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - #
     - case
     - status
   * - 1
     - There is no method for setup and hold, so the libraries carry no capture timing.
     - Built for every cell (issues 16 and 22). ``oltherm check constraints`` and ``signoff run``
       of ``make full``.
   * - 2
     - Input capacitance was taken from the supply current.
     - Held: at 1.2 V, 25 C the supply's charge over the CLK edges of sg13g2_dfrbp_1 gave 17.5 fF
       (rise) and 8.7 fF (fall), the pin's own source 3.75 fF for both. Fixed. The cells integrate,
       for each edge, the current of the voltage source that drives the pin. ``tests/test_capacitance.py`` compares CLK of sg13g2_dfrbp_1 with a second bench that
       charges it through 20 kOhm (within 3 %, and the 50 % time of that edge within a factor that
       catches a factor of 2).
   * - 3
     - The only sign-off run covers two of the six cells.
     - Built. ``signoff/oltherm_full.toml`` lists all six cells and ``make full`` runs it. The CI
       sample holds one cell of each state group.
   * - 4
     - Unseen delay points were to be checked with cubic interpolation, while OpenSTA interpolates
       linearly between table entries.
     - Built. The VDD and temperature tables, which only our own code reads, are cubic and are held
       against direct runs by ``oltherm check unseen`` (method note, "Supply and temperature
       tables"). The Liberty slew and load tables are judged bilinear by ``signoff``'s runs between
       entries.
   * - 5
     - The found-supply library carries one voltage, but the 1 % check used each cell's own found
       supply.
     - Built. ``oltherm check found-supply`` runs each cell at its own supply and at the shared one.
       A cell over 1 % at the shared supply stays in the library and must be listed by name with its
       figure. No per-cell pair of corners is written, because ``signoff`` judges every listed cell
       at every corner of a configuration. ``tests/test_found_supply.py`` has the 1.01 % and 0.99 %
       cases at both supplies.

Cell supply
-----------

The cell supply added the sweep over VDD and temperature, the cell bisection, the generated
found-supply files, the found-supply corners and two checks. The first table follows the rows of
the plan's review that this part builds, by their number in ``design-review.md``. The second holds
what we found while building it, numbered C1 on.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - plan row
     - case
     - covered by
   * - 8
     - A found supply near 1.20 V names fixed corners again, and the cell tables need the supply
       first.
     - Row 8 above.
   * - 18
     - The 1 % check at each cell's own supply passes a cell far from the shared supply.
     - ``oltherm check found-supply`` at both supplies in every CI run, and the 1.01 % and 0.99 %
       cases of ``tests/test_found_supply.py``.
   * - 19
     - The mean of the cells' supplies leaves an outlier far from the shared supply.
     - ``tests/test_supply.py``: the midpoint of unequal supplies in both orders, and half-way values.
   * - 22
     - A per-cell pair of corners would be judged with every cell of the configuration.
     - No per-cell pair is written. ``oltherm check found-supply`` requires the row
       ``oltherm_plan:found-supply-shared:CELL`` with its figure for a cell over 1 % at the shared
       supply, and ``tests/test_found_supply.py`` has those cases.
   * - 24
     - The sample's 2 mV check read a file that no stage wrote.
     - A full run writes ``reports/found_supply.json``, and ``tests/test_supply.py`` has a sample
       cell 2.01 mV off and one missing from that file, both of which fail.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - C1
     - The CI sample holds every built cell today. A run judged full by its cells would rewrite the
       committed found supply in every CI run, and the 2 mV comparison would never run.
     - medium
     - A run is a full one only when it has no ``--sample`` and no ``--cell``.
     - Every CI run, whose ``oltherm all --sample ci`` log shows the comparison.
   * - C2
     - The plan's fault build, ``oltherm ztc --cells --sample fault``, names no sample, and a sample
       run with the wrong-end bisection stops at its 2 mV comparison (0.80 V against 1.17 V) before
       the 1 % check sees the fault.
     - low
     - The fault's build is a full run of the cell supply, which rewrites the copy's found-supply
       files, so that ``oltherm check found-supply`` must catch the fault by its 1 % bound.
     - ``signoff run``, faults check, ``bisection_wrong_end``.
   * - C3
     - In binary floating point (1.13 + 1.14) / 2 is 1.1349999999999998, which rounds to 1.13 V,
       and Python's ``round`` takes the exact half-way 1.125 to 1.12 V.
     - low
     - The midpoint is taken in decimal and rounded half-way up.
     - ``tests/test_supply.py``, the half-way cases.
   * - C4
     - A job that failed printed the last 12 lines of ngspice's output and a traceback, and a
       measurement that failed after a clean run named no deck.
     - low
     - A failed job ends its stage in one line with the first failure's deck, which is written
       for a failed measurement too.
     - ``tests/test_cli.py``, a bench that asks for the wrong edge.
   * - C5
     - The direct runs of the checks shared the bench's schedule and time step with the session, so
       a fault in either would reach both the tables and the reference. With half the step, the
       direct fall delays came out up to 0.27 % (up to 0.96 ps) below the session's, which the
       shared step had hidden.
     - low
     - The direct cell runs take half the session's time step. The schedule stays shared, and the
       settle check before every edge guards it.
     - ``oltherm check unseen`` and ``oltherm check found-supply`` in every CI run, and the settle run
       below.

Direction and report
--------------------

The report issue added the paper-layout tables, the change and slowest temperature against VDD, the
plots, extra temperatures by ``--temp`` and the direction check that reads the report back. Plan row
23 is built here. The second table holds what we found while building it, numbered R1 on.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - plan row
     - case
     - covered by
   * - 23
     - A flat band around zero flips labels on differences that the 0.2-point test accepts.
     - Labels follow the sign alone. ``oltherm check direction`` compares them only where the direct
       change lies more than 0.2 points from zero, and ``tests/test_direction.py`` has direct
       changes of 0.19 and 0.21 points either side of zero.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - If the check took its labels from the report's own rule, a swapped rule would label the
       report and the reference alike, and the check would pass.
     - high
     - The check labels each direct change by a rule of its own, and reads the report's labels
       only as text.
     - ``signoff run``, faults check, ``swap_direction``.
   * - R2
     - ``oltherm report`` rewrote the committed ``reports/cells.md`` in every ``make check``, and a
       check run on a clean clone before the report would have read the committed file of an
       earlier run.
     - medium
     - The report is written under ``build/reports/`` and copied to ``reports/`` only with
       ``--publish``. ``make check`` writes the report before ``oltherm check direction``, and the
       check reads only ``build/reports/cells.md``, so a clean clone has none to read.
     - ``tests/test_direction.py``, the missing report case, and every CI run.
   * - R3
     - Every stated change lies above its direct run, by 0.03 to 0.09 points in the CI run at fb935b8,
       because the tables take the session's time step and the direct runs half of it (row C5).
       The 0.2-point bound keeps about twice that margin.
     - low
     - None. The bias is the time step's and is the same for every cell, and the check would catch
       a growth past 0.2 points.
     - ``oltherm check direction`` in every CI run (``build/checks/direction.json``).
   * - R4
     - Near the found supply the mean delay is U-shaped in temperature. At 1.20 V sg13g2_dfrbp_1 is
       slowest at -40 C by 0.07 ps over 125 C, and its rising edge gets faster with temperature
       while its falling edge gets slower. The slowest temperature there is decided by less than
       the time step's error.
     - low
     - The report confirms the slowest temperature only at 0.90 V and 1.50 V, as the check does,
       and says that the other rows come from the sweep alone. Near the crossing every temperature
       lies within about 0.3 % of the slowest.
     - The delay plots under ``build/reports/`` and the sweep table.
   * - R5
     - Table V takes its supplies from the full run's ``reports/found_supply.json``, while Tables
       III and IV give this run's own supply, so a sample run may show the same cell 2 mV apart in
       the two tables.
     - low
     - None. Table V belongs to the written library, whose shared supply the full run fixed, and
       the sample's 2 mV comparison bounds the gap.
     - The sample run's 2 mV comparison in every CI run.

Four cells and the asynchronous arcs
------------------------------------

Issue 9 added sg13g2_dfrbpq_2, sg13g2_sdfbbp_1, sg13g2_dllrq_1 and the clock gate sg13g2_lgcp_1,
the clear and preset arcs of every cell that has them, a drive-2 index, the clock gate's
``statetable`` and the full library's sign-off. The first table follows the plan's review rows
that this part builds. The second holds what we found while building it, numbered B1 on.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - plan row
     - case
     - covered by
   * - 6
     - GCLK of sg13g2_lgcp_1 falls when CLK falls, so a bench with two rising clock edges finds no
       falling output.
     - The clock gate's bench latches GATE high while CLK is low, then times GCLK from the CLK rise
       and the following CLK fall, written as a ``combinational`` ``positive_unate`` arc.
       ``tests/test_benches.py`` walks the bench through a model of the cell (GATE latched high over
       both measured edges), and ``signoff run`` judges lgcp_1 in every CI run.
   * - 16
     - CI signed off two cells, and a wrong clock-gate table could ship with CI green.
     - The CI sample holds one cell of each state group (sg13g2_dfrbp_1, sg13g2_dlhq_1,
       sg13g2_lgcp_1). ``signoff/oltherm_full.toml`` lists all six cells, ``make full`` signs them
       off, and ``make release`` first refuses any row of ``signoff/pending``
       (``tests/test_pending.py``, the release cases).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - B1
     - The capacitance benches of sg13g2_sdfbbp_1 started with RESET_B and SET_B released. The
       operating point at 1.2 V, 25 C left Q_N at 0.96 V, and the settle check failed the point after
       three doublings.
     - medium
     - Every capacitance bench of that cell but those of RESET_B and SET_B starts with RESET_B low
       and releases it before the pin switches.
     - The cells stage of ``make full`` at every corner, where the settle check passes.
   * - B2
     - Doubling the gaps at 0.80 V, -40 C moves the RESET_B delays of sg13g2_dfrbp_1 and
       sg13g2_dfrbpq_2, the D to Q and released-reset delays of sg13g2_dllrq_1 and the CLK to GCLK
       rise of sg13g2_lgcp_1 by 0.11 % to 0.20 %, past the 0.1 % of row 7. Three more doublings moved
       each by about the same step again (0.48 % in all for the clear of sg13g2_dfrbpq_2 with CLK
       high), so no gap settles it. It is row 16's history effect of a node that relaxes by leakage.
     - low
     - None. The movement is 25 times below the 5 % bound, and a user's design does not fix the time
       since the last edge either.
     - ``tests/test_spacing.py``, which now runs every delay bench of every cell. The eight cases
       are listed misses (strict xfails with their rows).
   * - B3
     - The Liberty writer put no comma between the quoted rows of a ``values`` table. OpenSTA read
       it without a warning and counted the rows, but Liberty separates the strings with commas, and
       a stricter reader may merge or refuse the rows.
     - medium
     - Rows are written as ``"r1", \`` then ``"r2"``, as the kit writes them.
     - ``tests/test_liberty.py``, the rows of a written table.
   * - B4
     - The drive-2 cell sg13g2_dfrbpq_2 has loads up to 0.6 pF in the kit, so one template for the
       library would leave half its kit entries uncompared. Named by the largest load alone, two
       indices that share it would also have shared a template name, and a cell's tables would
       silently take the other's index.
     - medium
     - Each cell reads its own index from its first ``cell_rise`` table in the kit (inline index or
       the template's), the added loads scale with the largest load (10 fF and 24 fF at drive 2),
       one template is written for each index, and two indices of one name are refused, as is an
       arc table measured on another index than its cell's.
     - ``tests/test_liberty.py`` and ``tests/test_tables.py``, and ``signoff run`` on the full
       library, whose arcs check runs one point between entries of each table.
   * - B5
     - An inline index that was not one quoted list (unquoted, or empty) fell back to the template's
       index without an error.
     - low
     - It raises a kit error naming the cell.
     - ``tests/test_liberty.py``, the unquoted index case.
   * - B6
     - The kit's statetable of sg13g2_lgcp_1 has no row for CLK low and GATE high, so its latch
       never opens for a high GATE in the table's own terms.
     - medium
     - We write the enable latch whole (``L L : - : L, L H : - : H, H - : - : N``), with
       ``state_function : "CLK * int_GATE"`` on GCLK.
     - ``signoff run``, logic check, which walks GCLK through every input and state against ngspice.
   * - B7
     - With only the clear arc, sg13g2_dllrq_1 had no arc for RESET_B rising while the latch is
       open with D high, where Q rises, and ``signoff``'s Liberty check listed it as left out.
     - low
     - The arc is measured on a bench of its own and written as ``preset`` and ``positive_unate``,
       because Liberty has no timing type for a released clear, which is what the kit's library
       writes too.
     - ``tests/test_benches.py`` walks its bench, and ``signoff run`` on the full library.
   * - B8
     - The issue asked for RESET_B to Q_N as a clear and SET_B to Q as a preset. In Liberty a clear
       arc is one whose output falls and a preset one whose output rises, so RESET_B to Q_N is a
       preset and SET_B to Q_N a clear, and a clear arc carries only ``cell_fall`` and
       ``fall_transition``.
     - medium
     - The timing type follows the output edge, and the sense the function (RESET_B to Q and SET_B
       to Q_N ``positive_unate``, RESET_B to Q_N and SET_B to Q ``negative_unate``).
     - ``tests/test_benches.py``, the type against the output edge, and ``signoff run``, whose
       Liberty check holds each sense against the function.
   * - B9
     - At 0.80 V, -40 C the delay estimate that places the edges is about 1.5 times short for
       sg13g2_sdfbbp_1, whose clock-to-Q there is 1.12 ns, so those points settle only after one
       doubling.
     - low
     - None. The settle check reruns the point, which costs one transient. No table corner of the
       full run needed a doubling.
     - The run counts of ``build/cells/CELL/CORNER.json`` (``doublings``).

Damaged cache entries
---------------------

Issue 10 reads every cache entry against the shape its writer puts before a stage uses it. A point
entry must hold the measured delay and transition (or capacitance) of every edge that its bench
measures, each a finite number above zero, the doublings within the settle limit, the retry flag,
the run count and the stop time that the schedule gives for those doublings. A sweep entry must
hold every current vector of its bench on the sweep's grid. An entry that fails is moved to
``build/cache/damaged/``, named once on stderr with its path and its fault, and measured again. We
read the change for failing cases. The rows are numbered K1 on.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - K1
     - An entry cut short ended ``oltherm cells`` with a bare ``JSONDecodeError``, and an entry
       holding ``{}`` with ``oltherm: 'values'``. Neither named the file.
     - medium
     - The entry is named, moved aside and measured again.
     - ``tests/test_cache.py`` damages the four entries of a 2 by 2 table (cut short, ``{}``, a
       string delay, a negative delay) and gets the clean cache's table back from fresh runs.
   * - K2
     - An entry of the right fields but another schedule (a stop time that does not follow from its
       doublings) would pass a check of the fields alone.
     - low
     - The stop time must equal the schedule's for the entry's doublings and retry flag.
     - ``tests/test_cache.py``, the doubled stop time.
   * - K3
     - Two oltherm commands that share one cache can both find the same damaged entry, and the
       second one's move would fail with ``FileNotFoundError``.
     - low
     - A move that finds the entry gone goes on, since the other command has moved it.
     - ``tests/test_cache.py``, an entry that is gone when it is moved.
   * - K4
     - An entry whose numbers were changed to other plausible ones (a changed digit) has the right
       shape and is used.
     - low
     - None. The key is a hash of the deck, not of the result, so a plausible number cannot be told
       from a measured one. The own checks and ``signoff run`` run fresh ``ngspice -b`` decks with no
       cache at their points and would catch such a number only there.
     - ``oltherm check unseen`` and ``signoff run`` at their points.

Paths and formats
-----------------

Issue 15 added the mapped design with its variants, the map check, the SPEF writer, the OpenSTA runs
from the SPEF and from the SDF, the path check against one transistor-level run a corner, and the kit
histograms. The first table follows the plan's review rows that this part builds. The second holds
what we found while building it, numbered P1 on.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - plan row
     - case
     - covered by
   * - 25
     - An ideal clock reached the registers with no slew and left the clock gate off every path, so a
       gated flip-flop was 38 % early in OpenSTA.
     - ``sta/paths.sdc`` propagates the clock with the clock port's input transition, and the paths
       are reported with the clock network expanded. ``oltherm check paths`` judges the gated path
       at every corner and reports the clock gate's CLK to GCLK stage on its own.
   * - 26
     - OpenSTA and the direct run read the same SPEF, so a wire built wrongly from the LEF, or a SPEF
       whose unit header says PF for FF, passes the path check.
     - ``tests/test_spef.py`` holds the written 1 mm Metal2 net to 515 Ohm and 93.0 fF. The path
       check holds OpenSTA's wire capacitance against the wire model within 1 %, and
       ``tests/test_paths.py`` changes the header to PF, which must fail that read-back.
   * - 27
     - ``signoff`` writes a reference CSV only for the two corners that the kit ships, so a
       histogram for every corner fails every clean build, and skipping absent files would hide a
       lost one.
     - ``oltherm report --kit`` takes the compared corners from the reference items of
       ``report.json``, requires a CSV for exactly those and lists the rest as not compared.
       ``tests/test_kit_report.py`` removes a compared corner's CSV, which must fail.
   * - 28
     - Yosys maps differently with each set of cells, drops a latch held open by a constant, and
       numbers its instances by position.
     - A variant for each set of state groups, the latch held open through a port, and paths and
       stages named by RTL nets and cell arcs. ``tests/test_mapping.py`` maps a library without a
       latch, one whose only latch is sg13g2_dllrq_1 and the six-cell library.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P1
     - signoff's kit median is the median of the absolute error, taken before it rounds the CSV's
       values to six digits. At tt_1p50V_25C the median of the CSV is 6e-5 off signoff's figure, so a
       comparison within 1e-6 fails a clean run.
     - medium
     - The check works out the range that the CSV's printed digits leave open for the median and
       fails when signoff's figure lies outside it. The range is about 0.004 % wide, so a signed
       median or a figure 0.01 % off still fails.
     - ``tests/test_kit_report.py``
   * - P2
     - A library whose only flip-flop is sg13g2_sdfbbp_1 cannot be mapped, because ``dfflibmap``
       passes over a cell whose ``next_state`` is an expression.
     - low
     - ``oltherm map`` refuses such a library by name before it runs Yosys. No written library is
       like that while sg13g2_dfrbp_1 and sg13g2_dfrbpq_2 pass.
     - ``tests/test_mapping.py``
   * - P3
     - With all six cells Yosys maps every flip-flop to sg13g2_dfrbpq_2, so the full library's paths
       time that cell and not sg13g2_dfrbp_1.
     - low
     - None. It is the map that a user's synthesis gives, and the CI sample's libraries time
       sg13g2_dfrbp_1.
     - ``oltherm check mapping`` in ``make full``.
   * - P4
     - Stage errors named by instance (``_8_/Q to _4_/D``) change meaning between libraries.
     - low
     - A stage is named by its cell and pins, or by the net of a wire.
     - ``build/checks/paths.json`` of every CI run.
   * - P5
     - OpenSTA's delay of the 1 mm wire is up to 6.2 % (1.6 ps) shorter than the direct run, at
       tt_1p50V_25C in the full run at 29e4b3c. It is the largest stage error there, and every path end
       stays within 1.92 %.
     - low
     - None. The bound is on whole paths, and the wire stage is a few per cent of one.
     - ``oltherm check paths``, worst stage of each corner in ``reports/paths.md``.
   * - P6
     - A netlist left under ``build/synth/`` from a corner whose library is gone fails the map
       check.
     - low
     - None. The check does not pass a netlist it cannot hold to a library, and a clean build has
       no such file.
     - ``oltherm check mapping``
   * - P7
     - A full run rewrote ``signoff/found_supply.toml`` and ``reports/found_supply.json`` when only
       the commit in their header changed, which left the tree modified.
     - low
     - The files are rewritten only when their values change.
     - ``tests/test_supply.py``

Constraints
-----------

Issue 16 added the constraint benches of sg13g2_dfrbp_1, sg13g2_dlhq_1 and sg13g2_lgcp_1, the
boundary search, the constraint stage, the Liberty constraint and pulse-width groups and
``oltherm check constraints``. The first table follows the plan's review rows that this part builds.
The second holds what we found while building it, numbered N1 on.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - plan row
     - case
     - covered by
   * - 14, 20
     - No setup, hold, recovery or removal, and no cost for them in the budget.
     - ``oltherm constraints`` writes them at the found-supply corners, ``make full`` at every
       corner, and CI for the sample at tt_ztc_25C. The stage logs its transients a point.
       ``signoff run`` judges each at one grid point, and ``oltherm check constraints`` searches one
       entry of each kind again.
   * - 21, 29
     - One pass rule by the constraint's name has no reference for a latch or for removal, and
       reverses on the clock gate's falling-GATE tables.
     - Each bench names its rule by what the output must do (``switch`` or ``stay``).
       ``tests/test_search.py`` runs each rule and the clock gate's four tables on synthetic
       measures, and ``tests/test_constraints.py`` holds the four benches' rules.
   * - 30
     - A step boundary moves with the time step.
     - Stay boundaries are bisected to 0.5 ps and written 1 ps towards the safe side, and the
       check reruns one entry of each stay table at a 1 ps step.
   * - 31
     - The budget of 11 to 13 transients a point.
     - The stage's log, 9.9 a point in the sample run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - N1
     - The first pulse-width benches ramped the pulse's leading edge at the smallest slew of the
       index and its trailing edge at the table's, so the widths came out near half the ramp.
     - high
     - Both edges of a pulse ramp at the pin's own slew.
     - ``tests/test_constraints.py``
   * - N2
     - A pulse narrower than its own ramps does not reach the rail, and a deck cannot draw it with
       full ramps.
     - medium
     - Such a pulse counts as a fail, so no width is written below the pin's full ramp. The kit's
       tables are ramp-limited in the same way above the smallest slew.
     - ``tests/test_constraints.py``, the refused narrow pulse.
   * - N3
     - A reference run with the constrained edge a fixed 2.5 ns away left a 2.5 ns slew's ramp
       still moving at the clock edge.
     - medium
     - The reference places the constrained edge 1 ns beyond both ramps.
     - The switch tables of every run.
   * - N4
     - Placing the related edge after a fixed window made every run simulate about 6 ns that no
       offset used.
     - low
     - The test cycle starts with whichever of its two edges comes first.
     - The stage's logged time.
   * - N5
     - With setup tables in the library, OpenSTA reports the paths as constrained, with the
       launch clock's rows and a required time, and the path reader stopped on them.
     - medium
     - The reader takes the data arrival part and skips the launch clock's rows by name.
     - ``tests/test_paths.py``
   * - N7
     - A constraint run had no retry, and the full run stopped on one "timestep too small" in the
       flip-flop's hold table at tt_1p50V_25C (1.263 ns D slew, 2.5 ns CLK slew, -132.8 ps).
     - medium
     - A run that ngspice aborts is repeated once with shifted edges and a shorter step, as a table
       point is, and the cache keeps the result under the first attempt's deck.
     - ``tests/test_constraints.py`` runs that entry, which needs the retry.
   * - N8
     - The clock gate's hold tables lie 31 % (1.2 V) and 35 % (1.5 V) below the kit's at the median,
       and its setup tables 10 % and 12 % above, where every other constraint table lies within 7.3 %.
     - low
     - None yet. The kit does not say by what rule it takes the clock gate's hold, and ``signoff``'s
       own runs find the cell working at our value and disturbed 30 % short of it at every corner.
     - ``reports/kit.md``, and ``signoff run`` of ``make full``.
   * - N6
     - The clock gate's setup with GATE falling stays put at the written value with a 1 ps step, but
       with an excursion of 0.112 V against 0.116 V, so the 1 ps guard is nearly used up there.
     - low
     - None. The check's 1 ps rerun holds it at every CI run.
     - ``oltherm check constraints``

Settle run
----------

Both arcs of sg13g2_dfrbp_1 and of sg13g2_dlhq_1 were run at 0.80 V and -40 C, at the reference
point (0.1 ns, 10 fF) and at the largest grid point (2.5074 ns, 0.3 pF), once as the tables run them
and once with every gap doubled (``oltherm point CELL BENCH --vdd 0.8 --temp -40 --slew S --load C``
with ``--doublings 0`` and ``--doublings 1``, at commit d9ec35c on 2026-12-19). Every point passed the
settle check on its first run. The table gives the change of the delay in percent.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - bench
     - point
     - output rise
     - output fall
   * - sg13g2_dfrbp_1, CLK to Q
     - reference
     - -0.002
     - -0.002
   * - sg13g2_dfrbp_1, CLK to Q
     - largest
     - 0.000
     - -0.001
   * - sg13g2_dfrbp_1, CLK to Q_N
     - reference
     - -0.003
     - -0.003
   * - sg13g2_dfrbp_1, CLK to Q_N
     - largest
     - -0.001
     - 0.000
   * - sg13g2_dlhq_1, GATE to Q
     - reference
     - +0.018
     - +0.010
   * - sg13g2_dlhq_1, GATE to Q
     - largest
     - +0.001
     - 0.000
   * - sg13g2_dlhq_1, D to Q
     - reference
     - +0.158
     - +0.145
   * - sg13g2_dlhq_1, D to Q
     - largest
     - +0.039
     - +0.034

A first version with a short gap of 0.3 ns at 1.2 V moved the flip-flop's delays by up to 0.14 %,
because D changed too close to the clock edge at 0.80 V. The short gap is now 0.6 ns at 1.2 V, which
is 1.35 ns at 0.80 V. The latch's D to Q change is row 16.

Extracted netlists
------------------

Issue 20 added ``oltherm extract``, the extracted corners tt_1p20V_25C_pex and tt_1p50V_25C_pex,
the cell supply on the extracted netlists and the sign-off configurations of both corners. The
review of that plan also read the thick-oxide devices and the other three cells' constraints, which
are not built yet, so their rows name their line of ``signoff/pending``. Rows 32 to 37 are the
plan's, rows X1 to X4 were found while building and X5 afterwards.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 32
     - The non-sequential setup of sg13g2_sdfbbp_1 under the push-out rule alone comes out near
       82 ps, where Q falls on time and returns high once RESET_B rises.
     - high
     - The switch rule also requires the output to stay within 10 % of the new rail until the
       cycle ends.
     - ``tests/test_constraint_rules.py``, the method note's direct runs on each side of the
       non-sequential setup, and ``oltherm check constraints``, which searches one entry again.
   * - 33
     - The thick-oxide thresholds bend 7.6 mV (nMOS) and 9.7 mV (pMOS) from the chord, so their
       residuals of 3.3 and 4.2 mV fail a 3 mV gate.
     - high
     - The specification holds the thick-oxide residual to a class bound of 6 mV with the bend as
       its reason.
     - Not built: ``oltherm_plan:unbuilt:thick-oxide-devices``.
   * - 34
     - Counting transistors refuses sg13g2_dfrbpq_2, whose two-finger output devices become two
       devices each in the extracted netlist (34 device lines against 32).
     - medium
     - The extraction check compares the total gate width for each device model and gate net
       within 1 %.
     - ``tests/test_extract.py`` accepts a two-finger device split in two and refuses a missing
       device. ``oltherm extract`` passes all six cells in ``make full``.
   * - 35
     - The latch recovery of sg13g2_dllrq_1 has no clock-to-Q delay to push out.
     - medium
     - The latch recovery is timed from RESET_B to Q under the switch rule.
     - The method note's direct runs on each side of the written recovery, and
       ``oltherm check constraints``.
   * - 36
     - The plan said nine halvings serve every bracket, but the thick-oxide bracket of 2.8 V needs
       eleven.
     - low
     - The count follows the bracket, as the code always did.
     - ``tests/test_bisect.py`` counts eleven halvings for 0.5 V to 3.3 V.
   * - 37
     - ``make`` then ``make check`` on a clean clone ended in SIGNOFF FAIL. The sample run wrote
       the constraint groups that ``make`` had left for tt_ztc_125C into its library, and it
       replaced the six-cell library of ``make``.
     - high
     - The Liberty stage writes constraint groups only for the corners that the run names, and each
       of their files must be there. ``make check`` builds into ``build/ci``.
     - ``tests/test_liberty.py`` leaves another corner's constraint file out of the library, and
       ``make`` then ``make check`` in one clone (closing note of issue 20).
   * - X1
     - The gate width as W times fingers times multiplier refuses every multi-finger device: the
       kit's ``w`` is the width of all fingers together (its model gives each finger w/ng), so the
       plain ``w=1.48u ng=2`` output device of sg13g2_dfrbpq_2 would count 2.96 um against the
       extraction's two devices of 0.74 um.
     - medium
     - The total gate width is ``w`` times ``m``.
     - ``tests/test_extract.py`` holds the kit's convention and the split device.
   * - X2
     - The kit's netlist names a node ``Db`` where the extraction writes ``db``.
     - low
     - Nets are compared without regard to case, as SPICE reads them.
     - ``tests/cases/extract/split.spice`` names a gate net in the other case.
   * - X3
     - On the extracted netlists of sg13g2_dfrbp_1 and sg13g2_dfrbpq_2 a reset with CLK high is
       1.2 % to 8.6 % slower when D is low than when it stays high, where the plain netlists differ
       by at most 0.3 %. ``signoff run signoff/oltherm_pex.toml`` found the RESET_B to Q_N rise
       between grid points 8.2 % slower (723.7 ps against 664.5 ps at 1.885 ns and 17.7 fF), in the
       state CLK=1, D=0 that our benches never ran.
     - high
     - The clear and preset benches with the clock (or the latch) closed take D to the other level
       after the closing edge. A probe over 36 points of three corners found this state the
       slower one on both netlists, within -0.10 % on the plain ones.
     - ``tests/test_extracted.py`` holds the state's 5 % margin at signoff's point, and
       ``tests/test_benches.py`` the side pins of each pair.
   * - X4
     - A path deck at tt_1p20V_25C_pex that still included the plain netlist (the first build, before
       the path check took each corner's netlist) gave a worst path end of -7.23 % against the
       extracted library, inside the 10 % bound, so the path check's own figure would not catch it.
     - medium
     - The path deck includes the extracted file of each mapped cell at an extracted corner. With it
       the worst path end there is +1.24 % (``reports/paths.md``, ``make full`` at ff9817f).
     - ``tests/test_paths.py`` renders the deck at an extracted corner and requires each extracted
       file and no plain netlist, and fails a missing extracted file.
   * - X5
     - Documents held the 1 % at 1.16 V on every netlist and slew, but the clock gate's
       extracted netlist and slow slews miss it.
     - medium
     - Both documents name the plain netlists and reference point.
     - Issue 41's direct runs.

CI time
-------

Issue 29 cut the CI sample from nine corners to six, started each constraint search from the
committed sample's value and ran pytest on every core through pytest-xdist. We read the change for
failing cases. The rows are numbered I1 on.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - I1
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone of 76f9db5 took 4309 s on an idle machine,
       past the specification's 60 minutes and far past the 45 minutes that we hold.
     - high
     - The sample runs at six corners, the constraint searches start from the committed sample and
       pytest runs one worker a core. No cell, corner of ``make full`` or gate was dropped.
     - The CI run at 81f2f5a on 2 cores of an idle machine: 2616 s (closing note of issue 29).
   * - I2
     - A sample configuration that includes the locked ``oltherm.limits.toml`` is judged at all six
       fixed corners, so leaving three of them out of the sample fails ``liberty`` for each
       missing file, and a configuration named ``oltherm`` must include the locked file.
     - medium
     - ``signoff/oltherm_ci.toml`` states the locked file's limits and its three sample corners
       itself, and ``signoff/oltherm_full.toml`` still includes the locked file.
     - ``tests/test_configurations.py`` holds the limits and corners equal to the locked file's.
   * - I3
     - A committed value that no longer matches the cell (a changed bench, another supply or an
       older index) would set the written value if the search trusted it.
     - high
     - The sample must name the corner, its supply and temperature and the run's index, and the
       start's bracket must still hold a fail below a pass. Otherwise it widens, and then falls back
       to the straight line or the cold window with the runs already made.
     - ``tests/test_search.py`` (starts 30 ps and 1.5 ps off on either side, a bracket without a sign
       change, a start too far to widen to, a missing start) and ``tests/test_committed_starts.py``
       (the reader's refusals and one entry of each rule from a start 30 ps off in ngspice).
   * - I4
     - A stay start's bracket of exactly 0.5 ps came out a rounding error wider than the
       resolution and was split once more, one more transient and a value 0.25 ps off the
       committed one.
     - low
     - The bisection stops at the resolution with a relative slack of 1e-9.
     - ``tests/test_search.py``: a start on its own value finds it again in two transients.
   * - I5
     - Two pytest-xdist workers that shared a run folder or a cache would overwrite each other's
       decks and results.
     - medium
     - Every test builds under its own ``tmp_path``, and pytest-xdist gives each worker its own
       base folder. ``--dist loadscope`` keeps a module's fixtures on one worker.
     - ``make check`` at 81f2f5a: 1019 passed and 9 xfailed with two workers, and the clone's
       ``git status`` was clean afterwards.
   * - I6
     - A stale ``lib/`` costs time, not accuracy: with no start, a table goes back to about 160
       transients, and CI would pass 45 minutes again unseen.
     - low
     - The constraint stage logs how many entries start from the committed sample, and
       ``make check`` logs each stage's wall and CPU time.
     - The CI log: ``constraints: 248 of 248 entries start from the committed sample in lib``.
   * - I7
     - A fault at ``tt_1p20V_125C``, ``tt_1p50V_m40C`` or ``tt_1p50V_125C`` alone no longer shows in CI.
     - medium
     - ``make full`` builds and signs off those corners, and ``tt_1p20V_m40C`` and
       ``tt_ztc_125C`` keep a cold and a hot corner in CI.
     - ``signoff run signoff/oltherm_full.toml`` in ``make full``.

Thick-oxide devices
-------------------

Issue 21 made each oxide an entry of ``oltherm/devices.toml`` and added ``sg13_hv_nmos`` and
``sg13_hv_pmos`` to the device stages, fits, bisection, checks and report. Every device file now
names a device by its model name. We read the change for failing cases. The rows are numbered T1 on,
and row 33 of the plan's review is T3 here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - With the devices keyed ``nmos`` and ``pmos`` and one model file in the benches, a third
       device would need code in the stages, checks and report, and the thick and thin nMOS would
       share a key.
     - medium
     - Each oxide is an entry (model file, section, devices, geometry, Id grid, unseen supplies,
       sweep range, bracket, residual bound and reason). The bench templates loop over its devices.
       An entry with a missing, wrong or unknown field is refused in one line.
     - ``tests/test_device_entries.py``: a made-up entry (``nokit.lib``, ``nokit_nmos``) renders its
       benches, and each missing field and 15 wrong values are refused.
   * - T2
     - The thick-oxide Id table at 2.5 V and 125 C was 330 ppm off a fresh operating point, past the
       1e-4 of the test that holds table rows against direct runs. At ``reltol=1e-3`` a DC sweep
       point can stop short of convergence, by up to 630 ppm on the thin oxide at 1.2 V.
     - low
     - The device benches run at ``reltol=1e-5``, which brings every third grid point of both
       tables within 0.45 ppm at -15 C and 125 C for 0.4 s more.
     - ``tests/test_device_checks.py``: table rows of both oxides at three temperatures against
       direct runs within 1e-4.
   * - T3
     - The thick-oxide threshold bends 7.6 mV (nMOS) and 9.6 mV (pMOS, 9.7 mV in the specification)
       from its chord, so the straight line leaves -3.28 mV and +4.16 mV at 40 C and a clean build
       would fail a 3 mV gate.
     - high
     - The residual bound is a field of the entry, 6 mV for the thick oxide with its reason. An entry
       refuses a bound past 3 mV without a reason and any past 6 mV. A second-order fit is reported
       beside the paper's form and leaves 0.05 mV or less.
     - ``tests/test_judging.py``: 6.01 mV fails and 5.99 mV passes on the thick oxide, 3.01 mV and
       4 mV fail and 2.99 mV passes on the thin one; the table of the method note.
   * - T4
     - A row of one oxide at a supply that only the other oxide's grid holds (a thin-oxide row at
       3.3 V), or a thick-oxide linear sweep that stops at the thin oxide's 1.5 V, would still read.
     - medium
     - Each device's rows are read against its own entry's grid and sweep end.
     - ``tests/test_devices.py``: both are refused.
   * - T5
     - A table copied from 25 C to every temperature on the thick oxide alone, or the planted faults
       on a thick-oxide device, must still fail the unseen check.
     - high
     - The unseen check runs every entry's unseen supplies and temperatures directly. The pMOS sign
       fault fails both pMOS thresholds, and the dropped temperature fails all four Id tables.
     - ``tests/test_device_checks.py`` (the copied table fails with thick-oxide misses alone), the
       fault runs of ``signoff run signoff/oltherm_ci.toml``.
   * - T6
     - The report states the change of each device's current at the other device's supply of its
       oxide, interpolated in ``ln|Id|``, a figure that no check reruns.
     - medium
     - None in the check. The figure is informative and carries no bound.
     - ``tests/test_device_checks.py``: at one point of each oxide it agrees with direct runs within
       0.02 percentage points.
   * - T7
     - A bracket without a sign change on the 0.5 V to 3.3 V range must not return an end.
     - medium
     - The shared bisection raises, naming both ends and their changes. The thick-oxide bracket
       takes 11 halvings (row 36).
     - ``tests/test_device_checks.py``: 1.5 V to 3.3 V on ``sg13_hv_nmos`` fails with both ends.
   * - T8
     - The two device faults ran the whole unseen check, its delay half included, though they touch
       only the device stages. The clean run and the two faults took 36 s and 66 s of the 283 s of
       signoff's fault runs on 2 cores (CI run at 330cb91).
     - low
     - ``oltherm check unseen-devices`` runs the device half alone and is the command of both device
       faults. ``oltherm check unseen`` still runs both halves in ``make check``, and a run of every
       check leaves the device half out. The unseen check reads every input before its first direct
       run.
     - ``tests/test_device_checks.py`` (the device half alone, and its failure on a missing file),
       the fault runs of ``signoff run signoff/oltherm_ci.toml``.
   * - T9
     - ``oltherm ztc --cells`` without ``--cell`` or ``--sample`` bisected every cell of the cell
       table, while the README promises every built cell. In the bisection fault of the CI sample it
       ran 90 transients for the three cells that the sample never sweeps, 116 s of the fault's
       build on 2 cores (CI run at 330cb91).
     - low
     - A full run bisects every cell with a sweep table, in the cell table's order, and refuses a
       build with none in one line. ``make`` sweeps every cell first, so its runs are unchanged.
     - ``tests/test_cli.py`` (the built cells in table order, a chosen cell, the sample, and an
       empty build), the fault runs of ``signoff run signoff/oltherm_ci.toml``.


Stage files, cache key and names
--------------------------------

Issue 23 mended five faults of one family, found by small runs in a scratch clone: a result made
under other conditions was used as current, and bad input was refused late or with a traceback.
Each stage file now records its conditions and each reader compares them, the cache key holds the
header's numbers and the rules' versions, every name of the command line is resolved before a
stage runs, and every stage file is written through a rename and read by one strict reader. The
first five rows are the issue's cases; the rest came up while mending them. The rows are numbered S1
on.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - S1
     - After a full ``ztc --cells`` moved the found supply from 1.16 V to 1.18 V, ``oltherm liberty``
       wrote ``nom_voltage : 1.18`` over tables measured at 1.16 V, because it compared only the
       index, and the constraint file recorded no supply or temperature.
     - high
     - Cell tables and constraint files record the corner's process, supply, temperature and
       netlist and the rules' versions, every sweep row its process, netlist and rules. The Liberty
       stage, the constraint check, the unseen check and the report refuse a file made under other
       conditions, in one line naming the file and both values.
     - ``tests/test_liberty.py`` (a cell table and a constraint file at 1.16 V read for 1.18 V, and
       the same for temperature, netlist, process and rules), ``tests/test_constraints.py`` (the
       check's reader), ``tests/test_supply.py`` (a sweep row of another process, netlist or rules).
   * - S2
     - A header with 40 % output thresholds was given the cached 129.13 ps of the kit's header, where
       a fresh build gave 121.26 ps: the output thresholds never reach the deck, and the key held
       the deck alone.
     - high
     - The key of every point and constraint run holds the header's nine numbers and the versions of
       the measurement and judging rules (``RULES_VERSION`` in ``measure.py`` and
       ``constraints.py``).
     - ``tests/test_cache_key.py``: each header number, the slew derate and each version, one at a
       time, give a new key; two renders of a point give one.
   * - S3
     - A misspelt ``--constraint-corner`` was refused after devices, fits, both supplies, the sweep
       and the cell tables had run, with exit 1. ``--sample foo`` and ``--cell bogus`` also exited 1,
       and ``--sample foo`` printed a ``KeyError``'s quotes.
     - medium
     - ``check_names`` in ``cli.py`` resolves every cell, sample, corner, constraint corner, check
       and bench name straight after the command line is read and refuses an unknown one in one line
       with exit 2.
     - ``tests/test_cli.py``: twelve misspelt names, each exit 2 with no build folder written.
   * - S4
     - ``oltherm all --sample ci --corner tt_1p20V_25C`` measured constraints at both found-supply
       corners, about 1,900 CPU s each, and left them in ``build/cells/``.
     - medium
     - ``all`` and ``liberty`` take constraint corners among the run's own corners, by default the
       found-supply ones among them; with none, the constraint stage says so and measures nothing.
       A named constraint corner outside the run's corners is refused with exit 2.
     - ``tests/test_cli.py``: the constraint corners of seven command lines, and a run at a fixed
       corner that never calls the constraint stage.
   * - S5
     - A ``--build`` that is a plain file, a file in place of ``build/lib`` and a cell table cut to
       3,000 bytes each ended in a Python traceback.
     - medium
     - Stage files are written through a temporary file and a rename and read by
       ``files.read_record`` and ``read_rows``. A file where a folder is needed is named by
       ``files.make_folder``, and ``main()`` turns any other ``OSError`` into one line with exit 1.
     - ``tests/test_cli.py``: each of the three, and a file in place of the build folder for seven
       stages, end in one line with exit 1.
   * - S6
     - ``oltherm check paths`` reads the timed paths of ``build/lib/oltherm_CORNER.lib`` but runs its
       direct deck at the corner's current supply. After a found-supply move of 20 mV the two would
       differ by about 3 %, inside its 10 % bound, so the check would pass on a stale library.
     - medium
     - The check refuses a library whose name, ``nom_voltage`` or ``nom_temperature`` is not the
       corner's.
     - ``tests/test_liberty.py``: a library of another supply, temperature or corner, and a missing
       or garbled one.
   * - S7
     - The sweep file's damage tests picked words by column number. With the three label columns in
       front they would still have passed, refused for the labels they hit and not for the damage
       they name.
     - low
     - The tests count the label columns, and each asserts that its refusal is not one of
       conditions.
     - ``tests/test_supply.py``, the damaged table cases.
   * - S8
     - A rules version raised by hand can be forgotten, and then the cache gives values of the old
       rules.
     - medium
     - A test takes a digest of the code and constants that turn a run into a cached value and fails
       on any change until the digest is recorded again, with the version raised where a value can
       move.
     - ``tests/test_cache_key.py``, the recorded digests of both rule sets.
   * - S9
     - The OpenSTA logs that the path check reads were made from whatever library was there when
       ``oltherm sta`` ran, so a check after a new Liberty stage but before a new ``oltherm sta``
       would hold old arrivals against a direct run at the new conditions.
     - medium
     - ``oltherm sta`` records the SHA-256 of the library it read in ``build/synth/CORNER.sta.json``,
       and the path check refuses logs whose record is missing or names another library.
     - ``tests/test_paths.py``: a rewritten library and a missing record are refused.
   * - S10
     - ``build/cells/ztc.json``, the device files, the mapped netlists and the SPEF record no
       conditions.
     - low
     - None yet. None of them depends on a corner's supply or temperature: the bisections and the
       device sweeps run at their own fixed conditions, and the mapped design and the SPEF are the
       same at every supply. Issue 27 adds the process to the conditions.
     - Not covered by a test.


Lock, imports and side states
-----------------------------

Issue 34 put the CI sample's limits and fixed corners under the lock, broke the package's one import
cycle, and wrote each side state of an arc as a timing group of its own. The first row is the plan's
row 43. The others are the issue's two further faults and what we found while mending them, numbered
L1 on.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 43
     - Where two side states' delays nearly tie and their transitions differ, the per-entry pick of
       the slower state flipped between entries: the preset of sg13g2_dfrbp_1 read 35.5, 24.8 and
       24.8 ps down its first transition column at 25 C and 34.1, 34.1 and 23.4 ps at -40 C, and an
       interpolation of the 25 C table from the other temperatures missed that entry by 45 %.
     - medium
     - Each side state is a timing group of its own with a ``when`` on its side pin and the matching
       ``sdf_cond``, so every table is one state's. OpenSTA takes the latest arrival and the largest
       slew over the groups. The method note gives the rules weighed against it.
     - ``tests/test_side_states.py``: two made-up states crossing between two slews, in both orders,
       through ``report_dcalc``, and the four arcs of the finding against direct runs of both
       states. ``signoff run`` on the CI sample and in ``make full`` (liberty, arcs, reference).
   * - L1
     - ``signoff/oltherm_ci.toml`` stated its own limits and fixed corners, held equal to the locked
       file only by our own test, so one edit of ours could move a bound that the specification
       fixes. Once the lock held ``signoff/oltherm_ci.limits.toml``, every CI run failed its lock
       item.
     - high
     - The configuration includes the locked file and keeps only the corners' Liberty paths, the
       cells, the rebuilt views, the goals and the faults. The copy test is gone.
     - The lock item of ``signoff run signoff/oltherm_ci.toml``, and ``tests/test_configurations.py``
       for the corners and cells that each run builds.
   * - L2
     - The imports formed a cycle of ``constraint_stage``, ``liberty``, ``stages`` and ``synth``: the
       Liberty parser lived in the Yosys module and raised the stage module's error, the writer
       imported that error inside a function, and the stage module and the constraint stage imported
       each other.
     - medium
     - ``oltherm/liberty/`` holds the reader (with its own ``LibertyError``) and the writer,
       ``StageFailed`` lives in ``files.py``, and the constraint file's path and reader in
       ``constraints.py``. The package went from 41 modules, 176 imports and one cycle through four
       modules to 43 modules, 173 imports and none.
     - ``tests/test_imports.py``, which also finds a made-up cycle through an import inside a
       function and one through three modules.
   * - L3
     - A cell table written before the side states were kept apart holds one entry an arc and no
       ``when``. The Liberty stage would have written it as one group, and the library would have
       lost the states without a word.
     - medium
     - The reader of a cell table compares its entries with the cell's arcs and side states, in
       order, and refuses a table that differs in one line.
     - ``tests/test_side_states.py``: an older table, the entries in another order, and entries that
       are no list.
   * - L4
     - With ``set_case_analysis`` on CLK, OpenSTA 3.1 took the matching group's delay but still the
       larger slew of both groups in a probe of a made-up library.
     - low
     - None. The slew errs on the safe side, and it is OpenSTA's merge of slews, which no Liberty of
       ours can steer.
     - A probe only, named in the method note.
   * - L5
     - ``signoff`` names a group with a ``when`` by its arc and state after an ``@``
       (``RESET_B-Q@!CLK``), so two states of one arc share table and entry names in its reference
       CSV.
     - low
     - The kit histograms take the state as part of the arc, give each state its own row and
       picture, and say so in ``kit.md``.
     - ``tests/test_kit_report.py``: two states of one arc with the same entries.


Time step
---------

Issue 28 made the time step follow each cell's drive, tightened the benches' error control so that
the internal edges converge, gave the own checks a step and error control of their own, and added
``oltherm check convergence``. The first two rows are the plan's rows 38 and 42. The others are what
we found while mending them, numbered T1 on. The probe named in the rows is the method note's (10
delay benches at 180 points against a sixteenth of the step, at 4b0ac1b's benches).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 38
     - The estimate that sets the step assumed one drive for every cell, so the step of
       sg13g2_dfrbpq_2 was about twice too coarse where its output switches, and its fall transition
       at 0.0966 ns, 46.8 fF, 1.2 V and -40 C came out 80.2 ps against 77.0 ps from a 1 ps run.
     - medium
     - The estimate divides its load terms by the cell's drive, the width of its output stage over
       the drive-1 cells' in the kit's netlist. In the probe the worst transition error at 23 fF and
       more fell from +3.84 % (sg13g2_dfrbpq_2) to +1.23 % with the drive alone, and to +0.50 % with
       the error control of row 42.
     - ``tests/test_convergence.py``: the drive table against the netlist, both flip-flops'
       estimates within 20 % of a direct run, and that point within 1 % of a sixteenth of the step.
       ``oltherm check convergence``.
   * - 42
     - At heavy loads the step neared its 50 ps cap while the internal nodes switched in tens of
       picoseconds, and under gear's default error control the clock-to-Q fall of five cells came
       out 2.2 % to 4.4 % long against a sixteenth of the step.
     - high
     - Every bench deck carries ``trtol=1 reltol=1e-4`` beside ``method=gear``. In the probe the
       worst delay error at 23 fF and more fell from +3.78 % to +0.21 %, where a 10 ps cap on the
       step left +0.79 % for more CPU. The cell stage's CPU grew 40 % in CI and 33 % in
       ``make full``. In the whole list of ``make full`` the worst error of each cell fell from 2.6
       to 4.2 times its bound (0.98 for the clock gate) to 0.41 to 0.54 times.
     - ``oltherm check convergence`` (every arc at each cell's slowest and fastest fixed corner in
       ``make full``, the sample's reference arcs at tt_1p20V_25C in CI), and every cell's
       clock-to-output arc at 0.0186 ns, 108 fF, 1.2 V and 25 C within 1 % of a sixteenth of the
       step in ``tests/test_convergence.py``.
   * - T1
     - The checks' direct decks took half the bench's step and the template's ``.option`` line, so a
       fault in the bench's step rule or error control reached the reference that should catch it
       (row C5 kept only the step's bias apart).
     - medium
     - The template takes its options from the caller. The checks use a fixed 2 ps step and options
       of their own (``CHECK_STEP``, ``CHECK_OPTIONS``), and the benches ``BENCH_OPTIONS``.
     - ``tests/test_convergence.py``: a check deck keeps its step and options when the bench's
       options, cap and step rule are made absurd.
   * - T2
     - With the tighter error control ngspice aborted with "timestep too small" at points where
       gear's defaults had run (sg13g2_dfrbpq_2 CLK to Q at 1.2 V, 125 C, 2.5074 ns, 1 fF in the
       probe), and the checks' direct runs had no retry. The constraint entry that the abort test had
       used no longer aborted.
     - medium
     - A direct run is repeated once with shifted edges and a shorter step, as a table point is. The
       constraint abort test renders its entry's bench with gear's default options in its own
       worker, where the entry still aborts.
     - ``tests/test_convergence.py``: one abort is retried with the shifted deck and 0.9 of the step,
       and a second abort fails. ``tests/test_constraints.py`` for the constraint runner.
   * - T3
     - The whole convergence list of the CI sample at one corner, nine delay benches at six points,
       took 165 CPU s, about 83 s on 2 cores, past the minute that the check may cost in CI. Two
       thirds of it are the 1 fF points at the slowest slew, whose 1.5 ps step a quarter step cuts
       to 0.375 ps over the whole run.
     - low
     - CI runs each sample cell's reference arc alone (26 s and 48 CPU s in the CI run at
       0ef1027), and ``make full`` every arc.
     - The CI log's time of the check.
   * - T4
     - The estimate's temperature term is symmetric about 25 C, so at 1.2 V and -40 C it puts
       transitions about 20 % high (119 ps against 96.4 ps for sg13g2_dfrbpq_2 at 0.0966 ns and
       46.8 fF), and the step there is that much coarser.
     - low
     - None. The estimate sets a step and gaps, not a value, and the convergence bounds hold there.
     - The -40 C point of sg13g2_dfrbpq_2 within 1 % of a sixteenth of the step in
       ``tests/test_convergence.py``.
   * - T5
     - The checks' fixed 2 ps step is coarser than the bench's 1.5 ps floor at 1 fF, and it left
       transitions there up to 0.33 ps (3.0 %) long in the probe, where the bench's were within
       0.18 ps.
     - low
     - None. The checks run at the reference point's 10 fF or near it, where the transition is about
       50 ps.
     - The probe, named in the method note.
   * - T6
     - Under the new error control a doubling of the gaps moved the clear delay of sg13g2_dfrbp_1
       with CLK high by +0.097 %, just inside the 0.1 % of finding 7, so its strict xfail passed
       and failed the suite. The other spacing misses moved by up to 0.04 points and stay past
       0.1 %.
     - low
     - That bench's xfail is gone, and the pending row of the flip-flop's reset gives the new
       figures of all three benches. The history effect of row B2 is the same.
     - ``tests/test_spacing.py``.

The other three cells' constraints
----------------------------------

Issue 22 added the constraint benches of sg13g2_dfrbpq_2, sg13g2_dllrq_1 and sg13g2_sdfbbp_1, the
non-sequential arcs of SET_B to RESET_B, SCE's tables in two orders with the slower written, and
the switch rule's second half for every bench. The plan's rows 32 and 35 are in the second review's
table above. The rows below are what we found while building it, numbered A1 on. The direct runs
named in them are the method note's, at a21bbad, 1.2 V, 25 C and 0.0186 ns on both pins.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - A1
     - The clock gate's GCLK follows the end of a CLK high pulse back down, so a band that lasts
       until the run ends fails every width of that table.
     - high
     - A bench names where its band ends (``stays_until``). For the CLK high pulse of
       sg13g2_lgcp_1 it ends at CLK's falling delay threshold, so GCLK must reach 90 % of VDD and
       hold it until CLK falls.
     - ``tests/test_constraint_rules.py`` judges the same waves under both ends.
   * - A2
     - Under the second half the clock gate's CLK high width at 0.0186 ns, 1.2 V and 25 C moved
       from 78.7 ps, where GCLK is a runt pulse that peaks at 0.60 V, to 114.7 ps, where it reaches
       1.08 V. For the RESET_B low width of sg13g2_dllrq_1 the delay alone would give 68.7 ps, where
       Q stops near 0.40 V and returns high, and the whole rule gives 73.3 ps.
     - medium
     - The moved entries are the rule working. The method note lists every entry of the first
       three cells that moved in ``make full``.
     - ``oltherm check constraints`` searches the clock gate's CLK high width again.
   * - A3
     - The band's figure (``away_v``) of a passing run reads 0.10 V to 0.12 V at 1.2 V, because the
       band starts where the output crosses 90 % of its swing and the first sample after it lies
       just inside. It tells a pass from a fail, but a later bump smaller than 10 % does not show
       in it.
     - low
     - None. The rule is a pass or a fail, and the direct-run tables of the method note give the
       level that a failing output returns to.
     - ``tests/test_constraint_rules.py`` holds bumps of 9.9 % and 10.1 % of the swing.
   * - A4
     - Design review row 32 found the non-sequential setup near 82 ps by the delay alone. Our runs
       give 91.2 ps by the delay alone at 1 ps, 2 ps and 5 ps steps, and 106.95 ps with the second
       half, near the row's 105 ps.
     - low
     - None. The written value comes from the whole rule, and the row's figure came from a probe
       whose settings we do not have.
     - The method note's direct runs.
   * - A5
     - The low latch's setup sweep in the test cannot tell D rising from D falling, because their
       roots at the test's conditions lie 1.6 ps apart (89.6 ps and 91.2 ps).
     - low
     - None. The test catches a swapped edge of GATE_N or a swapped sign, which move the root by
       far more.
     - ``tests/test_constraints.py``
   * - A6
     - The committed sample holds a table's slower order alone, so a search of SCE's faster order
       from a committed value holds no boundary and falls back to its own solved entries.
     - low
     - None. sg13g2_sdfbbp_1 is not in the CI sample, and a stale start costs transients and never
       sets a value.
     - The stage's transients a point.
   * - A7
     - The own check searched each pulse width at the index's second slew (0.516 ns), where every
       width of every cell is the pin's full ramp (860.6 ps), so it held the ramp and nothing of the
       cell, and it could not see the clock gate's moved CLK high width.
     - medium
     - The check searches the first entry (0.0186 ns), where the cell sets the width. In the CI
       sample at tt_ztc_25C that gave 126.75 ps against 126.93 ps written for sg13g2_dfrbp_1 and
       122.70 ps against 123.09 ps for the clock gate.
     - ``tests/test_constraints.py`` holds the checked slew's ramp below 50 ps and the next one's
       above it.
   * - A8
     - In ``make full`` at d0d9564 the check's far run of sg13g2_dfrbpq_2's D setup at
       tt_1p20V_25C (0.516 ns D, 1.263 ns CLK) aborted with "timestep too small" at the end of
       CLK's 2.1 ns ramp, and its shifted retry at the stop time, each with a step of 2.5e-24 s. The
       deck aborts there under gear's defaults, trapezoidal integration and every error control
       tried, and runs through at a 1.9 ps step, so the abort follows the time grid.
     - medium
     - A direct constraint run that aborts is tried a third time with the first attempt's edges at
       0.81 of the step, and fails after that. The entry then runs through.
     - ``tests/test_constraints.py`` counts the three attempts, their steps and shifts, and the
       failure after the third.
