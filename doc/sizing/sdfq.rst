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
in every row. CLK on the slave's nfet gate opens that nfet one inverter before
the pfet, and the two Q edges part. The least worst-corner imbalance is 14.6 %
alone and 18.8 % combined with slave q, against the 5 % limit, though slave q
clk direct at base widths has a CLK to Q ratio of 0.970 at tt. The rule picks slave q over all 648 points.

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

Drawn search
------------

``imprintflops size sdfq`` writes each candidate's ``sizing.toml``, schematic
and stick check in a root of its own, draws it, tries the committed seed and
then seeds 1 to 6 until one routes, and runs ``signoff extract``. All drawn
candidates then go into one deck a corner beside the kit's flop, and the rule
keeps one. Each of the five groups of the shared architecture, Sizing, takes
two levels, the minimum and 1.3 times it, which fills the strip.

============= ============================== ============================
group         devices                        widths n / p in um
============= ============================== ============================
k1            clk_n1, clk_p1                 0.42 / 0.64, 0.55 / 0.84
k2            clk_n2, clk_p2                 0.42 / 0.64, 0.55 / 0.84
m             mst_n, mst_p                   0.42 / 0.64, 0.55 / 0.84
s             tgs_n, tgs_p, slv_n, slv_p     0.42 / 0.64, 0.55 / 0.84
o             out_n, out_p (two fingers)     0.84 / 1.12, 1.10 / 1.46
============= ============================== ============================

The first run, on commit 112b023, gave the slave gate's pfet nfet widths. All
31 drawn candidates then missed the balance margin, at 5.1 to 18.0 % with
tpHL the slower edge in each, because the slave node now drives the output
stage and only that pfet lifts it. The run of commit 7ba8b36, with the grid
above, drew 18 of the 32 candidates. The other 14, among them 13 of the 16
with s at 1.3, routed for no seed of 1 to 6. It took 2,613 s on eight
workers.

====================================== ==== ====================== ==================== =============== =================== ==============
candidate                              seed CLK to Q ratio tt / ss energy ratio tt / ss skew ps tt / ss imbalance % tt / ss CLK fF tt / ss
====================================== ==== ====================== ==================== =============== =================== ==============
k1=1 k2=1 m=1 s=1 o=1                  1    1.294 / 1.357          1.020 / 1.016        78.7 / 117.0    5.56 / 5.68         2.16 / 2.13
k1=1 k2=1 m=1 s=1 o=1.3                2    1.290 / 1.341          1.036 / 1.032        76.4 / 114.0    1.01 / 1.85         2.18 / 2.14
k1=1 k2=1 m=1 s=1.3 o=1                4    1.280 / 1.321          1.038 / 1.034        79.2 / 117.3    7.49 / 6.31         2.17 / 2.14
k1=1 k2=1 m=1.3 s=1 o=1                2    1.260 / 1.315          1.018 / 1.014        76.2 / 113.4    6.54 / 6.52         2.14 / 2.11
k1=1 k2=1 m=1.3 s=1 o=1.3              3    1.254 / 1.308          1.048 / 1.044        77.8 / 115.8    4.33 / 6.68         2.18 / 2.14
k1=1 k2=1.3 m=1 s=1 o=1.3              1    1.288 / 1.325          1.060 / 1.054        65.9 / 97.4     5.10 / 2.91         2.19 / 2.16
k1=1 k2=1.3 m=1 s=1.3 o=1              4    1.232 / 1.273          1.061 / 1.057        68.9 / 101.4    1.63 / 0.17         2.14 / 2.11
k1=1 k2=1.3 m=1.3 s=1 o=1              2    1.208 / 1.260          1.038 / 1.034        66.5 / 98.3     2.50 / 2.13         2.09 / 2.06
k1=1 k2=1.3 m=1.3 s=1 o=1.3            1    1.223 / 1.253          1.059 / 1.054        64.7 / 95.8     3.41 / 1.58         2.16 / 2.13
k1=1.3 k2=1 m=1 s=1 o=1                2    1.230 / 1.265          1.021 / 1.019        71.9 / 104.2    5.24 / 5.52         2.52 / 2.48
k1=1.3 k2=1 m=1 s=1 o=1.3              3    1.215 / 1.242          1.044 / 1.041        71.0 / 103.1    0.55 / 2.39         2.54 / 2.50
k1=1.3 k2=1 m=1.3 s=1 o=1              2    1.197 / 1.221          1.027 / 1.025        71.9 / 104.3    8.09 / 8.19         2.49 / 2.45
k1=1.3 k2=1 m=1.3 s=1 o=1.3            3    1.169 / 1.191          1.045 / 1.043        70.1 / 101.9    2.39 / 5.00         2.57 / 2.54
k1=1.3 k2=1.3 m=1 s=1 o=1              1    1.187 / 1.224          1.040 / 1.036        61.0 / 87.6     0.90 / 1.05         2.57 / 2.53
k1=1.3 k2=1.3 m=1 s=1 o=1.3            1    1.224 / 1.230          1.063 / 1.059        61.1 / 87.9     5.09 / 2.86         2.52 / 2.48
k1=1.3 k2=1.3 m=1.3 s=1 o=1            2    1.145 / 1.167          1.053 / 1.050        62.1 / 89.2     2.81 / 2.47         2.48 / 2.44
k1=1.3 k2=1.3 m=1.3 s=1 o=1.3 (chosen) 1    1.153 / 1.153          1.079 / 1.076        61.9 / 88.9     1.73 / 0.33         2.50 / 2.46
k1=1.3 k2=1.3 m=1.3 s=1.3 o=1          2    1.146 / 1.145          1.096 / 1.093        66.2 / 94.8     7.00 / 5.27         2.54 / 2.50
====================================== ==== ====================== ==================== =============== =================== ==============

No candidate reaches the kit. The least worse ratio among the eligible is
1.153. Two candidates lie within 0.02 of it, and k1=1.3 k2=1.3 m=1.3 s=1
o=1.3 has the less worst-corner skew, 88.9 against 89.2 ps. The one with s at
1.3 has a smaller worse ratio, 1.146, but misses the balance margin at 7.00 %
at tt.

Chosen point
------------

=================== ================= ================ ================= ================
figure              tt ifl_sdfq_1     tt sdfxtp_1      ss ifl_sdfq_1     ss sdfxtp_1
=================== ================= ================ ================= ================
CLK to Q tpLH (ps)  233.1             198.2            351.7             291.1
CLK to Q tpHL (ps)  237.2             205.8            350.5             305.0
CLK to Q ratio      1.153                              1.153
energy ratio        1.079                              1.076
clock skew (ps)     61.9                               88.9
imbalance (%)       1.73                               0.33
CLK (fF)            2.50              2.94             2.46              2.90
=================== ================= ================ ================= ================

The shortfall of 15 % on CLK to Q and 8 % on energy stays in
``signoff/pending``. The study's choice had the master inverter at twice the
minimum, which needs two fingers and a stick of more columns, and gave 1.113
and 1.079 on the rewired extraction.

Neighbour test
--------------

CI draws only the committed point. ``make neighbours`` builds its nearest
neighbours, one level down or up in each group, as width-scaled copies of the
build's extraction (w, ad, as and the perimeters scaled, wiring kept), runs
them with it and the kit's flop in one deck a corner, and fails if a neighbour
wins by the rule. It also runs the committed point alone in the kit_sdfq_1
bench and fails if its tpLH or tpHL there differs from the size deck's by more
than 0.5 ps.

=========== ====================== ==================== =============== =================== ==============
candidate   CLK to Q ratio tt / ss energy ratio tt / ss skew ps tt / ss imbalance % tt / ss CLK fF tt / ss
=========== ====================== ==================== =============== =================== ==============
chosen      1.153 / 1.153          1.079 / 1.076        61.9 / 88.9     1.73 / 0.33         2.50 / 2.46
k1 down     1.217 / 1.246          1.069 / 1.064        66.3 / 98.0     1.85 / 0.08         2.07 / 2.04
k2 down     1.183 / 1.205          1.058 / 1.055        71.8 / 104.2    3.49 / 6.12         2.50 / 2.46
m down      1.227 / 1.233          1.068 / 1.065        61.7 / 88.7     5.08 / 2.81         2.50 / 2.46
o down      1.149 / 1.171          1.059 / 1.056        61.9 / 89.0     2.13 / 1.86         2.50 / 2.46
s up        1.115 / 1.112          1.108 / 1.105        63.1 / 90.6     0.48 / 1.32         2.50 / 2.46
=========== ====================== ==================== =============== =================== ==============

``make neighbours`` on commit 89889dc gave these figures in 46 s on two cores
(``taskset -c 0,1``), against the 2 minutes of the shared architecture, CI
budget. The scaled s up wins, at a worse
ratio of 1.115, more than 0.02 under the committed point's 1.153. Drawn, that
point routed for no seed of 1 to 6 in the size run and of 7 to 12 in a search
afterwards, so the drawn search never weighed it. The test stays in as a listed
miss (``signoff/pending``). The committed point's CLK to Q was the same in both
decks to the last printed digit, 233.15 / 237.22 ps at tt and 351.68 / 350.51
ps at ss.
