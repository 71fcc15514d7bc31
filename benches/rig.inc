* Standard rig in the manual mode: auto_range at 0 and clk held low. A deck
* that includes it adds the load on out and drives iph, range_drive and
* pd_drive.

.include benches/rig_core.inc

vauto auto_drive 0 0
vclk clk_drive 0 0
