module ps_pmseq (
  input  logic CLK,
  input  logic PD,
  input  logic RST_N,
  output logic CLAMP,
  output logic HDR_OFF
);

  logic wake;
  logic header_clear_n;
  logic clock_enable;
  logic gated_clock;
  logic header_clock;
  logic awake_q;
  logic header_q;

  assign wake = RST_N & ~PD;
  assign header_clear_n = ~wake;

  // The enable changes only while CLK is low: header_q loads at the clock
  // fall, and PD and RST_N are released in the low phase. At reset
  // assertion it falls at once, while both flops are held.
  assign clock_enable = ~header_q;

  ps_pmseq_clock_gate clock_gate (
    .CLK(CLK),
    .ENABLE(clock_enable),
    .GATED_CLOCK(gated_clock)
  );

  assign header_clock = ~gated_clock;

  // clamp flop
  always_ff @(posedge gated_clock or negedge RST_N)
    if (!RST_N)
      awake_q <= 1'b0;
    else
      awake_q <= ~PD;

  // Header flop, set by reset and cleared at once by a legal release. It
  // needs both an asynchronous set and clear, which synthesis would emulate
  // with several flops and a mux that can glitch, so the kit's set-reset flop
  // is placed by name. SET_B and RESET_B are never asserted together for
  // longer than one gate delay, and set wins in the RTL, the kit model and
  // its Liberty.
`ifdef SYNTHESIS
  sg13g2_sdfbbp_1 header_flop (
    .CLK(header_clock),
    .D(CLAMP),
    .SCD(1'b0),
    .SCE(1'b0),
    .SET_B(RST_N),
    .RESET_B(header_clear_n),
    .Q(header_q),
    .Q_N()
  );
`else
  always_ff @(posedge header_clock or negedge RST_N or negedge header_clear_n)
    if (!RST_N)
      header_q <= 1'b1;
    else if (!header_clear_n)
      header_q <= 1'b0;
    else
      header_q <= CLAMP;
`endif

  // each output from one flop
  assign CLAMP = ~awake_q;
  assign HDR_OFF = header_q;

endmodule

// Kept as its own module so that synthesis cannot merge the clock inversion
// of the header flop into a second gate on CLK. CLK must reach one gate pin
// only, because every cell on the raw clock switches through power-down.
(* keep_hierarchy *)
module ps_pmseq_clock_gate (
  input  logic CLK,
  input  logic ENABLE,
  output logic GATED_CLOCK
);

  assign GATED_CLOCK = CLK & ENABLE;

endmodule
