* CLK to Q of ifl_sdfq_1 at one table point, apart from imprintflops char
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
.param vdd={vdd} slew={slew}n full={{slew/0.6}} load={load}p

vsupply vdd 0 {{vdd}}
vsce sce 0 0
vscd scd 0 0
* D rises at 5 ns and falls at 15 ns, CLK rises at 2, 10 and 18 ns.
vd d 0 pwl(0 0 5n 0 5.05n {{vdd}} 15n {{vdd}} 15.05n 0)
vclk clk 0 pulse(0 {{vdd}} {{2n - full/2}} {{full}} {{full}} {{4n - full}} 8n)
xcell clk d scd sce 0 0 vdd vdd q ifl_sdfq_1
cload q 0 {{load}}

.control
set num_threads=1
tran 1p 26n
meas tran rise_delay trig v(clk) val={half} td=9n rise=1 targ v(q) val={half} td=9n rise=1
meas tran fall_delay trig v(clk) val={half} td=17n rise=1 targ v(q) val={half} td=17n fall=1
meas tran rise_slew trig v(q) val={low} td=9n rise=1 targ v(q) val={high} td=9n rise=1
meas tran fall_slew trig v(q) val={high} td=17n fall=1 targ v(q) val={low} td=17n fall=1
.endc
.end
