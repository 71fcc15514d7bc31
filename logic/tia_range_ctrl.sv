// Range controller of the automatic mode. After power-down is released it
// ignores the detector for at least 20 ns, waits for light, and then holds a
// window of six clocks open in which over, however short, selects the low
// range at once through a latch. At the window's end the range is locked until
// the next power-down, the detector is switched off and the clock is gated.
// With auto_range at 0 range_sel simply follows range_low, and in power-down
// and the manual mode the clock is held high at its receiver.
module tia_range_ctrl (
  input  logic clk,
  input  logic power_down,
  input  logic auto_range,
  input  logic range_low,
  input  logic light,
  input  logic over,
  output logic range_sel,
  output logic range_state,
  output logic detect_enable
);

  logic       hold;
  logic       received_clock;
  logic       deciding;
  logic       gated_clock;
  logic [4:0] blanking;
  logic       blanking_done;
  logic       window_open;
  logic [2:0] window_count;
  logic       locked;
  logic [1:0] catch_sync;

  // The latch outputs are nets, so that the testbench can force them.
  wire        light_seen;
  wire        catch_low;

  // Held clear in power-down and in the manual mode
  // hold comes from always_comb, which runs once at time zero after every
  // always_ff has started, so a power_down that is 1 from the start still
  // clears the flops in simulation.
  always_comb
    hold = power_down || !auto_range;

  assign deciding = !hold && !locked;

  // Clock receiver
  // We hold the clock high here, not low, so that a clock left running at the
  // pin moves nothing inside and release never makes a rising edge of its own.
  // The gated clock can then stay high through power-down, which is harmless
  // because every flop and latch is held clear.
  tia_clock_receiver clock_receiver (
    .clk           (clk),
    .power_down    (power_down),
    .auto_range    (auto_range),
    .received_clock(received_clock)
  );

  // Clock gate
  tia_clock_gate clock_gate (
    .clk        (received_clock),
    .enable     (deciding),
    .gated_clock(gated_clock)
  );

  // Blanking
  // The first two stages synchronise the release of power_down. The first
  // gated edge can come at any moment after release, so light is accepted
  // only from the fifth edge on, four periods (20 ns at 200 MHz) later.
  always_ff @(posedge gated_clock or posedge hold)
    if (hold)
      blanking <= '0;
    else
      blanking <= {blanking[3:0], 1'b1};

  assign blanking_done = blanking[4];

  // Light
  // Light is latched rather than sampled, because a 1010 preamble at
  // 400 Mb/s repeats at 200 MHz and a sampling flop can miss every bit of it.
  tia_set_latch light_latch (
    .clear(hold),
    .set  (blanking_done && light),
    .q    (light_seen)
  );

  // Decision window
  always_ff @(posedge gated_clock or posedge hold)
    if (hold) begin
      window_open  <= 1'b0;
      window_count <= '0;
      locked       <= 1'b0;
    end else if (window_open) begin
      if (window_count == 3'd5) begin
        window_open <= 1'b0;
        locked      <= 1'b1;
      end else begin
        window_count <= window_count + 3'd1;
      end
    end else if (light_seen && !locked) begin
      window_open <= 1'b1;
    end

  // Over catch
  // A level-sensitive set, so a single 2.5 ns bit between clock edges and an
  // over that is already high when the window opens both count.
  tia_set_latch catch_latch (
    .clear(hold),
    .set  (window_open && over),
    .q    (catch_low)
  );

  always_ff @(posedge gated_clock or posedge hold)
    if (hold)
      catch_sync <= '0;
    else
      catch_sync <= {catch_sync[0], catch_low};

  // Outputs
  assign range_sel = auto_range ? (catch_low || catch_sync[1]) : range_low;
  assign range_state = range_sel;
  assign detect_enable = deciding;

endmodule

// Clock receiver, clk held high in power-down and in the manual mode
// On the kit's cells clk goes straight into the NOR3 of an OR3, whose output
// stays still while power_down is high or auto_range low. A gate that first
// inverts clk would keep toggling inside.
module tia_clock_receiver (
  input  logic clk,
  input  logic power_down,
  input  logic auto_range,
  output logic received_clock
);

`ifdef SKY130_CELLS
  sky130_fd_sc_hd__or3b_1 gate (
    .A  (clk),
    .B  (power_down),
    .C_N(auto_range),
    .X  (received_clock)
  );
`else
  assign received_clock = clk || power_down || !auto_range;
`endif

endmodule

// Integrated clock gate, an enable latch open while clk is low and an AND
module tia_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clock
);

`ifdef OPENROAD_CLKGATE
  // the flow's map file makes this the library's clock-gating cell
  OPENROAD_CLKGATE icg (
    .CK (clk),
    .E  (enable),
    .GCK(gated_clock)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated_clock = clk && enable_latched;
`endif

endmodule

// Set latch, cleared while clear is high
// Synthesis folds a plain latch's clear into its enable and data, so at the
// release of clear both change at once and the latch can catch a 1 that was
// never set. The library's latch with a reset pin has no such race.
module tia_set_latch (
  input  logic clear,
  input  logic set,
  output logic q
);

`ifdef SKY130_CELLS
  sky130_fd_sc_hd__dlrtp_1 latch (
    .D      (1'b1),
    .GATE   (set),
    .RESET_B(!clear),
    .Q      (q)
  );
`else
  always_latch
    if (clear)
      q = 1'b0;
    else if (set)
      q = 1'b1;
`endif

endmodule
