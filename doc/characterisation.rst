Characterisation
================

``imprintflops char`` characterises each cell with logic at every corner of
the limits file, on ``build/extracted/CELL.spice``, the netlist that
``signoff extract`` writes (``make extract``). The models are the kit's
combined library.

Sessions
--------

Each worker is a process with one ngspice session per corner, loaded through
libngspice, and one run folder, ``build/char/run/worker-PID``. Loading the
models takes about 7 s, so the session stays open and each run changes only
the sources and the load with ``alter``. ngspice runs one thread. There are as
many workers as the cores the process may use.

Every run is a transient with a 10 ps step limit. On the CLK to Q bench of
ifl_sdfq_1 at tt, a 1 ps limit gave delays within 0.2 ps of it and took ten
times as long.

Definitions
-----------

We follow the hs library, and the waveform that ``signoff`` simulates again.

- Every input edge is a straight ramp. A slew is the time from 20 % to 80 %
  of the supply, so the whole ramp takes the slew over 0.6.
- Delays run from the input's 50 % to the output's 50 %. Slews run from 20 %
  to 80 %.
- VPWR and VPB share one source, VGND and VNB the ground.
- Supply energy is the integral of the supply's power over a window that
  holds one edge and its settling. Internal energy is that, less the leakage
  power over the window and, where Q rises, the load's C VDD².
- Leakage is the supply power after the cell has settled.

Tables
------

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - table
     - index 1
     - index 2
   * - CLK to Q delay, slew, energy
     - CLK slew 0.01, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5 ns
     - Q load 0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16 pF
   * - setup and hold
     - data slew 0.05, 0.2, 0.8 ns
     - CLK slew 0.05, 0.2, 0.8 ns
   * - input energy
     - input slew as CLK above
     -

The stated point of the limits file, CLK slew 50 ps and 5 fF on Q, is a point
of the delay table, and data and CLK slews of 50 ps are a point of the
constraint tables. The Verilog model's ``specify`` block takes its numbers
there, and its ``$width`` checks on CLK take the two pulse widths. Yosys cannot
read ``$width``, so the model hides those two lines from it with
```ifndef YOSYS``. Icarus Verilog reads them.

CLK to Q
   One run stores 0, then clocks in a 1 and a 0, and gives both delays, both
   slews and both energies. Each point runs in four side states, SCE low with
   SCD at 0 and 1, and SCE high with D at 0 and 1. The Liberty has no ``when``
   on the arc, so each figure is the greatest over the four.

Setup and hold
   A constraint is the offset between the data pin's 50 % and CLK's 50 % at
   which CLK to Q has grown by 10 % over the same run with the data edge 2 ns
   away. We search each table point by secant steps inside a bracket, seeded
   from the point before it in the table, and stop within 0.05 % of push-out
   or 0.5 ps. A trial in which Q does not reach its new level counts as past
   the limit. D is searched with SCE low and SCD with SCE high, the other data pin
   at Q's old level. SCE is searched storing each level, with D and SCD
   apart, and the Liberty takes the greater of the two.

Pulse width
   The least CLK high and CLK low pulse, at CLK slew 50 ps, for which CLK to
   Q has grown by no more than 10 %, found the same way for Q rising and for
   Q falling. The Liberty gives the greater of the two as one value, which
   holds at this slew only. Slower CLK edges need wider pulses, and at a CLK
   slew of 0.8 ns a CLK pulse of the listed width fails to capture.

Pin capacitance and input energy
   Each input rises and falls once at each slew of the table with the other
   inputs low and Q at 0, so that Q does not switch. Capacitance is the
   charge drawn from the input's source over the swing, at 50 ps.

Leakage
   Every one of the 16 input states, each with Q stored at 0 and at 1. The
   Liberty gives each input state the mean of its two stored levels, as the
   hs library has no stored level in its ``when``.

Run count
---------

We count the runs of one corner of ifl_sdfq_1 before writing the searches.
A search has a cap of 12 trials a table point, and fails when it has not
converged by then.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - part
     - runs
     - expected
   * - CLK to Q, 49 points in 4 side states
     - 196
     - 196
   * - setup and hold, 16 searches of 9 points, a reference and up to 12
       trials each
     - at most 1,872
     - about 720
   * - pulse width, 4 searches
     - at most 68
     - about 32
   * - pin capacitance and input energy, 4 pins at 7 slews
     - 28
     - 28
   * - leakage, 16 states at 2 stored levels
     - 32
     - 32
   * - in all
     - at most 2,196
     - about 1,010

A run of the CLK to Q bench took 0.3 s in an open session at tt, so a corner
should take about 5 minutes on one core, and both corners about 5 minutes on
two. The measured figures are in the next section.

Measured
--------

``taskset -c 0,1 make char`` on the code of commit 7e35856, both corners
with two workers, took 375 s. In the CI run of commit 5ca0185, on a clean
clone pinned to two cores, the same runs took 415 s.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - part
     - tt_025C_1v80
     - ss_100C_1v60
   * - CLK to Q
     - 196
     - 196
   * - setup and hold
     - 1,088
     - 1,053
   * - pulse width
     - 35
     - 38
   * - pin capacitance and input energy
     - 28
     - 28
   * - leakage
     - 32
     - 32
   * - in all
     - 1,379
     - 1,347

The constraint searches took 7.5 runs a table point with the reference, not
the 5 we counted. The first point of each table starts from a fixed guess
and needs three or four trials to bracket the limit, and the push-out rises
steeply near the limit, so the false-position steps close in slowly. The
first trial of the searches took 12 at one first point, so the code caps a search
at 16 trials, not 12, and a corner can take at most 2,772 runs. A corner
takes about 3 minutes of a core, inside the characterisation line of the CI
budget.

Checks of the results
---------------------

- ``signoff run`` simulates the tables again at its own points and passes
  logic, liberty and arcs at both corners. In the CI run of commit 6cf2613
  its arcs check found the four delays it drew within 0.5 ps of its own
  ngspice runs and the four slews within 0.9 ps, and the cell working at each
  setup, hold and pulse width and disturbed 30 % short of it.
- ``tests/test_char_checks.py`` holds one table point (CLK slew 0.2 ns,
  0.04 pF) within 1 % of a separate deck with a 1 ps step. It checks that the
  internal energy leaves out the load, and holds two energies within 35 % of
  hand calculations, VDD² over the capacitance of the nodes that switch. The
  table gives them at tt. The note Characterisation checks gives the hand
  calculation of the CLK capacitance.
- The note Comparison with sky130hs sets the figures beside
  sky130_fd_sc_hs__sdfxtp_1's.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - energy at CLK slew 10 ps and 1 fF
     - measured
     - hand calculation
   * - CLK rise and fall, Q holding
     - 42.7 fJ
     - 42.8 fJ, over clk_n and clk_p
   * - two Q toggles beyond two CLK rises
     - 41.8 fJ
     - 33.9 fJ, over slave, slave_n and Q

Other netlists
--------------

The same measurements run on another netlist of the same function with
``--netlist PATH`` and ``--subcircuit NAME``, and ``--results DIR`` writes
``DIR/CORNER/NAME.json`` and the run folders in place of ``build/char``. The
subcircuit must have the cell's ports, in any order. ``make kit`` uses this
for the kit's sky130_fd_sc_hs__sdfxtp_1, which the note Comparison with
sky130hs sets beside ours. No Liberty is written from those results.
