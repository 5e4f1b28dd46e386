Method
======

This note describes how oltherm measures one point of a cell table and an input pin capacitance.
A point is a supply, a temperature, an input slew and a load. Each point is one transient run in
a libngspice session, and a cell's tables at a corner hold one point for each slew and load of
the index described under Tables.

Benches
-------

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

The CLK to Q and CLK to Q_N arcs are written as ``rising_edge`` and ``non_unate``, and so is the
GATE to Q arc of the latch. The D to Q arc of the open latch is ``combinational`` and
``positive_unate``. Where an arc can be measured under several side states, each has its own bench,
and for every table entry and output edge the slowest delay is written together with its own
transition. Each arc of the two cells built so far has one bench.

Ramps and loads
~~~~~~~~~~~~~~~

Every input edge is a straight ramp. Its rail-to-rail time is::

   ramp = slew * derate / (upper - lower slew threshold)

with the slew thresholds and the slew derate read from the header of the kit's typical Liberty. The
kit gives 20 % and 80 % and a derate of 1, so the ramp is slew / 0.6. The measured edges ramp at the
table's slew, and every other edge ramps at the reference slew of 0.1 ns.

The load is an ideal capacitor on the bench's own output. The other output of sg13g2_dfrbp_1 (Q_N
while Q is measured, and Q while Q_N is measured) is left open, because the load index of each
Liberty table is the load on its own pin.

Gaps and settling
~~~~~~~~~~~~~~~~~

The gaps come from a rough estimate of the point's own delay d and output transition t, because
delay grows about threefold from 1.5 V at 125 C to 0.8 V at -40 C. With VDD in volts, the
temperature T in degrees Celsius, the slew in ns and the load in pF, the estimate is::

   s = (1.2 / VDD)^2 * (1 + 0.002 * abs(T - 25))
   d = s * (0.2 ns + 0.35 * slew + 3 ns * load)
   t = s * (12 ps + 4 ns * load)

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
~~~~~~~~~~

Each bench carries ``.option method=gear``, because trapezoidal integration aborted with "timestep
too small" at the end corners of slow ramps under steps of 1.5 ps to 2 ps. The transient step is a
tenth of the estimated output transition, clamped to 1.5 ps to 50 ps, so that linear interpolation
between time points finds the crossings.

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
~~~~~~~~~~~~~~~~~~~~

The delay runs from the input's crossing of its delay threshold to the output's crossing of its
delay threshold, both 50 % of VDD in the kit's header. The transition is the time between the
output's 20 % and 80 % crossings, divided by the slew derate. Crossings are interpolated linearly
between the simulator's time points. Every delay and transition must be a positive number, or the
table is not written.

Pin capacitance
---------------

Each input pin has a bench in which the pin alone rises and then falls at the reference slew, while
the other inputs hold fixed levels and every output is open.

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

For each edge we integrate the current of the voltage source that drives the pin, from the start of
that edge to the start of the next one (or to the stop time after the last). The charge it delivers,
divided by VDD, is the pin's rise or fall capacitance. Liberty gets ``rise_capacitance``,
``fall_capacitance`` and their mean as ``capacitance``, measured at every corner.

Tables
------

The delay and transition tables hold every entry of the kit's 7 by 7 slew and load index
(``TIMING_DELAY_7x7ds1``, 0.0186 ns to 2.5074 ns and 0.001 pF to 0.3 pF), so that a comparison with
the kit covers every entry. Two loads, 5 fF and 12 fF, are added between the kit's first two,
because the output transition bends there. On the kit's index alone, linear interpolation put the
CLK to Q_N fall of sg13g2_dfrbp_1 at 1.5 V, 25 C and 12.2 fF 7 % below ngspice. Each bench is run
at every point of the index at each corner, and the Liberty writer gives the same index to a
template of its own.

Unseen delay points
-------------------

The delay tables are to be held against direct ngspice runs at points that no table saw. OpenSTA and
other timing tools read a Liberty table by bilinear interpolation between its entries, so the slew
and load tables must be checked the same way, bilinear between the written Liberty entries. The same
bilinear error also chooses where points are added to the index. The tables over VDD and
temperature, which only our own code reads, stay cubic in both axes.
