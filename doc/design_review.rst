Design review
=============

The design review of the first plan found most of the faults below (the first two came up while
the plan was drafted, and the last one after the review), and the plan was fixed for each of them. This table follows each fix into the repository. It names the test or run that covers a
finding whose part is built, and the row of ``signoff/pending`` for a part that is not built yet.
The second table holds the cases of the second review (issue 5).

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
     - Not built. ``oltherm_plan:unbuilt:fault-drop_temperature``
   * - 3
     - Linear interpolation of the Id table at 0.425 V, -30 C was 22 % high for the nMOS, and
       log-bilinear still 4 % low, so the clean build would fail its own gate.
     - high
     - ``ln|Id|`` is interpolated with a cubic in both axes on a 25 mV grid, and the unseen supplies
       lie at the grid's midpoints.
     - Not built. ``oltherm_plan:unbuilt:device-sweeps``, ``oltherm_plan:unbuilt:unseen-id``
   * - 4
     - The kit's pMOS threshold bends by about 6 mV from its chord over -40 C to 125 C, so any
       straight line of equation 4 leaves about 3 mV at some temperature.
     - high
     - The fits use the Id table's temperatures with a 1 mV VGS step and are held against the
       unseen temperatures. The method note will report the bend.
     - Not built. ``oltherm_plan:unbuilt:threshold-mobility-fits``,
       ``oltherm_plan:unbuilt:unseen-threshold``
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
     - Not built. ``oltherm_plan:unbuilt:sg13g2_lgcp_1``
   * - 7
     - Edge spacing from slew and load alone ignores the threefold growth of delay toward 0.8 V and
       -40 C, so the next edge can come before the outputs settle.
     - medium
     - The gaps come from a delay estimate of the point. Every output must settle within 1 % of a
       rail before each edge and at the end, and a point is rerun with doubled gaps at most three
       times.
     - Built. The settle run in the closing note passed the settle check, but doubling the gaps
       moved some delays by more than 0.1 %, so this finding stays open.
   * - 8
     - A found supply near 1.20 V would name fixed corners again, a two-cell mean differs from the
       six-cell mean, and the cell tables need the found supply first.
     - medium
     - The corners are tt_ztc_25C and tt_ztc_125C, the cell supply stage runs before the cell
       tables, and only a full run writes the found supply.
     - Not built. ``oltherm_plan:unbuilt:found-supply-corners``,
       ``oltherm_plan:unbuilt:cell-supplies``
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
     - Not built. ``oltherm_plan:unbuilt:threshold-mobility-fits``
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
       shifted by 3 ps. The benches now also use ``.option method=gear``, because trapezoidal
       integration aborted at the end corners of slow ramps under 1.5 ps to 2 ps steps and a 3 ps
       shift did not cure those cases. The shifted retry stays as the fallback.
     - Built. In the session test file a case with the 6.0 ns corner and ``.tran 2p`` must raise on
       the first try and give the shifted run's value on the retry.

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
     - Not built. ``oltherm_plan:unbuilt:constraint-arcs``
   * - 2
     - Input capacitance was taken from the supply current.
     - Fixed. The cells integrate, for each edge, the current of the voltage source that drives the
       pin. A test that compares the result with a second simulation is being added.
   * - 3
     - The only sign-off run covers two of the six cells.
     - Not built. ``oltherm_plan:unbuilt:full-signoff`` asks for a second configuration with all
       six cells.
   * - 4
     - Unseen delay points were to be checked with cubic interpolation, while OpenSTA interpolates
       linearly between table entries.
     - Not built. The bilinear rule stands in ``oltherm_plan:unbuilt:unseen-delay`` and in the
       method note, section "Unseen delay points".
   * - 5
     - The found-supply library carries one voltage, but the 1 % check used each cell's own found
       supply.
     - Not built. The rule (the check runs at the written corner's voltage, and a cell that misses
       there gets its own pair of corners) stands in
       ``oltherm_plan:unbuilt:found-supply-corners``.

Closing note: settle run
------------------------

We ran both arcs of sg13g2_dfrbp_1 and of sg13g2_dlhq_1 at 0.80 V and -40 C, at the reference point
(0.1 ns, 10 fF) and at the largest grid point (2.5074 ns, 0.3 pF), with the measurement code of the
cell tables. Every point passed the settle check on its first run, with no doubling. Each point was
then run once more with every gap doubled, and the table gives the change of the delay in percent.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - bench
     - point
     - output rise
     - output fall
   * - sg13g2_dfrbp_1, CLK to Q
     - reference
     - -0.125
     - -0.068
   * - sg13g2_dfrbp_1, CLK to Q
     - largest
     - 0.000
     - +0.001
   * - sg13g2_dfrbp_1, CLK to Q_N
     - reference
     - -0.079
     - -0.140
   * - sg13g2_dfrbp_1, CLK to Q_N
     - largest
     - 0.000
     - 0.000
   * - sg13g2_dlhq_1, GATE to Q
     - reference
     - +0.028
     - +0.013
   * - sg13g2_dlhq_1, GATE to Q
     - largest
     - -0.005
     - -0.004
   * - sg13g2_dlhq_1, D to Q
     - reference
     - +0.158
     - +0.145
   * - sg13g2_dlhq_1, D to Q
     - largest
     - +0.039
     - +0.034

At the largest point no delay moved by more than 0.04 %. At the reference point four of the eight
delays moved by more than the 0.1 % that the review asked for, at most 0.16 % (about 1 ps). A 1.5 ps
time step gave the same changes, so the step is not the cause. Doubling one kind of gap at a time
showed where the change comes from. In sg13g2_dfrbp_1 it is the short gaps ahead of the clock edges
(0.675 ns at 0.80 V), and in the D to Q bench of sg13g2_dlhq_1 it is the settle gap after GATE
rises. Finding 7 stays open until these gaps are lengthened and the run is repeated.
