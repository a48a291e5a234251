// Reset test of dzcal: no output may be x or z at any clock edge from power-up through ready.
`timescale 1ns / 1ps

module dzcal_reset_tb;

  localparam realtime PERIOD = 125ns;
  localparam int LOW_CLOCKS = 4;
  localparam int HIGH_CLOCKS = 40;
  localparam int EXPECTED_SAMPLES = 2 * (LOW_CLOCKS + HIGH_CLOCKS);

  logic       clk = 1'b0;
  logic       en;
  logic       cmp;
  logic [5:0] code;
  logic       cal;
  logic       trial_rst;
  logic       strobe;
  logic       ready;

  int unknowns = 0;
  int samples = 0;

  dzcal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Alternate answers so that both branches of every decision are taken.
  always @(posedge strobe) #5ns cmp = ~cmp;

  // Every output 1 ns after each clock edge
  // Icarus 13 returns 1 from $isunknown of a concatenation even when every bit is known, so
  // the reduction XOR is used: it is x whenever any bit is x or z.
  always @(clk) begin
    #1ns;
    if (samples < EXPECTED_SAMPLES) begin
      samples++;
      if ((^{code, cal, trial_rst, strobe, ready}) === 1'bx) begin
        unknowns++;
        $display("unknown output at %0t: code %b cal %b trial_rst %b strobe %b ready %b",
                 $time, code, cal, trial_rst, strobe, ready);
      end
    end
  end

  initial begin
    en = 1'b0;
    cmp = 1'b0;
    #(LOW_CLOCKS * PERIOD + 30ns);
    en = 1'b1;
    #((HIGH_CLOCKS + 1) * PERIOD);

    // Edges that were never sampled count as unknown.
    if (samples != EXPECTED_SAMPLES) begin
      $display("%0d of %0d edges sampled", samples, EXPECTED_SAMPLES);
      unknowns += EXPECTED_SAMPLES - samples;
    end
    if (ready !== 1'b1) begin
      $display("ready never rose");
      unknowns++;
    end
    $display("unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
