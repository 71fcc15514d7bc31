module tia_range_ctrl (auto_range,
    clk,
    detect_enable,
    light,
    over,
    power_down,
    range_low,
    range_sel,
    range_state,
    VSS,
    VDD);
 input auto_range;
 input clk;
 output detect_enable;
 input light;
 input over;
 input power_down;
 input range_low;
 output range_sel;
 output range_state;
 inout VSS;
 inout VDD;

 sky130_fd_sc_hd__buf_1 output1 (.A(range_low),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .X(range_sel));
endmodule
