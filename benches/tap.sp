tap: ifl_tap_1 between the rails, DC current and capacitance from VPWR to VGND

* The extraction makes the tap's n-well part of VPWR and its substrate part of
* VGND, so the cell is no more than the coupling between the two rails
xtap vgnd vpwr ifl_tap_1
vpwr vpwr 0 dc {vdd} ac 1
vgnd vgnd 0 0

.control
op
let rail_current_pa = -i(vpwr) * 1e12
echo "rail_current_pa = $&rail_current_pa"
ac lin 1 1meg 1meg
let rail_cap_ff = -imag(i(vpwr)) / (2 * pi * 1e6) * 1e15
echo "rail_cap_ff = $&rail_cap_ff"
.endc
.end
