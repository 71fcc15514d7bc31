// Range controller of the automatic mode. After power-down is released it
// ignores the detector for at least 20 ns, waits for light, and then holds a
// window of six clocks open in which over, however short, selects the low
// range at once through a latch. At the window's end the range is locked until
// the next power-down, the detector is switched off and the clock is gated,
// while with auto_range at 0 range_sel simply follows range_low.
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
  logic       deciding;
  logic       gated_clock;
  logic [4:0] blanking;
  logic       blanking_done;
  logic       light_seen;
  logic       window_open;
  logic [2:0] window_count;
  logic       locked;
  logic       catch_low;
  logic [1:0] catch_sync;

  // Held clear in power-down and in the manual mode
  // hold comes from always_comb, which runs once at time zero after every
  // always_ff has started, so a power_down that is 1 from the start still
  // clears the flops in simulation.
  always_comb
    hold = power_down || !auto_range;

  assign deciding = !hold && !locked;

  // Clock gate
  tia_clock_gate clock_gate (
    .clk        (clk),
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
  always_latch
    if (hold)
      light_seen = 1'b0;
    else if (blanking_done && light)
      light_seen = 1'b1;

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
  always_latch
    if (hold)
      catch_low = 1'b0;
    else if (window_open && over)
      catch_low = 1'b1;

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

// Integrated clock gate, an enable latch open while clk is low and an AND
module tia_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clock
);

  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated_clock = clk && enable_latched;

endmodule
