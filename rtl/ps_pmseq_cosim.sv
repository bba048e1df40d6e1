`timescale 1ps/1ps

// ngspice's d_cosim holds its outputs at 0 until the first input event, so
// the outputs leave inverted and a kit inverter in transistors turns each
// back. The sequencer then reads asleep from time 0, as its reset makes it.
module ps_pmseq_cosim (
  input  logic [2:0] pins,
  output logic [1:0] handover
);

  logic clamp;
  logic header_off;

  ps_pmseq sequencer (
    .CLK(pins[0]),
    .PD(pins[1]),
    .RST_N(pins[2]),
    .CLAMP(clamp),
    .HDR_OFF(header_off)
  );

  assign handover = {~clamp, ~header_off};

endmodule
