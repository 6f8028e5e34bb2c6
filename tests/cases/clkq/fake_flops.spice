* Ideal flops on the ports of ifl_sdfq_1, without device models. Two ideal
* switches sample D at the CLK rise. Q follows through two lossless lines, one
* of the rise delay and one of the fall delay: the lesser of the two copies
* when the rise is the slower, the greater when the fall is. clk_n and clk_p are
* delayed copies of the clock. The CLK pin draws one capacitance times the rate
* of change of CLK when it rises and another when it falls; slope holds that
* rate in V/ns, as ngspice's ddt() goes wrong when called twice in one source.

.model closed_when_high sw vt={vdd/2} ron=1 roff=1e12

* CLK to Q 300 ps rising and 200 ps falling; clk_p rises 20 ps after clk_n falls;
* the CLK pin has 2 fF rising and 1 fF falling.
.subckt fake_slow_rise CLK D SCD SCE VGND VNB VPB VPWR Q
s_master D master VPWR CLK closed_when_high
c_master master VGND 1f
s_slave master slave CLK VGND closed_when_high
c_slave slave VGND 1f
b_slave slave_copy VGND v=v(slave)
t_rise slave_copy VGND rise_out VGND z0=50 td=300p
r_rise rise_out VGND 50
t_fall slave_copy VGND fall_out VGND z0=50 td=200p
r_fall fall_out VGND 50
b_q Q VGND v=min(v(rise_out), v(fall_out))
b_clk_n clk_n_copy VGND v={vdd}-v(CLK)
t_clk_n clk_n_copy VGND clk_n VGND z0=50 td=10p
r_clk_n clk_n VGND 50
b_clk_p clk_p_copy VGND v={vdd}-v(clk_n)
t_clk_p clk_p_copy VGND clk_p VGND z0=50 td=20p
r_clk_p clk_p VGND 50
b_slope slope VGND v=ddt(v(CLK))*1e-9
b_pin CLK VGND i=v(slope) > 0 ? 2e-6*v(slope) : 1e-6*v(slope)
.ends fake_slow_rise

* CLK to Q 200 ps rising and 300 ps falling; clk_p rises 20 ps before clk_n falls;
* the CLK pin has 1 fF rising and 2 fF falling.
.subckt fake_slow_fall CLK D SCD SCE VGND VNB VPB VPWR Q
s_master D master VPWR CLK closed_when_high
c_master master VGND 1f
s_slave master slave CLK VGND closed_when_high
c_slave slave VGND 1f
b_slave slave_copy VGND v=v(slave)
t_rise slave_copy VGND rise_out VGND z0=50 td=200p
r_rise rise_out VGND 50
t_fall slave_copy VGND fall_out VGND z0=50 td=300p
r_fall fall_out VGND 50
b_q Q VGND v=max(v(rise_out), v(fall_out))
b_clk_n clk_n_copy VGND v={vdd}-v(CLK)
t_clk_n clk_n_copy VGND clk_n VGND z0=50 td=30p
r_clk_n clk_n VGND 50
b_clk_p clk_p_copy VGND v=v(CLK)
t_clk_p clk_p_copy VGND clk_p VGND z0=50 td=10p
r_clk_p clk_p VGND 50
b_slope slope VGND v=ddt(v(CLK))*1e-9
b_pin CLK VGND i=v(slope) > 0 ? 1e-6*v(slope) : 2e-6*v(slope)
.ends fake_slow_fall
