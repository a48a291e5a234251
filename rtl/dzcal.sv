// Start-up SAR that sets the ring amplifier's dead-zone DAC code.
module dzcal (
  input  logic       clk,        // 8 MHz, used only until ready
  input  logic       en,         // asynchronous, from a pin
  input  logic       cmp,        // comparator decision, 1 keeps the trial bit
  output logic [5:0] code,
  output logic       cal,        // replica and comparator powered
  output logic       trial_rst,  // replica comparison held in reset
  output logic       strobe,     // comparator evaluates while high
  output logic       ready
);

  localparam logic [5:0] MID_SCALE = 6'b100000;
  localparam int unsigned WAIT_CLOCKS = 16;

  typedef enum logic [1:0] {WAIT, TRIAL, DECIDE, DONE} state_t;

  state_t     state;
  logic [4:0] wait_count;
  logic [2:0] trial_index;    // 0 for the MSB
  logic [5:0] trial_bit;
  logic [5:0] code_flip;      // code with its MSB inverted
  logic [5:0] code_next;
  logic       decide;         // in the strobe clock or done
  logic       trial_release;  // from mid first clock of a bit to mid second clock
  logic [2:0] en_sync;
  logic       rst_n;
  logic       stop_latch;
  logic       gclk;
  logic       strobe_latch;

  // EN SYNCHRONISER
  always_ff @(posedge gclk or negedge en)
    if (!en) en_sync <= '0;
    else     en_sync <= {en_sync[1:0], 1'b1};

  assign rst_n = en_sync[2];

  // CLOCK GATE
  // Latch plus AND: the enable moves only while the clock is low, so gclk has no runt pulse.
  always_latch
    if (!rst_n)    stop_latch = 1'b0;
    else if (!clk) stop_latch = ready;

  assign gclk = clk & ~stop_latch;

  // SAR DATAPATH
  // Every flop resets to zero, mid-scale included, so a two-state simulator that starts from
  // zeros is already in the reset state before en ever falls.
  assign trial_bit = MID_SCALE >> trial_index;
  assign code      = code_flip ^ MID_SCALE;
  assign code_next = (code & ~(trial_bit & {6{~cmp}})) | (trial_bit >> 1);

  // SEQUENCER
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      state       <= WAIT;
      wait_count  <= '0;
      trial_index <= '0;
      code_flip   <= '0;
      decide      <= 1'b0;
      ready       <= 1'b0;
    end else begin
      case (state)
        WAIT:
          if (wait_count == 5'(WAIT_CLOCKS)) state <= TRIAL;
          else                               wait_count <= wait_count + 5'd1;

        TRIAL: begin
          state  <= DECIDE;
          decide <= 1'b1;
        end

        // The decision is taken one edge after the strobe edge, so the comparator has a whole
        // clock to resolve.
        DECIDE: begin
          decide    <= trial_bit[0];
          code_flip <= code_next ^ MID_SCALE;
          if (trial_bit[0]) begin
            state <= DONE;
            ready <= 1'b1;
          end else begin
            state       <= TRIAL;
            trial_index <= trial_index + 3'd1;
          end
        end

        default: ;
      endcase
    end

  // TRIAL RESET RELEASE
  always_ff @(negedge gclk or negedge rst_n)
    if (!rst_n) trial_release <= 1'b0;
    else        trial_release <= (state == TRIAL);

  // STROBE GATE
  always_latch
    if (!rst_n)     strobe_latch = 1'b0;
    else if (!gclk) strobe_latch = (state == TRIAL);

  assign strobe = gclk & strobe_latch;

  // OUTPUTS
  assign cal       = rst_n & ~ready;
  assign trial_rst = rst_n & ~decide & ~trial_release;

endmodule
