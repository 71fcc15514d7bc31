* Rig of every testbench of the whole TIA: supplies, photodiode, the TIA, its
* control pins through 500 ohm and the 50 fF on range_state. A deck that
* includes it adds the load on out and drives iph, range_drive, pd_drive,
* auto_drive and clk_drive.

.include benches/frontend.inc
.include cells/tia.spice

* the d_cosim core of the controller's quick view (cells/tia_range_ctrl_cosim.spice),
* built by `make logic`; the routed netlist leaves it unused
.model tia_range_ctrl_logic d_cosim simulation="$ROOT/build/logic/tia_range_ctrl.so" delay=10p

vdd vdd 0 {vdd}
vcath cath 0 {vdd}
vterm vterm 0 {vterm}

xpd in cath junction photodiode
xdut in out range_low power_down auto_range clk range_state vdd 0 tia
crange_state range_state 0 50f

* control pins through 500 ohm
rrange range_drive range_low 500
rpd pd_drive power_down 500
rauto auto_drive auto_range 500
rclk clk_drive clk 500
