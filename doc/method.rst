Method
======

This note describes how oltherm measures the devices and fits them to the equations of
"Reversed Temperature-Dependent Propagation Delay Characteristics in Nanometer CMOS Circuits"
(section II), and how it measures one point of a cell table and an input pin capacitance.

Devices
-------

The devices come in two oxides, an entry each in ``oltherm/devices.toml``. The thin oxide is
``sg13_lv_nmos`` and ``sg13_lv_pmos`` of ``cornerMOSlv.lib`` with W = 1 um and L = 0.13 um, and the
thick oxide is ``sg13_hv_nmos`` and ``sg13_hv_pmos`` of ``cornerMOShv.lib`` with W = 1 um and
L = 0.45 um, the shortest length that the kit's own I/O cells use. Both take section ``mos_tt`` and
one finger. The two devices of an oxide sit in each of its two benches, and every sweep is a DC
sweep in the worker's libngspice session. A point script calls ``reset``, sets the temperature with
``option temp`` and runs the sweep. The stages, fits, checks and the report loop over the entries,
and every file names a device by its model name.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - bench
     - circuit
     - sweep
   * - Id table
     - each device diode-connected to one supply through its own ammeter, the nMOS source and bulk
       on ground, the pMOS source and bulk on the supply, so that abs(VGS) = abs(VDS) = VDD
     - VDD from 0.30 V to 1.50 V in 25 mV steps (thin oxide) or to 3.60 V in 50 mV steps (thick
       oxide), at -40, -15, 0, 25, 50, 75, 100 and 125 C
   * - linear sweeps
     - source and bulk on ground, the drain at 50 mV (nMOS) or -50 mV (pMOS), one gate source with
       the pMOS gate driven inverted through a unity voltage-controlled source
     - abs(VGS) from 0 V to 1.5 V (thin oxide) or 3.6 V (thick oxide) in 1 mV steps, at the same
       temperatures

Both benches carry ``.option reltol=1e-5``. A DC sweep starts each point from the solution of the
one before, and at ngspice's default of 1e-3 some points of the Id table stopped short of the
converged current. At every third supply of both tables at -15 C and 125 C the sweep was up to
630 ppm (thin-oxide pMOS, 1.2 V) and 330 ppm (thick-oxide pMOS, 2.5 V) off a fresh ``ngspice -b``
operating point, and at 1e-5 within 0.45 ppm. The tighter tolerance made the device stage 0.4 s
longer. The Id table is interpolated in ``ln|Id|`` with a cubic in both axes, because Id grows
exponentially below threshold.

Threshold voltage
~~~~~~~~~~~~~~~~~

The threshold is extracted by linear extrapolation at the transconductance peak (ELR) from each
linear sweep. gm is taken by central differences on the 1 mV grid. A parabola through the five
points around the largest gm gives the gate voltage and gm of the peak, and the tangent of Id there
meets zero current at Vt + VDS/2::

   Vt = VGS_peak - Id(VGS_peak) / gm_peak - VDS / 2

The peak lies at 0.887 V (nMOS) and 0.752 V (pMOS) of the thin oxide and at 0.952 V and 1.012 V of
the thick oxide at 25 C, so the five-point window sits far inside either sweep and the same bias
points serve both oxides. A hand extraction from a direct sweep of five points 10 mV apart around
each thick-oxide peak (gm by central differences, the tangent at the middle point) came within
0.02 mV of the written method (``tests/test_device_checks.py``). The constant-current threshold, at
100 nA times W/L (769 nA thin, 222 nA thick), is extracted beside it by log-linear interpolation and
is written to ``fits.json`` with its own fit. At 25 C it sits 94 mV (nMOS) and 20 mV (pMOS) below
the ELR value on the thin oxide, and 32 mV below (nMOS) and 14 mV above (pMOS) on the thick oxide.
The pMOS threshold is handled as a signed (negative) voltage.

The threshold is regressed linearly on T/T0 - 1, with T and T0 = 298.15 K (25 C) in kelvin, over the
eight temperatures of the Id table. The intercept is Vt(T0), and the slope is stored as KT1 with the
sign that equation 3 (nMOS) or equation 4 (pMOS) gives it, so KT1 is negative for both devices. One
function evaluates both equations from the stored values::

   Vt(T) = Vt(T0) + s * KT1 * (T / T0 - 1),   s = +1 (nMOS), -1 (pMOS)

``oltherm check unseen`` extracts the threshold the same way from fresh ``ngspice -b`` runs at -30,
40, 90 and 115 C, which no table or fit sees, and holds the fit's prediction within 3 mV (thin
oxide) or 6 mV (thick oxide) of them. The thick oxide's class bound and its reason are part of its
entry, and an entry refuses a bound past 3 mV without a reason and any bound past 6 mV.

The pMOS threshold of the kit's PSP model bends with temperature. Its largest departure from the
chord between -40 C and 125 C is 6.1 mV, at 50 C, so any straight line of equation 4 leaves about
3 mV somewhere. The fit's residuals at the table's own temperatures reach -3.47 mV and -3.48 mV at
-40 C and 125 C, which no bound judges. At the unseen temperatures they are -2.12, +2.63, +0.66 and
-2.06 mV. The nMOS threshold bends by at most 0.8 mV, and its unseen residuals stay within 0.31 mV.

The thick-oxide threshold bends more. Its largest departure from the chord between -40 C and
125 C is +7.59 mV (nMOS) and -9.60 mV (pMOS), both at 50 C, so the straight line of equation 3 or 4
leaves more than 3 mV at 40 C and the entry holds the residual to the class bound of 6 mV. To show
that the bend, not the extraction, leaves the residual, a second-order fit in the same variable,
Vt = a x^2 + b x + Vt(T0) with x = T/T0 - 1, is written to ``fits.json`` beside the paper's form and
judged by no bound. The unseen check reports its residual next to the straight line's. The figures
below are from ``oltherm devices``, ``oltherm fits`` and ``oltherm check unseen`` at commit 12b8abd
on 2026-12-21, the run of ``reports/devices.md``.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - figure
     - sg13_lv_nmos
     - sg13_lv_pmos
     - sg13_hv_nmos
     - sg13_hv_pmos
     - unit
   * - bend from the chord
     - +0.80 (75 C)
     - -6.08 (50 C)
     - +7.59 (50 C)
     - -9.60 (50 C)
     - mV
   * - straight line, unseen residuals at -30, 40, 90, 115 C
     - +0.22, -0.30, -0.25, +0.24
     - -2.12, +2.63, +0.66, -2.06
     - +2.64, -3.28, -0.81, +2.57
     - -3.36, +4.16, +0.94, -3.25
     - mV
   * - straight line, worst residual at the table's temperatures
     - +0.55 (125 C)
     - -3.48 (125 C)
     - +4.38 (-40 C)
     - -5.65 (-40 C)
     - mV
   * - second-order fit, worst unseen residual
     - -0.19 (90 C)
     - +0.03 (90 C)
     - -0.02 (90 C)
     - -0.05 (90 C)
     - mV
   * - second-order coefficient a
     - -0.0083
     - +0.0798
     - -0.0998
     - +0.1267
     - V

The second-order fit takes the thick-oxide residuals below 0.1 mV, so the straight line's 3.3 mV and
4.2 mV at 40 C are the curvature of the kit's model. KT1 stays the paper's slope, because equations
3 and 4 have no second-order term.

To see how much the residuals owe to the extraction's resolution, the device stages and the unseen
check were run again with the gate step halved to 0.5 mV, with ``reltol`` tightened to 1e-5, and
with both (``oltherm devices --build build/study/NAME --vgs-step 0.0005 --reltol 1e-5``, then
``oltherm fits`` and ``oltherm check unseen`` on the same folder, at commit 9ed4a70 on 2026-12-20).
The directly extracted thresholds moved by at most 0.0008 mV and the unseen residuals by at most
0.0002 mV, so the worst residuals stayed at -0.30 mV (nMOS, 40 C) and +2.63 mV (pMOS, 40 C). The
pMOS residual is the bend of the model, not noise of the extraction. The tighter ``reltol`` did move
the worst unseen Id error, from -0.07 % (nMOS) and -0.09 % (pMOS) at 1.1375 V to -0.01 %, because
the default tolerance leaves a small step in the current between 1.125 V and 1.15 V. The benches
have run at 1e-5 since the thick oxide was added, for the reason given under the benches.

KT1 and Ute are each held against a hand value from two direct extractions at -40 C and 125 C in
the unseen check, within 5 %. For KT1 the hand value is T0 (Vt(125 C) - Vt(-40 C)) / 165 K with the
sign of equation 3 or 4. A fit against temperatures in degrees Celsius would keep every residual but
give -0.018 V instead of -0.214 V for the nMOS.

Mobility
~~~~~~~~

The mobility exponent Ute of equation 5 comes from the linear-region current at a fixed overdrive
abs(VGS) = abs(Vt(T)) + 0.3 V, read from the 1 mV sweep at each temperature. At fixed overdrive and
VDS the current is proportional to the mobility, so mu(T)/mu(T0) is the current normalised to
25 C, and Ute is the slope of ln(mu/mu0) against ln(T/T0). The hand value is
ln(mu(125 C)/mu(-40 C)) / ln(398.15 K / 233.15 K).

The degradation bracket of equation 5 depends on (Vgsteff + 2 Vt(T)) / TOXE. The fixed overdrive
holds Vgsteff, but Vt still falls with temperature, so the field term is 19.0 % (nMOS) and 21.6 %
(pMOS) larger at -40 C than at 125 C on the thin oxide, and 12.7 % and 27.4 % on the thick oxide.
Part of the degradation's change is therefore folded into Ute, and the regression's intercept
(-0.024 and -0.003 thin, -0.003 and -0.012 thick, nMOS first, in ln) shows the curvature this
leaves. At 25 C the overdrive puts the thick-oxide gates at about 0.94 V of their sweep to 3.6 V.

Device supply
~~~~~~~~~~~~~

``oltherm ztc --devices`` bisects, for each device, the change 100 (Id(125 C) - Id(25 C)) / Id(25 C)
at abs(VGS) = abs(VDS) = VDD on its entry's bracket, 0.50 V to 1.50 V for the thin oxide and 0.50 V
to 3.30 V for the thick oxide. It probes both ends, halves the bracket until it is narrower than
2 mV (nine times for the thin oxide, eleven for the thick) and returns the probed supply with the
smallest change, with every probe. Each probe is two single-point DC sweeps in the session. A
bracket whose ends have the same sign is refused with both ends and their changes.

As a second method, an alpha-power law ln Id = ln K + alpha ln(VDD - Va) is fitted to the 25 C
curve from 0.2 V above the ELR threshold up to the end of the Id table (1.5 V or 3.6 V), and the
fitted threshold shift and mobility exponent move it to 125 C::

   Id(VDD, T) = K (T / T0)^Ute (VDD - Va - dVt(T))^alpha
   VDD = Va + dVt(125 C) / (1 - r),   r = (398.15 K / 298.15 K)^(-Ute / alpha)

where dVt is the change of abs(Vt). This model takes its threshold shift at 50 mV drain bias and its
mobility at 0.3 V overdrive, while the devices of the bisection are in saturation at VDS = VDD, so
it lands above the bisection, by 33 mV (nMOS) and 73 mV (pMOS) on the thin oxide and by 13 mV and
22 mV on the thick oxide (``reports/devices.md``). ``oltherm check device-supply`` holds the
bisection's supply against fresh ``ngspice -b`` runs 10 mV either side of it, whose changes must
have the signs of the bracket's ends, and the Id table's change at 1.2 V, and at 3.3 V where the
table reaches it, against direct runs within 0.2 percentage points.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure, 12b8abd
     - sg13_lv_nmos
     - sg13_lv_pmos
     - sg13_hv_nmos
     - sg13_hv_pmos
   * - supply by bisection
     - 0.9492 V
     - 1.0820 V
     - 0.8486 V
     - 1.2957 V
   * - supply from the alpha-power model
     - 0.9819 V
     - 1.1547 V
     - 0.8612 V
     - 1.3179 V
   * - alpha, Va
     - 1.49, 0.559 V
     - 1.74, 0.466 V
     - 1.37, 0.721 V
     - 1.73, 0.660 V
   * - Id change, 25 C to 125 C, at 1.2 V
     - -8.85 %
     - -2.94 %
     - -20.63 %
     - +4.87 %
   * - Id change, 25 C to 125 C, at 3.3 V
     - outside the table
     - outside the table
     - -13.91 %
     - -16.78 %

At 1.2 V the thick-oxide pMOS is the one device whose current still rises with temperature, because
its supply of equal current lies above 1.2 V.

Cells
-----

A point of a cell table is a supply, a temperature, an input slew and a load. Each point is one
transient run in a libngspice session, and a cell's tables at a corner hold one point for each slew
and load of the index described under Tables.

Benches
~~~~~~~

A bench is a sequence of input edges. The deck template renders the sequence as one PWL source for
each input, and the measurement reads the same sequence, so the two cannot drift apart. Each edge
starts once the previous one has finished its ramp and a gap has passed. The bench of a clock-to-Q
arc sets the cell to a known state, sets the data input well before the active edge and then gives
two active edges, so that one transient yields the rising and the falling output.

.. list-table::
   :header-rows: 1
   :widths: 22 14 44 20

   * - bench
     - start
     - edges in order
     - measured
   * - sg13g2_dfrbp_1, CLK to Q
     - CLK, D and RESET_B low
     - RESET_B rises, D rises, CLK rises, CLK falls, D falls, CLK rises
     - Q rise at the first CLK rise, Q fall at the second
   * - sg13g2_dfrbp_1, CLK to Q_N
     - as above
     - as above
     - Q_N fall at the first CLK rise, Q_N rise at the second
   * - sg13g2_dlhq_1, GATE to Q
     - GATE and D low
     - a GATE pulse with D low (stores 0), D rises, GATE rises, GATE falls, D falls, GATE rises
     - Q rise at the first GATE rise after the pulse, Q fall at the second
   * - sg13g2_dlhq_1, D to Q
     - GATE and D low
     - GATE rises, D rises, D falls
     - Q rise and Q fall
   * - sg13g2_dfrbpq_2, CLK to Q
     - CLK, D and RESET_B low
     - as sg13g2_dfrbp_1
     - as sg13g2_dfrbp_1
   * - sg13g2_sdfbbp_1, CLK to Q and Q_N, through D
     - CLK, D, RESET_B, SCD and SCE low, SET_B high
     - as sg13g2_dfrbp_1
     - as sg13g2_dfrbp_1
   * - sg13g2_sdfbbp_1, CLK to Q and Q_N, through SCD
     - as above, but SCE high
     - as sg13g2_dfrbp_1, with SCD in place of D
     - as sg13g2_dfrbp_1
   * - sg13g2_dllrq_1, GATE_N to Q
     - GATE_N high, D and RESET_B low
     - RESET_B rises, D rises, GATE_N falls, GATE_N rises, D falls, GATE_N falls
     - Q rise at the first GATE_N fall, Q fall at the second
   * - sg13g2_dllrq_1, D to Q
     - as above
     - RESET_B rises, GATE_N falls, D rises, D falls
     - Q rise and Q fall
   * - sg13g2_lgcp_1, CLK to GCLK
     - CLK and GATE low
     - GATE rises (latched while CLK is low), CLK rises, CLK falls
     - GCLK rise at the CLK rise, GCLK fall at the CLK fall

The CLK to Q and CLK to Q_N arcs are written as ``rising_edge`` and ``non_unate``, and so is the
GATE to Q arc of sg13g2_dlhq_1. The GATE_N to Q arc of sg13g2_dllrq_1 is ``falling_edge``. The D to
Q arcs of the open latches are ``combinational`` and ``positive_unate``. The clock gate passes CLK
to GCLK while its latched enable is high, so its arc is ``combinational`` and ``positive_unate``,
and GCLK falls at the CLK fall rather than at a second rising edge. Where an arc can be measured
under several side states, each has its own bench and is written as a timing group of its own
(see Side states below). The scan flip-flop's clock-to-Q arcs have two benches, through D with SCE
low and through SCD with SCE high. The two paths meet after the scan multiplexer, and at 1.2 V,
25 C they gave the same delay within 0.01 %.

Clear and preset arcs
^^^^^^^^^^^^^^^^^^^^^

The asynchronous arcs are measured like a clock-to-Q arc, from the asynchronous pin's edge at the
table's slew and on the same index. In Liberty a ``clear`` arc drives its output low and a
``preset`` arc drives it high, so the timing type follows the output edge and the table holds that
edge alone (``cell_fall`` and ``fall_transition`` for a clear).

.. list-table::
   :header-rows: 1
   :widths: 26 18 16 40

   * - arc
     - type and sense
     - cells
     - bench
   * - RESET_B to Q
     - ``clear``, ``positive_unate``
     - dfrbp_1, dfrbpq_2, sdfbbp_1
     - reset released, D high clocked in, RESET_B falls
   * - RESET_B to Q_N
     - ``preset``, ``negative_unate``
     - dfrbp_1, sdfbbp_1
     - as above, with the load on Q_N
   * - SET_B to Q
     - ``preset``, ``negative_unate``
     - sdfbbp_1
     - reset released, D low clocked in, SET_B falls
   * - SET_B to Q_N
     - ``clear``, ``positive_unate``
     - sdfbbp_1
     - as above, with the load on Q_N
   * - RESET_B to Q (fall)
     - ``clear``, ``positive_unate``
     - dllrq_1
     - D high passed by the open latch, RESET_B falls
   * - RESET_B to Q (rise)
     - ``preset``, ``positive_unate``
     - dllrq_1
     - the latch open with D high while reset, RESET_B rises

The clock is a side state of every clear and preset arc of a flip-flop, so each has a bench with
CLK resting low and one with CLK resting high, and both are written. With CLK low the master
latch is open, and D is held at the level that fights the asynchronous pin (high for a reset, low
for a set). At 1.2 V, 25 C, 0.1 ns and 10 fF the reset of sg13g2_dfrbp_1 took 299.3 ps (Q) and
275.7 ps (Q_N) with CLK low, and 288.6 ps and 265.1 ps with CLK high. With CLK high the master is
closed, and D moves to the other level after the clock edge (low for a reset, high for a set). On
the plain netlists that moves the delay by -0.10 % to +0.29 %, but on the extracted netlists of
sg13g2_dfrbp_1 and sg13g2_dfrbpq_2 the reset is 1.2 % to 8.6 % slower with D low (design review
row X3). For sg13g2_dllrq_1 the side state is GATE_N, with the latch open (D high) or closed and
D then low. Liberty has no timing type for a clear
that is released while the latch is open, so the rising arc of sg13g2_dllrq_1 is written as a
``preset``, as the kit's own library writes it.

When SET_B and RESET_B are both low, sg13g2_sdfbbp_1 holds Q high and Q_N low. Its ``ff`` group
says so with ``clear_preset_var1 : "H"`` and ``clear_preset_var2 : "L"``, and
``tests/test_benches.py`` holds that against a direct run with both pins low.

Side states
^^^^^^^^^^^

Each side state of an arc is written as a timing group of its own, with a ``when`` on the side pin
and the matching ``sdf_cond``, as the kit writes the clock arcs of its scan flip-flop. Every table
then comes from one state and is as smooth over its index as that state's response.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - arcs
     - cells
     - ``when`` of each state
   * - RESET_B and SET_B to Q and Q_N
     - dfrbp_1, dfrbpq_2, sdfbbp_1
     - ``!CLK``, ``CLK``
   * - CLK to Q and Q_N
     - sdfbbp_1
     - ``!SCE`` (through D), ``SCE`` (through SCD)
   * - RESET_B to Q, ``clear``
     - dllrq_1
     - ``!GATE_N`` (open, D high), ``GATE_N`` (closed, D low)

The ``when`` names the side pin alone. The inputs that it leaves free hold the level that makes the
arc slowest, as described above (D high against a reset with the master open, low with it closed),
so each group's table is that of the slowest state its ``when`` allows, which is the state that
``signoff`` simulates for such a group.

Until issue 34 an arc was one timing group, and each entry took the state with the larger delay
together with that state's transition. Where two states' delays nearly tie and their transitions
differ, the pick flipped from entry to entry and the transition table jumped with it. Direct runs
with ``oltherm point`` at 1.2 V and 25 C gave these states:

.. list-table::
   :header-rows: 1
   :widths: 40 12 24 24

   * - arc
     - slew (ns)
     - delay, first / second state (ps)
     - transition, first / second state (ps)
   * - sg13g2_dfrbp_1 RESET_B to Q_N, CLK low / high, 1 fF
     - 0.0966
     - 225.2 / 225.7
     - 35.5 / 24.8
   * - sg13g2_dfrbp_1 RESET_B to Q, CLK low / high, 1 fF
     - 0.0966
     - 272.2 / 262.8
     - 17.5 / 14.8
   * - sg13g2_dfrbpq_2 RESET_B to Q, CLK low / high, 1 fF
     - 0.174
     - 268.4 / 283.1
     - 16.4 / 15.1
   * - sg13g2_dllrq_1 RESET_B to Q, GATE_N low / high, 5 fF
     - 0.3294
     - 176.4 / 177.8
     - 34.5 / 36.9

The single table of the first arc read 35.5, 24.8 and 24.8 ps down its first column (slews 0.0186,
0.0966 and 0.174 ns) at 25 C and 34.1, 34.1 and 23.4 ps at -40 C, so the flip moved with temperature
as well, and interpolation between such entries matched neither state. Now the ``!CLK`` group reads
35.5, 35.5 and 35.5 ps and the ``CLK`` group 24.8, 24.8 and 24.8 ps at 25 C (the committed ``lib/``
sample, from ``oltherm all --sample ci --constraint-corner tt_ztc_25C`` on 2026-12-21).

OpenSTA applies every group whose ``when`` no case analysis makes false. It keeps the latest arrival
over the groups and, separately, the largest slew, so at any point of the index it takes the slower
state's delay and the larger transition, even where these come from different states. With
``set_case_analysis`` on CLK, OpenSTA 3.1 took the delay of the matching group alone in a probe, and
still the larger slew of the two, which errs on the safe side. ``tests/test_side_states.py`` shows this
through ``report_dcalc`` on two made-up states whose delays cross between two slews and whose
transitions differ by 40 %, given in both orders, at a point off the grid in both axes. The
``sdf_cond`` lets ``write_sdf`` give each group its own ``COND`` clause, so that ``read_sdf``
annotates each group with its own delay. ``signoff`` names such a group by its arc and state
(``RESET_B-Q@!CLK``), simulates each group under its own state and compares each with the kit's
single table of the arc. Its liberty, arcs and reference checks passed with the groups on the CI
sample (334 arc items, ``signoff run signoff/oltherm_ci.toml`` on 2026-12-21) and on the full
library (1616 arc items against 1274 with one group an arc, and 366 on the extracted corners against
270, ``make full`` at 5850290).

Two other rules were weighed. The larger delay and, separately, the larger transition of the states
in each entry give a continuous table, but its delay and its transition can then come from
different states, while ``signoff`` holds a table's slew against the slew of the state whose delay
is slowest. At the preset entry above that is 24.8 ps against a written 35.5 ps, 43 % apart. The
whole table of whichever state is slower in most entries is smooth too, but no state is slower
everywhere: the CLK-low preset of sg13g2_dfrbp_1 is slower at 0.0186 ns and faster from 0.0966 ns
on, so that rule would give a delay below the slower state's at some entries.

The kit writes one table for each of these arcs, and ``signoff`` compares each of our groups with
it, so the faster state's group now counts against the kit as well. ``make full`` before the change
(at b8d92ce with the lock copied, on 2026-12-21) and after it (at 5850290, on 2026-12-22), both on 8 cores, gave
these medians of the absolute error over every delay and slew entry:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - corner
     - one group an arc (%)
     - a group a state (%)
     - entries after
   * - tt_1p20V_25C
     - 1.784
     - 1.987
     - 5166
   * - tt_1p50V_25C
     - 1.685
     - 1.892
     - 5166
   * - tt_1p20V_25C_pex
     - 1.213
     - 1.292
     - 5166
   * - tt_1p50V_25C_pex
     - 1.240
     - 1.328
     - 5166

The constraint medians did not move (5.16 % and 7.23 %). The largest per-arc changes are in the
states that the kit's single table does not follow. The CLK-low clear of sg13g2_dfrbpq_2 has a
median absolute error of 3.66 % at tt_1p20V_25C, where the CLK-high one keeps the 2.74 % that the
arc had, and the CLK-high set of sg13g2_sdfbbp_1 reads a transition of 19.5 ps at 2.51 ns and 1 fF,
42 % below the kit's, where the CLK-low state gives 30.4 ps. Direct runs of both states at that
point gave 19.4 ps and 30.3 ps, so the difference is the state's, not the table's.

Ramps and loads
^^^^^^^^^^^^^^^

Every input edge is a straight ramp. Its rail-to-rail time is::

   ramp = slew * derate / (upper - lower slew threshold)

with the slew thresholds and the slew derate read from the header of the kit's typical Liberty. The
kit gives 20 % and 80 % and a derate of 1, so the ramp is slew / 0.6. The measured edges ramp at the
table's slew, and every other edge ramps at the reference slew of 0.1 ns.

The load is an ideal capacitor on the bench's own output. The other output of sg13g2_dfrbp_1 (Q_N
while Q is measured, and Q while Q_N is measured) is left open, because the load index of each
Liberty table is the load on its own pin.

Gaps and settling
^^^^^^^^^^^^^^^^^

The gaps come from a rough estimate of the point's own delay d and output transition t, because
delay grows about threefold from 1.5 V at 125 C to 0.8 V at -40 C. With VDD in volts, the
temperature T in degrees Celsius, the slew in ns, the load in pF and the cell's drive D, the
estimate is::

   s = (1.2 / VDD)^2 * (1 + 0.002 * abs(T - 25))
   d = s * (0.2 ns + 0.35 * slew + 3 ns * load / D)
   t = s * (12 ps + 4 ns * load / D)

D is the width of the cell's output stage over that of the drive-1 cells (nMOS 0.74 um, pMOS
1.12 um) in the kit's netlist: 2 for sg13g2_dfrbpq_2, whose output has two fingers, and 1 for the
other five cells (``DRIVES`` in ``oltherm/cells.py``, which a test holds to the netlist). t is the
transition of the slower edge, the rise.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - gap
     - length
   * - settle gap, after a measured edge or an edge that may switch an output
     - d + 3 t + 0.1 ns
   * - short gap, after every other edge (it covers set-up and hold)
     - 0.6 ns * (1.2 / VDD)^2

The first edge starts at 0.10317 ns, so that no PWL corner falls on a round time. After the run,
every output of the cell, loaded or open, must lie within 1 % of VDD from a rail 1 ps before each
edge starts and at the stop time. The benches of sg13g2_dlhq_1, which has no reset, are checked
from the first edge after the one that sets the latch's state. Before a measured edge the measured
output must also sit at the rail it leaves. If an output has not settled, the point is run again
with every gap doubled, at most three times, and then it fails and its deck is kept in the worker's
run folder.

Simulation
^^^^^^^^^^

Each bench carries ``.option method=gear trtol=1 reltol=1e-4``. Gear integration is used because
trapezoidal integration aborted with "timestep too small" at the end corners of slow ramps under
steps of 1.5 ps to 2 ps. The transient step is a tenth of the estimated output transition, clamped
to 1.5 ps to 50 ps, so that linear interpolation between time points finds the output's crossings.
The tighter error control resolves the edges inside the cell, which the step alone does not (see
"Time step" below). The constraint benches take the same estimate, step and options at their 10 fF
load, with the step capped at 5 ps, and so does the cell supply's bisection.

A point is a control script on the loaded bench. It sets every parameter with ``alterparam``
(supply, both ramp times, load and the start of every edge), calls ``reset``, sets the temperature
with ``option temp`` and runs ``tran``. The temperature is set after ``reset``, because it is lost
when given before. A run that ngspice aborts with "timestep too small" is repeated once with every
edge shifted by 3 ps and the step shortened by a tenth, and the retry is recorded with the point. A
second abort fails the point. The step change is there because the aborts came where ngspice's time
points fell a hair short of a ramp's end corner, and a shift of the edges alone left some of them.

A worker holds one bench at a time. ngspice keeps a single internal deck for ``alterparam`` and
``reset``, and with three circuits loaded, ``reset`` on an older one re-created the last sourced
bench in its place. So a switch of bench removes the loaded circuit and sources the next, and a job
is one bench's whole table at one corner, which keeps switches rare.

Delay and transition
^^^^^^^^^^^^^^^^^^^^

The delay runs from the input's crossing of its delay threshold to the output's crossing of its
delay threshold, both 50 % of VDD in the kit's header. The transition is the time between the
output's 20 % and 80 % crossings, divided by the slew derate. Crossings are interpolated linearly
between the simulator's time points. Every delay and transition must be a positive number, or the
table is not written.

Time step
^^^^^^^^^

The step has two jobs. It must resolve the output's own edge, which is what a tenth of the estimated
transition is for, and together with the error control it must resolve the edges inside the cell,
where clock and latch nodes switch in a few tens of picoseconds whatever the load. Up to 4b0ac1b
both failed somewhere.

The estimate assumed a drive-1 output for every cell, so for sg13g2_dfrbpq_2 it put the transition
at 46.8 fF, 1.2 V and 25 C at 199 ps against about 102 ps, and the step was twice too coarse where
the output switches. With the drive in the estimate, a probe of direct runs at 4b0ac1b's benches
(1.2 V, 25 C, fastest slew, 2 ps step, ``trtol=1 reltol=1e-4``) gave a clock-to-Q rise transition
of 439.8 ps for sg13g2_dfrbp_1 at 108 fF and 439.6 ps for sg13g2_dfrbpq_2 at 216 fF, where the
estimate gives 444 ps for both. ``tests/test_convergence.py`` holds the estimate of both flip-flops
within 20 % of a direct run at 0.0966 ns, 46.8 fF, 1.2 V and 25 C.

Gear's default error control (``trtol=7``, ``reltol=1e-3``) was the second fault. At heavy loads the
step grows towards its cap while the internal nodes still switch fast, and the solver let the
clock-to-Q fall run long. We compared four settings in a probe at 4b0ac1b's benches: 10 delay
benches (the clock-to-output arc of every cell and one data or asynchronous arc of four of them),
each at the six points of the convergence list below (108 fF standing for the load near the cap, 216
fF for sg13g2_dfrbpq_2) and at 1.2 V, 25 C, 1.2 V, 125 C and 1.5 V, -40 C, 180 points in all. The
reference was the same deck at a sixteenth of the new step, but at least 0.25 ps, with ``trtol=1
reltol=1e-4``. The probe ran seven decks at once on eight cores, so CPU differences under about 10 %
are noise: the second setting reruns the first one's decks for the five drive-1 cells and took 11 %
more.

.. list-table::
   :header-rows: 1
   :widths: 28 16 16 16 14 10

   * - setting
     - worst delay error, loads of 23 fF and more
     - worst transition error, loads of 23 fF and more
     - worst transition error, 1 fF
     - worst against a quarter step, share of 1 % or 1 ps
     - transient CPU
   * - one drive for every cell, gear's defaults (up to 4b0ac1b)
     - +3.78 % (sg13g2_dlhq_1 GATE to Q fall, 1.2 V, 25 C, 108 fF)
     - +3.84 % (sg13g2_dfrbpq_2 fall, 1.5 V, -40 C, 78 fF)
     - +1.55 %
     - 3.55
     - 1
   * - the cell's drive, gear's defaults
     - +3.78 %
     - +1.23 %
     - +1.55 %
     - 3.55
     - 1.11
   * - the cell's drive, step capped at 10 ps
     - +0.79 %
     - +0.90 %
     - +1.55 %
     - 0.73
     - 1.35
   * - the cell's drive, ``trtol=1 reltol=1e-4`` (chosen)
     - +0.21 %
     - +0.50 %
     - +1.60 %
     - 0.47
     - 1.23

Three looser settings were run at the 120 points of 23 fF and more in a second probe. Against a
quarter of the step their worst errors, as a share of the 1 % or 1 ps bound, and their time points
beside the chosen setting's were:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - options beside ``method=gear``
     - worst against a quarter step
     - time points, gear's defaults = 1
   * - none (gear's defaults)
     - 3.55
     - 1
   * - ``reltol=1e-4``
     - 1.18
     - 1.14
   * - ``trtol=1 reltol=3e-4``
     - 0.83
     - 1.27
   * - ``trtol=2 reltol=1e-4``
     - 0.63
     - 1.36
   * - ``trtol=1 reltol=1e-4`` (chosen)
     - 0.47
     - 1.54

The chosen error control halves the worst error of the capped step, and it places the short steps
where the cell switches rather than over the whole run. Of the looser settings ``reltol=1e-4``
alone misses the bound, and the two others would save a tenth to a fifth of the time points at the
heavy loads for a third to two thirds less margin, so the tightest was kept. The errors at
1 fF are those of the 1.5 ps floor of the step, about 0.18 ps on transitions of 11 ps to 20 ps. A
floor of 3 ps would have saved 38 % of the CPU of the 1 fF points, but it left those transitions up
to 5.4 % (0.63 ps) long, so the floor stays.

``oltherm check convergence`` is the gate. For each cell its list holds the four corners of the
table, the fastest slew at the first grid load where the step reaches 80 % of its 50 ps cap (108 fF
on the 300 fF index, 216 fF for sg13g2_dfrbpq_2 at 1.2 V and 25 C), and the middle slew at the
middle load, at the slowest and the fastest fixed corner by the cell's reference-point delay in its
sweep. Every delay bench of the cell runs at each point in two fresh ``ngspice -b`` decks, at the
bench's own step and options and at a quarter of the step with the same options, and every delay and
transition must agree within 1 % or 1 ps. A run that aborts on a ramp's corner is repeated once
shifted, as a table point is. ``make full`` runs the whole list. CI runs the sample's cells at
tt_1p20V_25C with each cell's reference arc alone (36 ``ngspice -b`` runs, 26 s and 48 CPU s in the
CI run at 0ef1027), because all nine of their delay benches there took 165 CPU s, past the minute on
2 cores that the check may cost in CI.

The whole list of the six cells compares 984 delays and transitions from 348 pairs of runs. The full
run at 4d9f937 picked 1.2 V and -40 C as the slowest fixed corner of sg13g2_dfrbp_1 and
sg13g2_lgcp_1 and 1.2 V and 125 C for the other four, and 1.5 V and -40 C as the fastest of every
cell. The same list was run again at these corners with the bench's settings up to 4b0ac1b, in a
scratch copy whose ``BENCH_OPTIONS`` was ``method=gear`` and whose drive table gave sg13g2_dfrbpq_2
a drive of 1 (``oltherm check convergence`` on 8 cores, 696 and 697 ``ngspice -b`` runs). The worst
error of each cell, as a share of its bound and with its value, was:

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - cell
     - settings up to 4b0ac1b
     - settings since 4d9f937
   * - sg13g2_dfrbp_1
     - 2.93, CLK to Q fall +2.93 % (1.2 V, -40 C, 108 fF)
     - 0.54, RESET_B to Q_N rise transition +0.54 % (39 fF)
   * - sg13g2_dfrbpq_2
     - 4.24, CLK to Q fall +4.24 % (1.2 V, 125 C, 129.6 fF)
     - 0.47, CLK to Q rise transition +0.47 % (78 fF)
   * - sg13g2_dlhq_1
     - 2.92, GATE to Q fall +2.92 % (1.2 V, 125 C, 108 fF)
     - 0.41, GATE to Q rise transition +0.41 % (39 fF)
   * - sg13g2_dllrq_1
     - 2.60, D to Q fall +2.60 % (1.2 V, 125 C, 108 fF)
     - 0.52, RESET_B to Q fall transition +0.61 % (39 fF)
   * - sg13g2_lgcp_1
     - 0.98, CLK to GCLK fall transition +1.15 % (1.5 V, -40 C, 39 fF)
     - 0.46, CLK to GCLK rise transition +0.46 % (39 fF)
   * - sg13g2_sdfbbp_1
     - 3.09, CLK to Q_N fall +3.09 % (1.2 V, 125 C, 108 fF)
     - 0.50, RESET_B to Q_N rise transition +0.50 % (39 fF)

The old settings missed the bound in 108 of the 984 figures and the new ones in none. The remaining
worst errors all sit at the middle slew and load, on transitions.

The full run at 4d9f937 (``make full`` on 8 cores, ``reports/kit.md``) moved the kit medians of the
delay and slew entries as below. Every table came out faster than under the old step where the old
step was coarse, and the kit's tables lie above ours, so the medians grew: the signed median at
tt_1p20V_25C went from -1.640 % to -1.983 %. The old step's long delays had hidden part of that
shortfall.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - corner
     - 5850290 (%)
     - 4d9f937 (%)
   * - tt_1p20V_25C
     - 1.987
     - 2.258
   * - tt_1p50V_25C
     - 1.892
     - 2.022
   * - tt_1p20V_25C_pex
     - 1.292
     - 1.424
   * - tt_1p50V_25C_pex
     - 1.328
     - 1.450
   * - tt_1p20V_25C, constraints
     - 5.165
     - 5.158
   * - tt_1p50V_25C, constraints
     - 7.231
     - 7.206

Each of the 116 delay arcs at the four corners has its own median absolute error. The median of
their moves was +0.12 points, and they ranged from -0.58 to +1.41 points. The largest are those of
sg13g2_dfrbpq_2, whose step the drive halved: its CLK-low clear went from 2.50 % to 3.91 % at
tt_1p20V_25C_pex and from 3.66 % to 4.46 % at tt_1p20V_25C. The GATE to Q arc of sg13g2_dlhq_1,
whose fall delay the old step had lengthened most, came nearer the kit, from 2.64 % to 2.06 % at
tt_1p20V_25C_pex. The 24 constraint arcs moved by -0.19 to +0.09 points.

The new settings cost more CPU, and the growth comes from the loads of 23 fF and more, where the
tighter error control doubles the time points, and from the halved step of sg13g2_dfrbpq_2. The 1 fF
points at the slowest slew, which cost the most, are held by the step's floor and did not grow.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - run
     - cell stage before
     - cell stage after
     - change of CPU
   * - CI sample, ``taskset -c 0,1 bash .ci/run`` (4b0ac1b, 0ef1027)
     - 3448 transients, 0.34 CPU s each, 1208 CPU s, 606 s
     - 3450 transients, 0.48 CPU s each, 1697 CPU s, 849 s
     - +40 %
   * - full run, ``make full`` on 8 cores (5850290, 4d9f937)
     - 18477 transients, 0.41 CPU s each, 7682 CPU s, 1036 s
     - 18481 transients, 0.55 CPU s each, 10242 CPU s, 1337 s
     - +33 %

The constraint stage grew less. The full run's took 17984 transients (9.1 a point) and 10527 CPU s
against 17693 and 8439 CPU s (+25 %), and CI's 676 transients (2.7 a point) and 432 CPU s against
670 and 350 CPU s (+23 %). ``make full`` took 3761 s of wall time and 25730 CPU s at 4d9f937.

We looked for the cost elsewhere in CI first. pytest already runs on both cores through
pytest-xdist, and the new convergence check's CI list was cut to the reference arcs (48 CPU s
against 165). Every other stage of CI is a table or a check that the specification asks for, so the
growth stands. The whole CI run took 1664 s at 0ef1027 against 1267 s at 4b0ac1b, inside the 45
minutes on 2 cores that we hold it to, at 0.48 CPU s a cell-stage transient.

The own checks' direct runs take a step and error control of their own, a fixed 2 ps with
``method=gear trtol=1 reltol=1e-4`` (``CHECK_STEP`` and ``CHECK_OPTIONS`` in
``oltherm/checks/direct.py``), so that a fault in the bench's settings cannot reach their reference.
Up to 4b0ac1b they took half the bench's step. In the probe above the checks' settings came within
0.04 % (delays) and 0.03 % (transitions) of the reference at loads of 23 fF and more, where the
bench's settings are within 0.21 % and 0.50 %. At 1 fF their 2 ps step is coarser than the bench's
1.5 ps and left transitions up to 0.33 ps (3.0 %) long. The checks' runs sit at 10 fF or near it,
where the transition is about 50 ps, so the 2 ps step stays.

Pin capacitance
~~~~~~~~~~~~~~~

Each input pin has a bench in which the pin alone rises and then falls at the reference slew, while
the other inputs hold fixed levels and every output is open. The benches of sg13g2_sdfbbp_1, except
those of RESET_B and SET_B, start with RESET_B low and release it before the pin switches, because
with both asynchronous pins released from time zero the operating point left Q_N at 0.96 V.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - cell
     - pin
     - held inputs
   * - sg13g2_dfrbp_1
     - CLK
     - D low, RESET_B high
   * - sg13g2_dfrbp_1
     - D
     - CLK low, RESET_B high
   * - sg13g2_dfrbp_1
     - RESET_B
     - CLK low, D low
   * - sg13g2_dlhq_1
     - D
     - GATE low, after a GATE pulse with D low that stores 0
   * - sg13g2_dlhq_1
     - GATE
     - D low, after the same pulse
   * - sg13g2_dfrbpq_2
     - CLK, D, RESET_B
     - as sg13g2_dfrbp_1
   * - sg13g2_sdfbbp_1
     - each input
     - CLK, D, SCD and SCE low, RESET_B and SET_B high
   * - sg13g2_dllrq_1
     - D
     - GATE_N and RESET_B high, after a GATE_N pulse with D low that stores 0
   * - sg13g2_dllrq_1
     - GATE_N, RESET_B
     - D low, the other pin high
   * - sg13g2_lgcp_1
     - CLK, GATE
     - the other pin low

For each edge we integrate the current of the voltage source that drives the pin, from the start of
that edge to the start of the next one (or to the stop time after the last). The charge it delivers,
divided by VDD, is the pin's rise or fall capacitance. Liberty gets ``rise_capacitance``,
``fall_capacitance`` and their mean as ``capacitance``, measured at every corner.

Tables
~~~~~~

The delay and transition tables hold every entry of the kit's 7 by 7 slew and load index for the
cell's drive, so that a comparison with the kit covers every entry. The drive-1 cells use
``TIMING_DELAY_7x7ds1`` (0.0186 ns to 2.5074 ns and 0.001 pF to 0.3 pF). sg13g2_dfrbpq_2 has drive 2,
and the kit gives its tables the same slews with loads up to 0.6 pF inside each table. oltherm reads
each cell's index from the first ``cell_rise`` table of that cell in the kit's Liberty and no value
of it. Two loads are added between the kit's first two, because the output transition bends there:
5 fF and 12 fF at drive 1, scaled with the largest load to 10 fF and 24 fF at drive 2. On the kit's
index alone, linear interpolation put the CLK to Q_N fall of sg13g2_dfrbp_1 at 1.5 V, 25 C and
12.2 fF 7 % below ngspice. Each bench is run at every point of its cell's index at each corner, and
the Liberty writer gives each index a template of its own, named by its largest load
(``oltherm_delay_300ff``, ``oltherm_delay_600ff``).

Every measured point is kept in ``build/cache/`` under a hash of its deck, the kit files that the
deck reads, the header's thresholds and slew derate, and the version of the measurement's rules
(``RULES_VERSION`` in ``oltherm/measure.py``: the edges placed and measured, the thresholds read, the
settle check, the doublings and the retry). A constraint run adds the version of its judging rules
(``RULES_VERSION`` in ``oltherm/constraints.py``). The output thresholds never reach the deck, so
without them in the key a header with other thresholds would have been given the cached values. A
point whose deck, header and rules are unchanged is not run again. Before a stage uses an entry, the
entry is read against the shape that the run wrote. It must hold a finite delay and transition
above zero for every edge that the bench measures, and a stop time that follows from its doublings.
An entry that is cut short or fails that reading is moved to ``build/cache/damaged/``, named once on
stderr, and its point is measured again, for example::

   oltherm: damaged cache entry build/cache/1e/1e5f...8050.json (fields [], expected ['doublings',
   'runs', 'shifted', 'stop', 'values']), moved to build/cache/damaged/1e5f...8050.json; measuring again

Every file that one stage hands to the next records the conditions it was made under. A cell table
and a constraint file record the corner's process, supply, temperature and netlist and the rules'
versions, and every row of a sweep its process, netlist and rules beside its supply and temperature.
The Liberty stage and the own checks refuse a file whose conditions differ from the corner's, in one
line that names the file and both values, for example after a full run has moved the found supply::

   oltherm: build/cells/sg13g2_lgcp_1/tt_ztc_25C.json was made at vdd 1.16 V, corner tt_ztc_25C
   takes 1.18 V; run oltherm cells again

Every stage file is written to a temporary file beside it and renamed, so that a stopped run leaves
no half-written file, and read by one strict reader that names the file in one line when it is cut
short or garbled.

Constraints
~~~~~~~~~~~

Setup, hold, recovery and removal come from a constraint bench (``oltherm/constraints.py``). A
prelude of edges puts the cell into a known state, then the related edge (CLK, or GATE for the latch)
comes at a fixed time and the constrained edge at an offset from it, measured between the two edges'
delay thresholds. The offset counts towards the safe side for every kind: before the related edge
for setup and recovery, after it for hold and removal. So a larger value is always safer, and a
negative hold means that D may change before the clock.

The rule of a table follows what the output must do in that cycle, not the constraint's name.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - rule
     - pass
     - tables
   * - switch
     - the output's delay (CLK to Q, CLK to GCLK, or D to Q for the latch) is at most 10 % longer than
       with the constrained edge 1 ns beyond both ramps
     - flip-flop setup, hold (Q must still take the old value) and recovery, latch setup, clock gate
       setup with GATE rising and hold with GATE falling
   * - stay
     - the output's largest excursion from its rail is at most 10 % of the swing
     - flip-flop removal, latch hold, clock gate setup with GATE falling and hold with GATE rising

The switch margin is continuous, and Brent's method finds its root to 0.1 ps. The stay margin is a
step where the cell starts to capture, and the step moves with the time step by up to 0.7 ps, so a
bisection finds it to 0.5 ps and the written value is moved 1 ps towards the safe side. Each entry
starts from a straight line through the two nearest solved entries of its table, with a bracket of
plus and minus 20 ps that doubles at most five times, and a search whose window holds no pass or no
fail, or whose pass side lies towards the shorter constraint, stops with an error that names the
window. The first entry of a table starts from a cold window around zero.

Where the committed Liberty sample in ``lib/`` holds the entry, the search starts from that value
instead. The sample must be the corner's library (``oltherm_CORNER``) at the corner's supply and
temperature, and the table must lie on the run's index with a finite number in every entry, or the
table starts as above and the stage names it on stderr. A stay value was written 1 ps past the pass
end of a bracket no wider than 0.5 ps, so the start's bracket runs from that pass end back by 0.5 ps
and holds the same fail and pass again, and the entry takes two transients. A switch start's bracket
is 0.04 ps either side of the value, narrower than Brent's 0.1 ps, so its two ends settle the root.
Either bracket widens as any other does, and where it still holds no fail below a pass, the entry is
searched from the straight line or the cold window with the runs already made. A stale start
therefore costs transients and never sets the value, which always comes from a bracket that holds a
fail and a pass.

A minimum pulse width is the shortest pulse after which the cell still captures D (CLK high and
low), clears Q (RESET_B low), passes D (GATE high) or pulses GCLK (CLK high and low), by the switch
rule. A pulse narrower than its own ramps never reaches the rail and counts as a fail, so no width
is written below the pin's full ramp, as in the kit's tables.

A run that ngspice aborts with "timestep too small" is repeated once with every edge shifted by a
few picoseconds and a shorter step, as a table point is. The full run hit one such abort, in the
flip-flop's hold table at tt_1p50V_25C.

The tables use the kit's 4 by 4 constraint index and its 4-point pulse-width index, with the output
loaded by 10 fF. ``oltherm all`` writes them at the two found-supply corners and ``make full`` at
every corner. CI builds them for the sample at tt_ztc_25C alone, because a table costs about 160
transients from cold starts and about 43 from the committed sample. ``oltherm check constraints``
searches one entry of each kind again in fresh ``ngspice -b`` runs with the checks' own 2 ps step
and error control and holds it within 5 % or 2 ps, and reruns one entry of each stay table at a 1 ps
step, where the output must stay put at the written value.

In the sample run at c25256d (``oltherm all --sample ci
--constraint-corner tt_ztc_25C``), the 248 entries of the three cells took 2450 transients, 9.9 a
point: 9.6 for the switch tables, 9.2 for the pulse widths and 10.6 for the stay tables, with 6 to
14 for a single entry. They took 1942 CPU s. ``oltherm check constraints`` found every searched
entry within 0.4 ps of the written one, and each stay table stayed put at a 1 ps step. ``signoff
run`` judged one entry of each constraint and pulse width at tt_ztc_25C, and each worked at its
value and was disturbed 30 % short of it.

In the CI run at 81f2f5a (``taskset -c 0,1 bash .ci/run`` on an idle machine), all 248 entries
started from the committed sample, and they took 661 transients, 2.7 a point: 3.0 for the switch
tables (the reference delay and the two ends of the bracket), 2.6 for the pulse widths and 2.0 for
the stay tables, with 2 to 5 for a single entry. They took 705 CPU s. Every stay value came out equal
to the committed one, and every switch value within 0.04 ps of it but one, which widened once and
came out 0.09 ps away, inside Brent's 0.1 ps. ``oltherm check constraints`` found every searched
entry within 0.37 ps of the written one.

The full run at 99cb858 (``make full``) wrote the three cells' tables at all eight corners and ended
in SIGNOFF PASS with 1274 of 1274 arc items. ``oltherm check constraints`` searched 88 entries again
(665 ``ngspice -b`` runs), the farthest 0.69 ps from its written value, and every stay table stayed
put at a 1 ps step, with excursions up to 0.146 V. Against the kit's tables at tt_1p20V_25C and
tt_1p50V_25C the median of the absolute constraint error is 5.16 % and 7.23 % (``reports/kit.md``).
It is not judged, because the kit's definitions are not given. The clock gate stands out, with our
hold 31 % (1.2 V) and 35 % (1.5 V) below the kit's at the median and our setup 10 % and 12 % above.

Supply and temperature tables
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``oltherm sweep`` measures each cell's clock-to-Q arc (CLK to Q of the flip-flops, GATE to Q of
sg13g2_dlhq_1, GATE_N to Q of sg13g2_dllrq_1, CLK to GCLK of sg13g2_lgcp_1) at the reference point, a 0.1 ns input slew and 10 fF on the output, on VDD from
0.80 V to 1.50 V in 50 mV steps at the eight temperatures of the Id table. Each point is the same
session run as a table point, through the worker pool and the cache, and gives the rising and the
falling delay. Where an arc has several side states, each edge takes the slowest. The cell's delay
is the mean of the two edges, and the change is 100 (d(125 C) - d(25 C)) / d(25 C) in percent.

The table is interpolated with a cubic in both axes on the delay itself, through every entry, and is
never extrapolated. ``oltherm check unseen`` holds the rising, falling and mean delay against fresh
``ngspice -b`` runs at 0.875, 1.025, 1.275 and 1.475 V (the midpoints of sweep intervals) and at
-30, 40, 90 and 115 C, where the bound is 5 % or 2 ps, whichever is larger. The direct deck renders
the same bench template with its own ``.temp`` line, the checks' own step and error control and ``meas``
lines that search each edge from its start time. The Liberty slew and load tables are a different matter: a timing tool reads them
bilinearly between entries, so they are judged by ``signoff``'s runs between entries, not by a
cubic.

Cell supply
~~~~~~~~~~~

``oltherm ztc --cells`` bisects each cell's change on 0.80 V to 1.50 V with the bisection of the
device supply (nine halvings, every probe kept in ``build/cells/ztc.json``). Each probe is a
reference-point run at 25 C and at 125 C, so the sweep's supplies at 0.80 V, 1.15 V and 1.50 V come
from the cache. A cell whose change keeps one sign over the bracket has no found supply. Its entry
holds both ends and their changes, and it must stand in ``signoff/pending`` with them.

The library has one found-supply pair of corners, tt_ztc_25C and tt_ztc_125C, at the shared supply.
As in the paper's Table V, that is the midpoint of the lowest and the highest own supply, rounded to
10 mV with half-way values rounded up. The midpoint is taken in decimal, because in binary floating
point (1.13 + 1.14) / 2 is 1.1349999999999998, which would round down. A run with no ``--sample`` or ``--cell`` writes it into
``signoff/found_supply.toml`` and each own supply into ``reports/found_supply.json``. A sample run
reads both and fails when one of its cells lands more than 2 mV from the committed supply. A run
is a full one by its command line, not by its cells, so that a sample that happens to hold every
cell still compares rather than rewrites.

Away from the reference point the delay still changes with temperature at the found supply, most
at the slowest input slews, so a design is timed at both found-supply corners.

``oltherm check found-supply`` runs each cell at 25 C and 125 C in fresh ``ngspice -b`` decks, at
its own found supply and at the shared supply. A change above 1 % at the own supply fails the check
unless the cell stands in ``signoff/pending`` under ``oltherm_plan:found-supply:CELL`` with its
figure. A cell above 1 % at the shared supply keeps its tables in the library, because they are
right, and must stand there under ``oltherm_plan:found-supply-shared:CELL`` with its figure. Where
the run also bisected the extracted netlists, the check reruns each cell at its own supply on its
extracted netlist, and a cell above 1 % there stands under
``oltherm_plan:found-supply-extracted:CELL``. A row of a cell that is within 1 % fails the check
until it is removed.

The full run at commit 6be9dfc on 2026-12-20 (``make full`` on 8 cores, whose ``oltherm report`` is
published in ``reports/cells.md``) gave these figures.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - figure
     - dfrbp_1
     - dfrbpq_2
     - sdfbbp_1
     - dlhq_1
     - dllrq_1
     - lgcp_1
   * - change at 0.80 V, sweep (%)
     - -16.16
     - -15.47
     - -15.85
     - -14.59
     - -15.45
     - -13.35
   * - change at 1.20 V, sweep (%)
     - +0.27
     - +0.45
     - +1.53
     - +1.10
     - +0.87
     - +0.13
   * - change at 1.50 V, sweep (%)
     - +5.09
     - +5.02
     - +6.57
     - +5.81
     - +5.37
     - +3.83
   * - own found supply (V)
     - 1.1869
     - 1.1773
     - 1.1363
     - 1.1445
     - 1.1582
     - 1.1910
   * - change there, direct runs (%)
     - -0.05
     - -0.06
     - -0.04
     - -0.09
     - -0.07
     - -0.02
   * - change at the shared 1.16 V, direct runs (%)
     - -0.63
     - -0.42
     - +0.55
     - +0.24
     - -0.03
     - -0.50
   * - worst unseen delay error (%)
     - +0.22
     - +0.28
     - +0.16
     - +0.27
     - +0.20
     - -0.22

Every cell is reversed below its own supply and normal above it, as the paper describes. The own
supplies span 1.1363 V (sg13g2_sdfbbp_1) to 1.1910 V (sg13g2_lgcp_1), so the shared supply is
1.16 V, and at 1.16 V every cell's plain netlist stays within 0.63 % of no change. Up to 4b0ac1b the
direct runs took half the session's time step. With the same step they agreed with the table within
0.035 % in the sample run of two cells at aa4a668, so most of the unseen error was the step's, which
lengthened the fall delay by up to about 0.3 %. The same step moved a change by up to 0.1 percentage
points, which is why the direct change at each own supply is not exactly the bisection's.

The full run at 4d9f937, under the step and error control of "Time step", moved the own supplies up
by 0 to 2.7 mV, that is by up to two of the bisection's 1.37 mV steps. They now span 1.1363 V
(sg13g2_sdfbbp_1, unchanged) to 1.1924 V (sg13g2_lgcp_1), and the shared supply stayed 1.16 V
(``reports/found_supply.json``). The table above and ``reports/cells.md`` are still those of
6be9dfc.

Direction and report
~~~~~~~~~~~~~~~~~~~~

``oltherm report`` writes the cell report under ``build/reports/``. Its first three tables follow
the layout of the paper's tables, with one column for each cell. The first (Tables I and II) gives
the average delay at 25 C and 125 C and the change at 1.20 V from the sweep table. The second (Tables
III and IV) gives the same at each cell's own found supply, from the bisection's runs at that
supply. The third (Table V) gives each cell's change at the lowest, the highest and the midpoint
found supply of the full run, interpolated cubically in VDD along the sweep's 25 C and 125 C rows.
Two more tables give the change and the slowest temperature at every supply of the sweep. Each
change carries the specification's label, normal for a positive change and reversed for a negative
one. The plots show the mean delay against VDD at each temperature for each cell, and the change of
all cells against VDD with their own and the shared found supply marked.

The slowest temperature is the one with the largest mean delay among the sweep's temperatures,
interior ones included, and any that ``--temp`` added. With a reversed dependence a cold die is the
slow one, so a corner set that pairs the lowest supply with the highest temperature does not bound
the delay. Near the crossing the delay is U-shaped in temperature. In the run at fb935b8,
sg13g2_dfrbp_1 at 1.20 V was fastest at 25 C and slowest at -40 C, only 0.07 ps ahead of 125 C,
because its rising edge gets faster with temperature while its falling edge gets slower.

``oltherm check direction`` reads the report's tables back. For every change and average delay of
the three paper tables, for the rows 0.90, 1.20 and 1.50 V of the change against VDD, and for the
slowest temperature at 0.90 V and 1.50 V, it runs the cell at the stated supply in fresh
``ngspice -b`` decks with their own ``.temp`` lines and the checks' own step and error control. It fails when
a stated change lies more than 0.2 percentage points from the direct one, or when the labels differ
where the direct change lies more than 0.2 points from zero. Nearer zero the time step alone can
flip the sign, so there only the value is compared. An average delay must agree within 5 % or 2 ps,
and the slowest temperature must be the one of the largest direct delay. The check labels the direct
change by its own rule, so that a wrong label in the report cannot reach its reference, and a
report that it cannot read, or a table, row or entry that is missing, fails it.

In the full run at 6be9dfc (``make full``, whose ``oltherm check direction`` made 176
``ngspice -b`` runs) every stated change lay 0.02 to 0.11 points above its direct run, which is the
time step's bias again, and the stated average delays lay at most 0.24 % from theirs. The farthest
was sg13g2_dfrbpq_2 at 0.90 V (-8.93 % against -9.04 %). Every cell was slowest at -40 C at 0.90 V
and at 125 C at 1.50 V, by the sweep and by the direct runs.

Paths and formats
-----------------

The written libraries are also read as a user reads them, in a small design that stands for the
user's case. In ``synth/oltherm_paths.v`` a flip-flop launches data over 1 mm of Metal2 (net
``launch_q``) into a latch that an input port holds open, and the latch drives a capture flip-flop
over 0.5 mm (``latch_q``). The clock gate sg13g2_lgcp_1 is instantiated in the RTL, because Yosys
cannot infer it, and it clocks a bank flip-flop whose output runs 0.5 mm (``gated_q``) to a capture
flip-flop on the plain clock. The flip-flops have an asynchronous active-low reset, so that
``dfflibmap`` maps them to the library's flip-flops with a clear.

A library holds only the cells whose models pass, and Yosys maps differently with each set, so the
design has a variant for each set of state groups (``synth/variants.toml``):

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - library holds
     - latch of the variant
     - held open by
   * - sg13g2_dlhq_1
     - high enable
     - ``latch_en`` at 1
   * - sg13g2_dllrq_1 alone
     - low enable with the reset
     - ``latch_en_n`` at 0
   * - no latch
     - none, ``launch_q`` runs to the capture flip-flop
     - none

Each of these comes with and without the gated bank, which needs sg13g2_lgcp_1. ``oltherm map``
reads the state group of every cell from the library, picks the variant and runs Yosys (``proc``,
``techmap``, ``dfflibmap``, ``write_verilog -noattr``) into ``build/synth/CORNER.v``. A library
without a usable flip-flop is an error. ``oltherm check mapping`` fails on an instance that is no cell
of its library, on an ``assign`` of an expression, on counts of flip-flops, latches and clock gates
other than the variant's, and on any Yosys warning but the variant's inferred latches, which the
variant names by signal. With all six cells Yosys maps every flip-flop to sg13g2_dfrbpq_2.

``oltherm spef`` writes ``build/synth/CORNER.spef`` from ``synth/wires.toml``. A wire is a chain of
pi segments of at most 50 um from its net's driver pin to its load pin. The resistance per um is
RPERSQ over the layer's minimum width and the capacitance per um is CPERSQDIST times the width plus
EDGECAPACITANCE for both edges, all from the kit's technology LEF. For 1 mm of Metal2 (0.20 um) this
gives 515 Ohm and 93.0 fF. The kit gives no temperature coefficient for its metals, so the wires are
the same at every corner.

``oltherm sta`` runs ``sta/paths.tcl`` in OpenSTA with the corner's library, netlist, SPEF and
``sta/paths.sdc``. The SDC propagates the clock with the clock port's input transition of 0.1 ns,
because an ideal clock reaches the registers with no slew and leaves the clock gate off every path.
It holds the reset, the clock gate's GATE and the latch's enable with ``set_case_analysis``. For
each path, named by its RTL nets, the script reports the arrival at every pin with the clock network
expanded, for rising and for falling data at the path's end, and the wire capacitance of every wired
net. It writes the corner's SDF, and a fresh OpenSTA run reads the SDF in place of the SPEF and
reports the same paths. A warning or error from OpenSTA, or a missing report, fails the stage.

``oltherm check paths`` renders the mapped netlist at transistor level. Every instance becomes the
kit's subcircuit, every SPEF net its own resistors and capacitors, and the clock is a ramp of the
SDC's slew. The reset is released first, the first clock edge launches rising data and the second
falling data. One fresh ``ngspice -b`` run a corner, with a time step of at most 2 ps, gives each
pin's 50 % crossing after the launching edge, from the clock port's own crossing. The path end of
each OpenSTA report, from the SPEF and from the SDF, may be off by at most 10 %, and every stage's
error is reported beside it. The check also
holds the wire capacitance that OpenSTA read against the wire model within 1 %, which catches a
SPEF whose unit header is wrong, since OpenSTA and the direct run both read the same SPEF. It writes
``build/checks/paths.json`` and ``build/reports/paths.md``.

In the full run at 29e4b3c (``make full``, ``reports/paths.md``) every path end of both reports lay
within 1.92 % of its direct run, the farthest being the gated path with falling data at tt_ztc_125C,
and the SDF's arrivals were the SPEF's within 0.01 ps. The clock gate's CLK to GCLK stage came out
about 3 % long at every corner, and no cell arc of the paths was off by more than 3.3 % (that stage
at tt_1p50V_125C). The largest stage error was the 1 mm wire, which OpenSTA, reducing the ladder to
a pi model with an Elmore delay, puts up to 6.2 % (1.6 ps) short of the direct run at 1.5 V.

Kit histograms
~~~~~~~~~~~~~~

``signoff run`` compares our tables with the kit's only where the kit ships a library at the same
process, voltage and temperature, which of our corners are tt_1p20V_25C and tt_1p50V_25C, and writes
``models/reference.CORNER.csv`` for those. ``oltherm report --kit`` runs after it. It takes the
compared corners from the reference items of ``report.json``, requires a CSV for exactly those, and
draws an error histogram for each arc of each (``build/reports/kit/``), with each arc's median and
worst error in ``build/reports/kit.md``. The other corners are listed there as not compared. The
corner's median of the absolute error must equal signoff's figure within the rounding of the CSV's
printed digits, so that our figure and signoff's cannot drift apart. Constraint rows form a group of
their own, whose median is held to signoff's constraint figure in the same way.

The extracted corners come from their own configurations (``oltherm_pex`` and
``oltherm_pex_full``), so ``oltherm report --kit`` reads several signoff folders at once. Each corner
of the run must be compared or noted by exactly one of them. Beside the sections of each corner,
``kit.md`` sets each plain corner next to its extracted twin, with each arc's signed median and
worst error on both netlists.

Extracted netlists
------------------

The kit ships each cell's layout, and ``signoff extract`` turns it into a flat netlist with the
capacitance of every wire. It extracts the layout with Magic (``extract no resistance``,
``ext2spice cthresh 0``), compares the result with the kit's netlist in netgen, and writes
``build/extracted/CELL.spice`` in the schematic's port order and with its net names. The wires come
out as capacitors to the supplies and between nets, and no resistor is written, so the extracted
netlist has the same nodes as the plain one.

``oltherm extract`` runs it for the cells of the run and checks each file against the kit's plain
netlist before any bench includes it. The subcircuit must have the cell's name and the kit's port
order, and the total gate width of each device model on each gate net must agree within 1 %. The
kit's ``w`` is the width of all fingers together (its model gives each of ``ng`` fingers
``w/ng``), so the total is ``w`` times ``m``. The extraction writes each finger as a device of its
own: the plain output stage of sg13g2_dfrbpq_2 is ``w=1.48u ng=2``, and the extracted one two
devices of 0.74 um, which is why devices are not counted (34 device lines against 32). Net names
are compared without regard to case, since the kit writes ``Db`` where the extraction writes
``db``.

A corner carries its netlist. At tt_1p20V_25C_pex and tt_1p50V_25C_pex a bench includes the cell's
extracted file by its absolute path in place of ``sg13g2_stdcell.spice``, and the cache key follows
the file through the bench's include closure. The extracted devices set ``pre_layout=0``. With the
kit's default of 1, which the plain netlist takes, the model adds an estimate of the overlap and
fringe capacitance that an extraction is meant to bring instead. So the two netlists differ both by
the wires and by that estimate, and a cell can come out faster or slower on its layout.

The full run at commit ff9817f (``make full`` on 6 cores) gave these differences of the extracted
tables from the plain ones, over every entry of the six cells' tables at 25 C.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - quantity, 1.2 V
     - median (%)
     - 10th to 90th percentile (%)
     - largest moves
   * - delay
     - +1.1
     - -3.8 to +5.6
     - sg13g2_dlhq_1 GATE to Q fall +10.2 (median), up to +16.1; sg13g2_dfrbp_1 CLK to Q rise -4.6,
       down to -11.4; sg13g2_lgcp_1 CLK to GCLK -6.4 and -5.4
   * - transition
     - +0.5
     - 0.0 to +4.5
     - at the smallest loads only, where the wire capacitance is a large part of the load
   * - pin capacitance (19 input pins, rising edge)
     - -1.8
     - -15.3 to +49.4 (all pins)
     - RESET_B of both reset flip-flops +48 % and +49 % (3.93 fF to 5.84 fF and 5.88 fF), SET_B of
       sg13g2_sdfbbp_1 +39 %, CLK of sg13g2_lgcp_1 -15 %

At 1.5 V the delay's median is +0.8 % and the pin capacitance's -3.0 %, with the same cells at the
ends. The flip-flops' clock-to-Q rise gets faster on the layout and the latch's gate-to-Q slower,
so no single factor would turn a plain table into an extracted one.

Each cell's own supply is also bisected on its extracted netlist in a run over every built cell
(``oltherm ztc --cells``), and ``oltherm check found-supply`` reruns it at 25 C and 125 C in fresh
``ngspice -b`` decks on the same file. The shared supply and the found-supply corners stay on the
plain netlists. The full run at ff9817f gave:

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - own supply (V)
     - dfrbp_1
     - dfrbpq_2
     - sdfbbp_1
     - dlhq_1
     - dllrq_1
     - lgcp_1
   * - plain netlist
     - 1.1869
     - 1.1773
     - 1.1363
     - 1.1445
     - 1.1582
     - 1.1910
   * - extracted netlist
     - 1.1896
     - 1.1855
     - 1.1445
     - 1.1350
     - 1.1691
     - 1.2293
   * - shift (mV)
     - +2.7
     - +8.2
     - +8.2
     - -9.6
     - +10.9
     - +38.3

The layout moves five cells' supplies by about 10 mV at most, and the clock gate's by 38 mV, so on
its layout the clock gate sits further from the shared 1.16 V than any cell does on its plain
netlist. At 1.16 V the clock gate's extracted netlist fails the 1 %, with delay falling as
temperature rises, while the shared supply and its corners stay on the plain netlists.
``reports/cells.md`` gives both supplies with the bisection's change at each. The direct
runs of ``oltherm check found-supply`` on the extracted netlists gave changes of -0.03 % to -0.08 %
there.

``signoff run`` compares both extracted corners with the kit's typical tables under the 10 % bound
of the specification. In the same run the median of the absolute error over every delay and slew
entry was 1.213 % at tt_1p20V_25C_pex and 1.240 % at tt_1p50V_25C_pex, against 1.784 % and 1.685 %
on the plain netlists, so the kit's typical tables lie nearer to our extracted libraries than to our
plain ones. The signed medians moved from -1.53 % and -1.35 % (plain) to -0.56 % and -0.64 %
(extracted). Since each side state is written apart (``make full`` at 5850290), the figures are
1.292 % and 1.328 % extracted against 1.987 % and 1.892 % plain (see Side states), and with the time
step of "Time step" (``make full`` at 4d9f937) 1.424 % and 1.450 % against 2.258 % and 2.022 %.
``reports/kit.md`` gives each arc's median and worst error on both netlists side by side.
