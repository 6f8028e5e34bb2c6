Sizing of ifl_sdfq_1
====================

We size the devices on the CLK to Q path of ifl_sdfq_1 in two steps. A
topology study on rewired copies of the extracted cell picks the path, and
``imprintflops size sdfq`` then draws, extracts and simulates the chosen
topology at a grid of widths and commits the widths the rule keeps in
``cells/sdfq/sizing.toml``. Both the schematic and the stick read that file.

Every figure here comes from the kit_sdfq_1 bench's deck form at the stated
point (CLK slew 50 ps, 5 fF on Q), at tt_025C_1v80 and ss_100C_1v60, with
sky130_fd_sc_hs__sdfxtp_1 extracted by our Magic script in the same deck. The
CLK to Q ratio is the worse of our two delays over the worse of the kit's, the
energy ratio the mean over the rising and falling cycles of our supply energy
over the kit's. Skew is the time from clk_n falling to clk_p rising, and
imbalance the difference of tpLH and tpHL over their mean.

Rule
----

``imprintflops/choice.py`` keeps a candidate in two steps.

* A candidate is eligible when its imbalance is at most the balance limit less
  a margin of 1 point (4 %) at both corners and its CLK capacitance is within
  the limit at both corners.
* If any eligible candidate is no slower and uses no more energy than the kit
  at both corners, we keep the one among those with the least worst-corner
  skew.
* Otherwise we take each candidate's worse ratio (delay or energy, at the
  worse corner) and keep, among those within 0.02 of the least, the one with
  the least worst-corner skew. The shortfall stays in ``signoff/pending``.

Sizing fails when the kit's netlist cannot be built, when a corner or figure
is missing and when a figure is not a number. ``tests/test_choice.py`` holds
each step with unequal candidates in both orders.

Topology study
--------------

``cells/sdfq/topology_study.py`` rewires the extraction of the five-stage cell
of commit 334095e and scales its widths, with the wiring kept, over a grid of
k1 (first clock inverter) at 1, 1.3 and 1.75 times, k2 (second clock
inverter), m (master inverter) and s (slave gate and inverter) at 1, 1.3 and 2
times, and o (output stage) at 1 and 1.3 times. That is 162 points a topology,
648 in all, in decks of 16 candidates and the kit at each corner. The run of
commit 334095e took 14 minutes on five cores (68 minutes of CPU).

* five stage, the drawn cell.
* slave q, Q from the slave node through the output inverter, with an
  inverter between the scan mux and the master gate to keep Q equal to D.
  The slave inverter then drives only the slave feedback.
* clk direct, CLK on the slave gate's nfet, which then opens after no clock
  inverter.
* slave q clk direct, both.

=================== ========= ====================================== ====================== ==================== =============== =================== ==============
topology            eligible  chosen factors                         CLK to Q ratio tt / ss energy ratio tt / ss skew ps tt / ss imbalance % tt / ss CLK fF tt / ss
=================== ========= ====================================== ====================== ==================== =============== =================== ==============
five stage          44 of 162 k1=1.3 k2=2 m=2 s=2 o=1                1.141 / 1.126          1.160 / 1.157        50.6 / 72.6     1.70 / 0.10         2.55 / 2.51
slave q             26 of 162 k1=1.3 k2=1 m=2 s=1.3 o=1.3            1.113 / 1.103          1.079 / 1.077        74.1 / 107.1    0.90 / 0.63         2.55 / 2.51
clk direct          0 of 162  none eligible
slave q clk direct  0 of 162  none eligible
all                 70 of 648 k1=1.3 k2=1 m=2 s=1.3 o=1.3 (slave q)  1.113 / 1.103          1.079 / 1.077        74.1 / 107.1    0.90 / 0.63         2.55 / 2.51
=================== ========= ====================================== ====================== ==================== =============== =================== ==============

No point of the study reaches the kit on both ratios, so the fallback decides
in every row. CLK on the slave's nfet gate makes the slave open early on one
edge only. Its imbalance is 14.6 % at best alone and 18.8 % combined with slave
q, against the 5 % limit, though slave q clk direct at base widths has a CLK to
Q ratio of 0.970 at tt. The rule picks slave q over all 648 points.

Drawn topology
--------------

The schematic takes Q from the slave node. The data inverter (din_n, din_p)
sits between the scan mux output mux_b and the master gate, whose input is now
mux_o, and the output stage takes its gate from the slave node, so the slave
inverter drives only the slave feedback. The stick puts the data inverter at
the end of the mux piece and the output stage beside the slave inverter,
since both take their gate from the slave node.

The cell is 26 sites wide, two more than the five-stage cell, because of the
data inverter's column and the doubled breaks on both sides of the clock
inverters. We ran ``imprintflops draw --search`` on thirteen other sticks of
22 to 26 sites at base widths, with the pieces in other orders or with fewer
breaks. Together they routed for 1 of the 85 seeds tried. The same stick with a
single break before the clock inverters (25 sites) routed for none of seeds 1
to 4. The committed stick routed for 5 of seeds 1 to 6 at base widths and for 3
of seeds 1 to 4 with every sized device at its widest.
