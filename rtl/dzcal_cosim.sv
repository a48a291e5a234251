// Two-vector wrapper of dzcal for ngspice d_cosim through Verilator.
module dzcal_cosim (
  input  logic [2:0] din,  // {cmp, en, clk}
  output logic [9:0] dout  // {ready, strobe, trial_rst, cal, ~code[5], code[4:0]}
);

  logic [5:0] code;

  // d_cosim takes each vector from its top bit down, so the instance lists [cmp en clk] for
  // d_in[0..2] and [ready strobe trial_rst cal code5n code4 .. code0] for d_out[0..9].
  // The shim reports only changes against the last values of the previous run in the same
  // ngspice process, while d_cosim starts every run at zero. The code's MSB is sent inverted
  // so that the whole vector is zero in reset and a second run starts from true levels.
  dzcal core (
    .clk       (din[0]),
    .en        (din[1]),
    .cmp       (din[2]),
    .code      (code),
    .cal       (dout[6]),
    .trial_rst (dout[7]),
    .strobe    (dout[8]),
    .ready     (dout[9])
  );

  assign dout[5:0] = code ^ 6'b100000;

endmodule
