fill: each fill between the rails, DC current and capacitance from VPWR to VGND

* Each fill has a supply of its own, so that its current is read alone
xfill_1 vgnd vpwr_1 ifl_fill_1
xfill_2 vgnd vpwr_2 ifl_fill_2
xfill_4 vgnd vpwr_4 ifl_fill_4
xfill_8 vgnd vpwr_8 ifl_fill_8
vpwr_1 vpwr_1 0 dc {vdd} ac 1
vpwr_2 vpwr_2 0 dc {vdd} ac 1
vpwr_4 vpwr_4 0 dc {vdd} ac 1
vpwr_8 vpwr_8 0 dc {vdd} ac 1
vgnd vgnd 0 0

.control
op
let fill_1_rail_current_pa = -i(vpwr_1) * 1e12
echo "fill_1_rail_current_pa = $&fill_1_rail_current_pa"
let fill_2_rail_current_pa = -i(vpwr_2) * 1e12
echo "fill_2_rail_current_pa = $&fill_2_rail_current_pa"
let fill_4_rail_current_pa = -i(vpwr_4) * 1e12
echo "fill_4_rail_current_pa = $&fill_4_rail_current_pa"
let fill_8_rail_current_pa = -i(vpwr_8) * 1e12
echo "fill_8_rail_current_pa = $&fill_8_rail_current_pa"
ac lin 1 1meg 1meg
let fill_1_rail_cap_ff = -imag(i(vpwr_1)) / (2 * pi * 1e6) * 1e15
echo "fill_1_rail_cap_ff = $&fill_1_rail_cap_ff"
let fill_2_rail_cap_ff = -imag(i(vpwr_2)) / (2 * pi * 1e6) * 1e15
echo "fill_2_rail_cap_ff = $&fill_2_rail_cap_ff"
let fill_4_rail_cap_ff = -imag(i(vpwr_4)) / (2 * pi * 1e6) * 1e15
echo "fill_4_rail_cap_ff = $&fill_4_rail_cap_ff"
let fill_8_rail_cap_ff = -imag(i(vpwr_8)) / (2 * pi * 1e6) * 1e15
echo "fill_8_rail_cap_ff = $&fill_8_rail_cap_ff"
.endc
.end
