// Self-checking bench of dzcal around a behavioural comparator.
`timescale 1ns / 1ps

module dzcal_tb;

  localparam realtime PERIOD = 125ns;
  localparam realtime COMPARATOR_DELAY = 5ns;
  localparam int READY_CLOCK = 31;
  localparam int HOLD_CLOCKS = 12;
  localparam logic [5:0] MID_SCALE = 6'b100000;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       cmp = 1'b0;
  logic [5:0] code;
  logic       cal;
  logic       trial_rst;
  logic       strobe;
  logic       ready;

  int         failures = 0;
  int         checks = 0;
  logic [5:0] target = '0;
  logic [5:0] trial_code;
  int         strobe_count = 0;
  int         gclk_count = 0;

  dzcal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR MODEL
  always @(posedge strobe) begin
    strobe_count++;
    trial_code = code;
    #(COMPARATOR_DELAY) cmp = (trial_code <= target);
  end

  // CONTINUOUS CHECKS
  always @(strobe or trial_rst)
    if (strobe && trial_rst) fail($sformatf("strobe and trial_rst high together at %0t", $time));

  always @(posedge dut.gclk) gclk_count++;

  // HELPERS
  function automatic void fail(string message);
    failures++;
    $display("FAIL %s", message);
  endfunction

  function automatic void expect_bit(string name, logic seen, logic expected, int clock,
                                     string phase);
    checks++;
    if (seen !== expected)
      fail($sformatf("%s is %b, expected %b, %s clock %0d", name, seen, expected, phase, clock));
  endfunction

  function automatic void expect_reset(string when);
    checks++;
    if (code !== MID_SCALE || cal !== 1'b0 || trial_rst !== 1'b0 || strobe !== 1'b0
        || ready !== 1'b0)
      fail($sformatf("not in reset %s: code %b cal %b trial_rst %b strobe %b ready %b",
                     when, code, cal, trial_rst, strobe, ready));
  endfunction

  // Outputs 1 ns after rising edge n, counted from the first edge after en rises.
  function automatic void expect_after_rise(int n);
    logic first_clock = (n >= 19) && (n <= 29) && (n % 2 == 1);
    expect_bit("cal", cal, (n >= 2) && (n < READY_CLOCK), n, "after rising");
    expect_bit("ready", ready, n >= READY_CLOCK, n, "after rising");
    expect_bit("trial_rst", trial_rst, ((n >= 2) && (n <= 18)) || first_clock, n, "after rising");
    expect_bit("strobe", strobe, (n >= 20) && (n <= 30) && (n % 2 == 0), n, "after rising");
  endfunction

  // Outputs 1 ns after the falling edge in the middle of clock n.
  function automatic void expect_after_fall(int n);
    expect_bit("cal", cal, (n >= 2) && (n < READY_CLOCK), n, "mid");
    expect_bit("ready", ready, n >= READY_CLOCK, n, "mid");
    expect_bit("trial_rst", trial_rst, (n >= 2) && (n <= 18), n, "mid");
    expect_bit("strobe", strobe, 1'b0, n, "mid");
  endfunction

  // One calibration from en rising, en_delay after a rising edge. With a stop clock below
  // READY_CLOCK, en falls 30 ns after that clock's rising edge instead.
  task automatic calibrate(logic [5:0] code_target, realtime en_delay, int stop_clock);
    int ready_clock = -1;
    int strobes_before;
    int gclk_before;

    target = code_target;
    @(posedge clk);
    #(en_delay);
    en = 1'b1;
    strobes_before = strobe_count;

    for (int n = 0; n <= READY_CLOCK + HOLD_CLOCKS; n++) begin
      @(posedge clk);
      if (n == stop_clock) begin
        #30ns;
        expect_after_rise(n);
        en = 1'b0;
        #1ns;
        expect_reset($sformatf("1 ns after en fell in clock %0d", n));
        return;
      end
      #1ns;
      if (ready && ready_clock < 0) ready_clock = n;
      expect_after_rise(n);
      @(negedge clk);
      #1ns;
      expect_after_fall(n);
      if (n == READY_CLOCK) gclk_before = gclk_count;
    end

    checks += 4;
    if (ready_clock != READY_CLOCK)
      fail($sformatf("ready rose after clock %0d, expected %0d", ready_clock, READY_CLOCK));
    if (code !== code_target)
      fail($sformatf("code %0d after calibration, target %0d", code, code_target));
    if (strobe_count - strobes_before != 6)
      fail($sformatf("%0d strobes in a calibration", strobe_count - strobes_before));
    if (gclk_count != gclk_before)
      fail($sformatf("internal clock ran %0d times after ready", gclk_count - gclk_before));

    // Power down between calibrations
    #20ns;
    en = 1'b0;
    #1ns;
    expect_reset("1 ns after en fell");
    repeat (3) @(posedge clk);
    #1ns;
    expect_reset("with en low");
  endtask

  // SEQUENCE
  logic [5:0] targets[6] = '{6'd0, 6'd1, 6'd31, 6'd32, 6'd62, 6'd63};
  realtime    en_delays[4] = '{10ns, 40ns, 70ns, 100ns};

  initial begin
    repeat (3) @(posedge clk);
    #1ns;
    expect_reset("before the first en");

    foreach (targets[i]) calibrate(targets[i], en_delays[i % 4], -1);

    // en falls in a strobe clock while the strobe is high, then calibrates again
    calibrate(6'd45, 25ns, 24);
    repeat (2) @(posedge clk);
    calibrate(6'd18, 55ns, -1);

    // en falls during the wait
    calibrate(6'd7, 85ns, 9);
    calibrate(6'd50, 10ns, -1);

    $finish(0);
  end

  // The summary comes last, after the simulator's own $finish message.
  final begin
    $display("%0d checks ran", checks);
    if (checks < 1000) fail("too few checks ran");
    $display("failures = %0d", failures);
  end

endmodule
