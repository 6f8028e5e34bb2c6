Characterisation checks
=======================

ifl_sdfq_1 is measured on the netlist that ``signoff extract`` writes, at one
stated point at each corner of the limits file, and beside the kit's
sky130_fd_sc_hs__sdfxtp_1 in one deck. This note gives the benches, how the
kit's cell gets a netlist that is fair to compare, and the hand check of the
CLK capacitance.

The stated point
----------------

``imprintflops.clkq`` writes every deck of the point, so that both benches and
the tests share one stimulus.

- CLK is a straight ramp of 50 ps from 20 to 80 %, and Q carries 5 fF
- SCE and SCD are held low, VPB is at VDD and VNB at 0
- five clock cycles of 4 ns. D changes a tenth into a cycle, CLK rises at
  four tenths and falls at eight tenths, so that each cycle's supply energy is
  complete within it
- the first cycle sets Q low, the second raises it, the third holds it high,
  the fourth lowers it and the fifth holds it low

Benches
-------

``benches/clkq_ifl_sdfq_1.sp`` is a ``signoff`` deck that
``python -m imprintflops.clkq`` writes.

================= =========================================================
figure            measured
================= =========================================================
``tplh_ps``       CLK rise at 50 % to Q rise at 50 %, second cycle
``tphl_ps``       the same to Q fall, fourth cycle
``imbalance_pct`` abs(tplh - tphl) over their mean
``clock_skew_ps`` clk_n falling through 50 % to clk_p rising through 50 %,
                  at the CLK rise of the second cycle
``clk_cap_ff``    charge from the CLK source over VDD, mean of the rise and
                  the fall of the fifth cycle
================= =========================================================

``benches/kit_sdfq_1.py`` is a ``signoff`` command. At each corner it extracts
sdfxtp_1 from the platform GDS and runs both cells in one deck on
``$SIGNOFF_HEADER``. It prints each cell's delays and the supply energy of the
rising, falling and both holding cycles, then ``clkq_ratio`` (the worse of our
two delays over the worse of the kit's) and ``energy_ratio`` (the mean over
the rising and falling cycles of our energy over the kit's). It fails when Q
does not end a cycle within 10 % of the rail it should reach.

The kit's netlist
-----------------

The machine has no hs netlist, so ``imprintflops/magic/extract.tcl`` extracts
the kit's cell: the cell flattened, every capacitance kept with no threshold,
and the ports in a stated order. The kit's port order comes from the sky130hs
tt Liberty, inputs then pg_pins then outputs, each in the file's order
(CLK D SCD SCE VGND VNB VPB VPWR Q). The kit's nfet_01v8_lvt devices stay as
Magic extracts them. ``tests/test_extract_script.py`` runs the script on our
own layout and holds it to ``signoff extract``: the same devices on the same
nets, total capacitance within 1 %, and CLK to Q within 0.5 ps in one deck.
On ifl_sdfq_1 both give 34 devices, 18.56 fF, and equal delays to the last
printed digit.

CLK capacitance from the gate areas
-----------------------------------

We estimate the CLK pin capacitance from the two gates on CLK, the
0.55 x 0.15 um nfet and the 0.84 x 0.15 um pfet of the clock inverter, with
Cox from the oxide thickness of their model bins at tt, the overlap per width
on both sides (cgso plus cgdo), and the wiring on CLK in signoff's extraction.
``tests/test_clk_cap.py`` gives each part. Together they make 2.611 fF against
2.499 fF from the bench at tt, 4.5 % apart, in the run of the test on commit
4d7ef7f. The estimate leaves out the Miller charge of clk_n swinging against
CLK and the part of the swing in which each channel is off, which the bench
includes. The test holds the two within 25 %, which a factor of two in either
would break.

Results
-------

The figures of the shipped cell are in the note Comparison with sky130hs,
section Same bench.
