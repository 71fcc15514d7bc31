// Self-checking testbench of tia_range_ctrl at 100 and 200 MHz
`timescale 1ps/1ps

module tia_range_ctrl_tb;

  localparam longint NEVER = 64'sd1 << 50;
  localparam longint BLANKING_MIN = 20000;
  localparam int WINDOW_CLOCKS = 6;
  localparam int RANDOM_BURSTS = 40;
  localparam int WATCHDOG_STEPS = 200;
  localparam int MESSAGES_MAX = 40;

  // Time from an input or clock edge to the check that follows it. The cell
  // models give every flop and latch 1 ps, so the gate-level run looks later.
`ifdef GATE_LEVEL
  localparam int SETTLE = 20;
`else
  localparam int SETTLE = 1;
`endif

  localparam int AT_RELEASE = 0;
  localparam int AT_WINDOW = 1;
  localparam int AT_LOCK = 2;

  // Stimulus and outputs
  logic clk = 1'b0;
  logic power_down = 1'b1;
  logic auto_range = 1'b0;
  logic range_low = 1'b0;
  logic light = 1'b0;
  logic over = 1'b0;
  wire  range_sel;
  wire  range_state;
  wire  detect_enable;

  tia_range_ctrl dut (
    .clk          (clk),
    .power_down   (power_down),
    .auto_range   (auto_range),
    .range_low    (range_low),
    .light        (light),
    .over         (over),
    .range_sel    (range_sel),
    .range_state  (range_state),
    .detect_enable(detect_enable)
  );

  longint period = 10000;
  bit     clock_on = 1'b0;
  longint edge_reference = 0;
  int     failures = 0;
  int     checks = 0;
  int     case_failures = 0;
  int     case_checks = 0;
  string  scenario = "reset";
  integer seed = 1;

  // Check bookkeeping
  task automatic check(input bit condition, input string what);
    checks++;
    case_checks++;
    if (!condition) begin
      failures++;
      case_failures++;
      if (failures <= MESSAGES_MAX)
        $display("FAIL %0t ps, %s: %s", $time, scenario, what);
    end
  endtask

  task automatic expect_outputs(input logic range_expected, input logic detect_expected,
                                input string what);
    check(range_sel === range_expected && range_state === range_expected,
          $sformatf("%s: range_sel %b range_state %b, expected %b",
                    what, range_sel, range_state, range_expected));
    check(detect_enable === detect_expected,
          $sformatf("%s: detect_enable %b, expected %b", what, detect_enable, detect_expected));
  endtask

  task automatic begin_case(input string name);
    scenario = $sformatf("%0d MHz %s", 1000000 / period, name);
    case_failures = 0;
    case_checks = 0;
  endtask

  task automatic end_case(input string outcome);
    $display("%-52s %-18s %6d checks, %0d failed", scenario, outcome, case_checks, case_failures);
  endtask

  task automatic finish();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  endtask

  // Clock
  always begin
    wait (clock_on);
    #(period / 2) clk = 1'b1;
    edge_reference = $time;
    #(period / 2) clk = 1'b0;
  end

  task automatic start_clock(input longint new_period);
    period = new_period;
    clock_on = 1'b1;
    @(posedge clk);
  endtask

  task automatic stop_clock();
    clock_on = 1'b0;
    if (clk) @(negedge clk);
    #(period);
  endtask

  // first rising edge strictly after t, with the clock running from edge_reference on
  function automatic longint next_edge(input longint t);
    return edge_reference + ((t - edge_reference) / period + 1) * period;
  endfunction

  function automatic longint previous_edge(input longint t);
    longint edge_time;
    edge_time = next_edge(t) - period;
    if (edge_time == t)
      edge_time = edge_time - period;
    return edge_time;
  endfunction

  function automatic longint distance_to_edge(input longint t);
    longint after;
    after = next_edge(t) - t;
    return (after < period - after) ? after : period - after;
  endfunction

  function automatic longint smaller(input longint a, input longint b);
    return (a < b) ? a : b;
  endfunction

  function automatic longint larger(input longint a, input longint b);
    return (a > b) ? a : b;
  endfunction

  function automatic longint distance(input longint a, input longint b);
    return (a > b) ? a - b : b - a;
  endfunction

  task automatic wait_until(input longint t);
    if (t > $time)
      #(t - $time);
  endtask

  // Hold, as the pins give it
  wire    hold = power_down || !auto_range;
  longint hold_change = 0;
  longint clk_rise = 0;

  always @(hold)
    hold_change = $time;

  always @(posedge clk)
    clk_rise = $time;

  // Received and gated clocks, seen through the hierarchy
  // Synthesis flattens the clock gate, so on the gate-level netlist its input
  // and output are the nets that keep the instance's name.
  int     gated_edges = 0;
  longint gated_rise = 0;
  bit     hold_in_pulse = 1'b1;
  wire    received_clock;
  wire    gated_clock;

`ifdef GATE_LEVEL
  assign received_clock = dut.\clock_gate.clk ;
  assign gated_clock = dut.\clock_gate.gated_clock ;
`else
  assign received_clock = dut.received_clock;
  assign gated_clock = dut.gated_clock;
`endif

  // The received clock rises with clk or when hold is asserted, never at release.
  always @(posedge received_clock)
    check(hold !== 1'b0 || $time - clk_rise <= SETTLE, "received clock rose without clk");

  // Every flop is held clear in hold, so the gated clock may rise as hold is
  // asserted and stay high until release. Only its pulses outside hold count.
  always @(posedge hold)
    hold_in_pulse = 1'b1;

  always @(posedge gated_clock) begin
    gated_edges++;
    gated_rise = $time;
    hold_in_pulse = hold !== 1'b0;
    check(clk === 1'b1 || hold !== 1'b0, "gated clock rose without clk");
  end

  always @(negedge gated_clock)
    if (!hold_in_pulse)
      check($time - gated_rise == period / 2,
            $sformatf("gated clock pulse of %0d ps", $time - gated_rise));

  // Expected outputs while a burst runs, sampled off the clock grid
  bit     burst_active = 1'b0;
  longint expected_release = NEVER;
  longint expected_catch = NEVER;
  longint expected_lock = NEVER;
  longint expected_stop = NEVER;
  int     unknown_samples = 0;

  always begin
    #100;
    // Icarus gives $isunknown of a concatenation of nets as 1, so reduce instead
    if ((^{range_sel, range_state, detect_enable}) === 1'bx) begin
      unknown_samples++;
      check(1'b0, $sformatf("unknown output %b%b%b", range_sel, range_state, detect_enable));
    end
    if (hold && $time > hold_change + SETTLE)
      check(received_clock === 1'b1, "received clock not held high in hold");
    if (burst_active && $time > expected_release + SETTLE + 1 && $time < expected_stop - 2) begin
      if (distance($time, expected_catch) > SETTLE + 1)
        expect_outputs($time >= expected_catch, $time < expected_lock, "sample");
    end
  end

  // Burst description, times in ps after release unless anchored elsewhere
  longint release_lead;
  longint light_on [0:1];
  longint light_off [0:1];
  longint over_on [0:1];
  longint over_off [0:1];
  int     over_on_anchor [0:1];
  int     over_off_anchor [0:1];
  int     stop_anchor;
  longint stop_offset;

  task automatic clear_burst();
    release_lead = 2300;
    for (int i = 0; i < 2; i++) begin
      light_on[i] = NEVER;
      light_off[i] = NEVER;
      over_on[i] = NEVER;
      over_off[i] = NEVER;
      over_on_anchor[i] = AT_RELEASE;
      over_off_anchor[i] = AT_RELEASE;
    end
    stop_anchor = AT_LOCK;
    stop_offset = 0;
  endtask

  task automatic over_pulse(input int on_anchor, input longint on, input int off_anchor,
                            input longint off);
    over_on_anchor[0] = on_anchor;
    over_on[0] = on;
    over_off_anchor[0] = off_anchor;
    over_off[0] = off;
  endtask

  // Expectation of one burst
  longint burst_release;
  longint burst_first_edge;
  longint burst_blanking_end;
  longint burst_window;
  longint burst_lock;
  longint burst_stop;
  longint burst_catch;
  longint over_start [0:1];
  longint over_end [0:1];
  longint last_event;

  function automatic longint anchor_time(input int anchor);
    case (anchor)
      AT_WINDOW: return burst_window;
      AT_LOCK:   return burst_lock;
      default:   return burst_release;
    endcase
  endfunction

  // Light counts from the fifth clock edge after release (the first edge
  // can come at once, and four periods at 200 MHz make the 20 ns). The window
  // opens on the first edge after light is seen and lasts six periods, and
  // over anywhere inside it selects the low range at once.
  task automatic plan_burst(input longint release_time);
    longint seen;
    longint light_end;

    burst_release = release_time;
    burst_first_edge = next_edge(release_time);
    burst_blanking_end = burst_first_edge + 4 * period;

    seen = NEVER;
    for (int i = 0; i < 2; i++)
      if (light_on[i] != NEVER) begin
        light_end = (light_off[i] == NEVER) ? NEVER : release_time + light_off[i];
        if (light_end > burst_blanking_end)
          seen = smaller(seen, larger(release_time + light_on[i], burst_blanking_end));
      end
    burst_window = (seen == NEVER) ? NEVER : next_edge(seen);
    burst_lock = (burst_window == NEVER) ? NEVER : burst_window + WINDOW_CLOCKS * period;

    burst_stop = anchor_time(stop_anchor) + stop_offset;
    if (burst_window >= burst_stop)
      burst_window = NEVER;
    if (burst_lock >= burst_stop)
      burst_lock = NEVER;

    burst_catch = NEVER;
    for (int i = 0; i < 2; i++) begin
      over_start[i] = NEVER;
      over_end[i] = NEVER;
      if (over_on[i] != NEVER) begin
        over_start[i] = anchor_time(over_on_anchor[i]) + over_on[i];
        over_end[i] = anchor_time(over_off_anchor[i]) + over_off[i];
        if (burst_window != NEVER && over_start[i] < smaller(burst_lock, burst_stop)
            && over_end[i] > burst_window)
          burst_catch = smaller(burst_catch, larger(over_start[i], burst_window));
      end
    end
  endtask

  task automatic schedule_light(input longint start, input longint finish);
    if (start != NEVER) begin
      if (start <= $time)
        light = 1'b1;
      else
        light <= #(start - $time) 1'b1;
      if (finish != NEVER) begin
        light <= #(finish - $time) 1'b0;
        last_event = larger(last_event, finish);
      end
    end
  endtask

  task automatic schedule_over(input longint start, input longint finish);
    if (start != NEVER) begin
      if (start <= $time)
        over = 1'b1;
      else
        over <= #(start - $time) 1'b1;
      over <= #(finish - $time) 1'b0;
      last_event = larger(last_event, finish);
    end
  endtask

  longint range_rise = NEVER;

  always @(posedge range_sel)
    range_rise = $time;

  // Run one automatic burst from power-down to power-down
  task automatic run_burst(input string name);
    longint release_time;
    longint last_edge;
    int     edges_expected;
    int     gated_start;
    int     gated_at_stop;

    begin_case(name);
    check(power_down === 1'b1 && auto_range === 1'b1, "burst must start in automatic power-down");
    light = 1'b0;
    over = 1'b0;

    release_time = next_edge($time + 2 * period) - release_lead;
    plan_burst(release_time);
    check(burst_is_clean(), "stimulus too close to an edge or event");
    last_event = burst_stop;

    for (int i = 0; i < 2; i++) begin
      schedule_light((light_on[i] == NEVER) ? NEVER : release_time + light_on[i],
                     (light_on[i] == NEVER || light_off[i] == NEVER) ? NEVER
                                                                     : release_time + light_off[i]);
      schedule_over(over_start[i], over_end[i]);
    end

    expected_release = release_time;
    expected_catch = burst_catch;
    expected_lock = burst_lock;
    expected_stop = burst_stop;

    // release
    wait_until(release_time - 1);
    expect_outputs(1'b0, 1'b0, "before release");
    gated_start = gated_edges;
    wait_until(release_time);
    power_down = 1'b0;
    burst_active = 1'b1;
    #SETTLE;
    expect_outputs(1'b0, 1'b1, "just after release");

    // decision
    if (burst_catch != NEVER) begin
      wait_until(burst_catch - 1);
      check(range_sel === 1'b0, "range_sel before the catch");
      wait_until(burst_catch + SETTLE);
      check(range_sel === 1'b1 && range_state === 1'b1, "range_sel just after the catch");
    end
    if (burst_lock != NEVER) begin
      wait_until(burst_lock - 1);
      check(detect_enable === 1'b1, "detect_enable just before the lock");
      wait_until(burst_lock + SETTLE);
      check(detect_enable === 1'b0, "detect_enable just after the lock");
    end
    wait_until(burst_stop);

    // blanking and clock, measured
    if (range_rise != NEVER && range_rise >= release_time)
      check(range_rise - release_time >= BLANKING_MIN,
            $sformatf("range_sel rose %0d ps after release", range_rise - release_time));
    last_edge = (burst_lock != NEVER) ? burst_lock : previous_edge(burst_stop);
    edges_expected = (last_edge >= burst_first_edge) ? (last_edge - burst_first_edge) / period + 1 : 0;
    check(gated_edges - gated_start == edges_expected,
          $sformatf("%0d gated edges, expected %0d", gated_edges - gated_start, edges_expected));
    if (burst_lock != NEVER)
      check(gated_rise == burst_lock, "last gated edge is not the lock edge");

    // power-down
    burst_active = 1'b0;
    power_down = 1'b1;
    #SETTLE;
    expect_outputs(1'b0, 1'b0, "just after power-down");
    gated_at_stop = gated_edges;
    #(3 * period);
    check(gated_edges == gated_at_stop, "gated clock runs in power-down");
    expect_outputs(1'b0, 1'b0, "in power-down");
    wait_until(last_event + period);
    light = 1'b0;
    over = 1'b0;
    end_case({(burst_catch != NEVER) ? "low" : "high", (burst_lock != NEVER) ? ", locked" : ""});
  endtask

  // Controller state set from outside
  // A DC operating point can leave the flops and latches in any state, so in
  // the manual mode range_sel must follow range_low whatever they hold. The
  // RTL's flops are written directly and keep their value while hold stays
  // high. Latch outputs and gate-level nets are forced, and released at 0,
  // the state that hold gives.
  localparam int STATE_PATTERNS = 12;
  logic [13:0] forced_state;
  integer state_seed = 7;

`define FORCE_BIT(target, value) if (value) force target = 1'b1; else force target = 1'b0;

  task set_state();
`ifdef GATE_LEVEL
    `FORCE_BIT(dut.\blanking[4] , forced_state[13])
    `FORCE_BIT(dut.\blanking[3] , forced_state[12])
    `FORCE_BIT(dut.\blanking[2] , forced_state[11])
    `FORCE_BIT(dut.\blanking[1] , forced_state[10])
    `FORCE_BIT(dut.\blanking[0] , forced_state[9])
    `FORCE_BIT(dut.\light_latch.q , forced_state[8])
    `FORCE_BIT(dut.window_open, forced_state[7])
    `FORCE_BIT(dut.\window_count[2] , forced_state[6])
    `FORCE_BIT(dut.\window_count[1] , forced_state[5])
    `FORCE_BIT(dut.\window_count[0] , forced_state[4])
    `FORCE_BIT(dut.locked, forced_state[3])
    `FORCE_BIT(dut.\catch_latch.q , forced_state[2])
    `FORCE_BIT(dut.\catch_sync[1] , forced_state[1])
    `FORCE_BIT(dut.\catch_sync[0] , forced_state[0])
`else
    dut.blanking = forced_state[13:9];
    `FORCE_BIT(dut.light_seen, forced_state[8])
    dut.window_open = forced_state[7];
    dut.window_count = forced_state[6:4];
    dut.locked = forced_state[3];
    `FORCE_BIT(dut.catch_low, forced_state[2])
    dut.catch_sync = forced_state[1:0];
`endif
  endtask

  task clear_state();
    forced_state = '0;
    set_state();
    #SETTLE;
`ifdef GATE_LEVEL
    release dut.\blanking[4] ;
    release dut.\blanking[3] ;
    release dut.\blanking[2] ;
    release dut.\blanking[1] ;
    release dut.\blanking[0] ;
    release dut.\light_latch.q ;
    release dut.window_open;
    release dut.\window_count[2] ;
    release dut.\window_count[1] ;
    release dut.\window_count[0] ;
    release dut.locked;
    release dut.\catch_latch.q ;
    release dut.\catch_sync[1] ;
    release dut.\catch_sync[0] ;
`else
    release dut.light_seen;
    release dut.catch_low;
`endif
  endtask

  // range_low moved twice under each of a few forced states
  task automatic manual_any_state(input string where);
    for (int i = 0; i < STATE_PATTERNS; i++) begin
      case (i)
        0: forced_state = '1;
        1: forced_state = 14'b10101010101010;
        2: forced_state = 14'b01010101010101;
        default: forced_state = $random(state_seed);
      endcase
      set_state();
      for (int j = 0; j < 2; j++) begin
        range_low = ~range_low;
        #SETTLE;
        expect_outputs(range_low, 1'b0, $sformatf("%s, state %b forced", where, forced_state));
        #(period / 3);
        expect_outputs(range_low, 1'b0, $sformatf("%s, state %b forced, later", where, forced_state));
      end
    end
    clear_state();
    expect_outputs(range_low, 1'b0, $sformatf("%s, state cleared", where));
  endtask

  // Manual mode
  task automatic manual_mode(input string name);
    int gated_start;

    begin_case(name);
    power_down = 1'b1;
    auto_range = 1'b0;
    #(2 * period);
    power_down = 1'b0;
    gated_start = gated_edges;
    for (int i = 0; i < 12; i++) begin
      range_low = ~range_low;
      light = i[0];
      over = i[1];
      #SETTLE;
      expect_outputs(range_low, 1'b0, "manual, just after range_low moved");
      #(period * 3 / 4 + 700);
      expect_outputs(range_low, 1'b0, "manual, later");
    end
    light = 1'b0;
    over = 1'b0;
    manual_any_state("manual");
    check(gated_edges == gated_start, "gated clock runs in the manual mode");
    power_down = 1'b1;
    #SETTLE;
    expect_outputs(range_low, 1'b0, "manual power-down");
    range_low = ~range_low;
    #SETTLE;
    expect_outputs(range_low, 1'b0, "manual power-down, range_low moved");
    manual_any_state("manual power-down");
    #(2 * period);
    check(gated_edges == gated_start, "gated clock runs in manual power-down");
    end_case("");
  endtask

  // Power-down with the clock running
  task automatic power_down_idle();
    int gated_start;

    begin_case("power-down, clock running");
    power_down = 1'b1;
    auto_range = 1'b1;
    range_low = 1'b1;
    light = 1'b1;
    over = 1'b1;
    gated_start = gated_edges;
    #SETTLE;
    expect_outputs(1'b0, 1'b0, "automatic power-down");
    #(8 * period);
    expect_outputs(1'b0, 1'b0, "automatic power-down, later");
    check(gated_edges == gated_start, "gated clock runs in power-down");
    light = 1'b0;
    over = 1'b0;
    range_low = 1'b0;
    end_case("");
  endtask

  // auto_range moved in power-down, after a burst locked in the low range
  task automatic mode_change();
    int gated_start;

    begin_case("auto_range changed in power-down");
    check(power_down === 1'b1 && auto_range === 1'b1, "starts in automatic power-down");
    range_low = 1'b1;
    auto_range = 1'b0;
    #SETTLE;
    expect_outputs(1'b1, 1'b0, "to manual in power-down");
    #(period + 300);
    power_down = 1'b0;
    gated_start = gated_edges;
    #SETTLE;
    expect_outputs(1'b1, 1'b0, "manual after release");
    light = 1'b1;
    over = 1'b1;
    #(5 * period);
    expect_outputs(1'b1, 1'b0, "manual with light and over");
    range_low = 1'b0;
    #SETTLE;
    expect_outputs(1'b0, 1'b0, "manual, range_low moved");
    check(gated_edges == gated_start, "gated clock runs in the manual mode");
    power_down = 1'b1;
    light = 1'b0;
    over = 1'b0;
    #(period);
    range_low = 1'b1;
    auto_range = 1'b1;
    #SETTLE;
    expect_outputs(1'b0, 1'b0, "back to automatic in power-down with range_low at 1");
    #(period);
    end_case("");
  endtask

  // Random bursts, checked against the plan of each
  function automatic longint random_below(input longint limit);
    return longint'($unsigned($random(seed))) % limit;
  endfunction

  function automatic bit clear_of(input longint t, input longint mark);
    return t == NEVER || mark == NEVER || distance(t, mark) >= 300;
  endfunction

  // Every edge of the stimulus keeps 300 ps from the events that it could race
  function automatic bit burst_is_clean();
    bit     clean;
    longint light_time;
    longint marks [0:3];

    clean = distance_to_edge(burst_stop) >= 300 && burst_stop >= burst_release + 1000;
    for (int i = 0; i < 2; i++) begin
      light_time = (light_on[i] == NEVER || light_on[i] < 0) ? NEVER : burst_release + light_on[i];
      if (light_time != NEVER)
        clean = clean && distance_to_edge(light_time) >= 300 && clear_of(light_time, burst_blanking_end);
      light_time = (light_off[i] == NEVER) ? NEVER : burst_release + light_off[i];
      if (light_time != NEVER)
        clean = clean && distance_to_edge(light_time) >= 300 && clear_of(light_time, burst_blanking_end);
    end
    marks[0] = burst_window;
    marks[1] = burst_lock;
    marks[2] = burst_stop;
    marks[3] = burst_release;
    for (int i = 0; i < 2; i++)
      for (int j = 0; j < 4; j++)
        clean = clean && clear_of(over_start[i], marks[j]) && clear_of(over_end[i], marks[j]);
    return clean;
  endfunction

  task automatic random_burst(input int index);
    int     light_kind;
    longint window_relative;
    longint release_time;
    bit     clean;

    clean = 1'b0;
    for (int attempt = 0; attempt < 200 && !clean; attempt++) begin
      clear_burst();
      release_lead = 200 + random_below(period - 400);
      light_kind = random_below(8);
      case (light_kind)
        0: ;
        1: light_on[0] = -1000;
        2, 3, 4: light_on[0] = random_below(200000);
        5: begin
          light_on[0] = random_below(200000);
          light_off[0] = light_on[0] + 1000 + random_below(4000);
        end
        default: begin
          light_on[0] = random_below(15000);
          light_off[0] = light_on[0] + 1000 + random_below(4000);
          light_on[1] = 60000 + random_below(150000);
        end
      endcase

      // over against the window that this light gives
      release_time = next_edge($time + 2 * period) - release_lead;
      stop_anchor = AT_RELEASE;
      stop_offset = 400000;
      plan_burst(release_time);
      window_relative = (burst_window == NEVER) ? 100000 : burst_window - release_time;
      if (random_below(6) != 0) begin
        over_on[0] = larger(-1000, window_relative - 30000 + random_below(30000 + 9 * period));
        over_off[0] = over_on[0] + 500 + random_below(25000);
        if (random_below(3) == 0) begin
          over_on[1] = over_off[0] + 1000 + random_below(20000);
          over_off[1] = over_on[1] + 500 + random_below(5000);
        end
      end

      // power-down after the lock, or anywhere in the burst
      if (burst_window != NEVER && random_below(4) != 0) begin
        stop_anchor = AT_LOCK;
        stop_offset = 300 + random_below(5 * period);
      end else begin
        stop_anchor = AT_RELEASE;
        stop_offset = 1000 + random_below(300000);
      end
      plan_burst(release_time);
      clean = burst_is_clean();
    end
    check(clean, "no clean random burst drawn");
    range_low = random_below(2);
    run_burst($sformatf("random burst %0d", index));
  endtask

  // Directed and random cases at one clock
  task automatic run_suite(input longint new_period);
    stop_clock();
    period = new_period;
    manual_mode("manual, clock stopped");
    start_clock(new_period);
    manual_mode("manual, clock running");
    power_down_idle();

    // light only: stays in the high range
    clear_burst();
    light_on[0] = 0;
    stop_offset = 3 * period + 1300;
    run_burst("below threshold, light at release");

    // over already high when blanking ends
    clear_burst();
    release_lead = 100;
    light_on[0] = -1000;
    over_pulse(AT_RELEASE, -1000, AT_LOCK, 2 * period);
    stop_offset = 4 * period + 1300;
    run_burst("over high at the end of blanking");

    clear_burst();
    light_on[0] = -1000;
    over_pulse(AT_RELEASE, -1000, AT_WINDOW, period / 2);
    stop_offset = 2 * period + 700;
    run_burst("over high until half a clock into the window");

    // light late
    clear_burst();
    light_on[0] = 100000 + 1300;
    over_pulse(AT_WINDOW, 2 * period + 700, AT_WINDOW, 2 * period + 8700);
    stop_offset = 2 * period + 1300;
    run_burst("light 100 ns after release, over");

    clear_burst();
    light_on[0] = 100000 + 1300;
    stop_offset = 2 * period + 1300;
    run_burst("light 100 ns after release, no over");

    // single bit between clock edges
    clear_burst();
    light_on[0] = 30000 + 700;
    over_pulse(AT_WINDOW, 3 * period + (period - 2500) / 2, AT_WINDOW, 3 * period + (period + 2500) / 2);
    stop_offset = 3 * period + 1300;
    run_burst("single 2.5 ns over bit in the window");

    clear_burst();
    light_on[0] = 0;
    over_pulse(AT_LOCK, -period + (period - 2500) / 2, AT_LOCK, -period + (period + 2500) / 2);
    stop_offset = 3 * period + 1300;
    run_burst("single over bit in the last clock");

    // over after the window
    clear_burst();
    light_on[0] = 0;
    over_pulse(AT_LOCK, 1000, AT_LOCK, 21000);
    stop_offset = 5 * period + 1300;
    run_burst("over after the window");

    // over during blanking only
    clear_burst();
    release_lead = 100;
    light_on[0] = 1000;
    light_off[0] = 19500;
    over_pulse(AT_RELEASE, 1000, AT_RELEASE, 19500);
    light_on[1] = 150000 + 1300;
    stop_offset = 3 * period + 1300;
    run_burst("light and over in blanking only");

    // light as one short pulse while waiting
    clear_burst();
    light_on[0] = 83000;
    light_off[0] = 85500;
    stop_offset = 2 * period + 1300;
    run_burst("single 2.5 ns light bit after blanking");

    // power-down in every state
    clear_burst();
    light_on[0] = -1000;
    over_pulse(AT_RELEASE, -1000, AT_RELEASE, 11000);
    stop_anchor = AT_RELEASE;
    stop_offset = 10300;
    run_burst("power-down in blanking");

    clear_burst();
    stop_anchor = AT_RELEASE;
    stop_offset = 150000 + 1300;
    run_burst("power-down while waiting for light");

    clear_burst();
    light_on[0] = 0;
    over_pulse(AT_WINDOW, period + 300, AT_WINDOW, period + 1300);
    stop_anchor = AT_WINDOW;
    stop_offset = 3 * period + 1300;
    run_burst("power-down in the window after a catch");

    clear_burst();
    light_on[0] = 0;
    stop_anchor = AT_WINDOW;
    stop_offset = 2 * period + 1300;
    run_burst("power-down in the window, no catch");

    clear_burst();
    light_on[0] = 0;
    over_pulse(AT_WINDOW, 2 * period + 300, AT_WINDOW, 2 * period + 4300);
    stop_offset = 4 * period + 1300;
    run_burst("power-down when locked low");

    // auto_range changed in power-down, then a light-only burst with range_low at 1
    mode_change();
    clear_burst();
    light_on[0] = 20000 + 700;
    stop_offset = 2 * period + 1300;
    run_burst("after the mode change, range_low at 1");
    range_low = 1'b0;

    for (int i = 0; i < RANDOM_BURSTS; i++)
      random_burst(i);
  endtask

  // Watchdog
  initial begin
    for (int step = 0; step < WATCHDOG_STEPS; step++)
      #1000000;
    scenario = "watchdog";
    check(1'b0, "simulation did not end");
    finish();
  end

  // Main
  initial begin
    #SETTLE;
    expect_outputs(1'b0, 1'b0, "manual power-down at start");
    auto_range = 1'b1;
    #SETTLE;
    expect_outputs(1'b0, 1'b0, "automatic power-down at start");
    auto_range = 1'b0;
    run_suite(10000);
    run_suite(5000);
    check(unknown_samples == 0, $sformatf("%0d samples with unknown outputs", unknown_samples));
    finish();
  end

endmodule
