`timescale 1ns / 1ps

module ps_pmseq_seq_tb;

  localparam real HALF_PERIOD = 5.0;
  localparam real MIN_WIDTH = 0.2;
  localparam real ENTRY_GAP = 1.0;

  logic CLK = 1'b0;
  logic PD = 1'b0;
  logic RST_N = 1'b0;
  logic CLAMP;
  logic HDR_OFF;

  logic armed = 1'b0;
  int failures = 0;
  int checks = 0;
  int asleep_rises = 0;
  int wake_reads = 0;

  ps_pmseq dut (
    .CLK(CLK),
    .PD(PD),
    .RST_N(RST_N),
    .CLAMP(CLAMP),
    .HDR_OFF(HDR_OFF)
  );

  always #(HALF_PERIOD) CLK = ~CLK;

  task automatic fail(string message);
    failures++;
    if (failures <= 20)
      $display("%0.3f ns: %s (CLAMP=%b HDR_OFF=%b PD=%b RST_N=%b)",
               $realtime, message, CLAMP, HDR_OFF, PD, RST_N);
  endtask

  // reference: CLAMP takes PD at each rise, HDR_OFF follows CLAMP at the
  // next fall and drops at once on a release
  logic expected_clamp = 1'b1;
  logic expected_header = 1'b1;

  always @(posedge CLK or negedge RST_N)
    if (!RST_N)
      expected_clamp <= 1'b1;
    else
      expected_clamp <= PD;

  always @(negedge CLK)
    if (RST_N && PD && expected_clamp)
      expected_header = 1'b1;

  always @(PD or RST_N)
    if (!RST_N)
      expected_header = 1'b1;
    else if (!PD)
      expected_header = 1'b0;

  // comparison between edges
  initial begin
    #0.05;
    forever begin
      if (armed) begin
        checks++;
        if (CLAMP !== expected_clamp)
          fail($sformatf("CLAMP is not %b", expected_clamp));
        if (HDR_OFF !== expected_header)
          fail($sformatf("HDR_OFF is not %b", expected_header));
      end
      #0.1;
    end
  end

  // pulses and order
  realtime clamp_changed = 0.0;
  realtime header_changed = 0.0;

  always @(CLAMP) begin
    if (armed && $realtime - clamp_changed < MIN_WIDTH)
      fail("CLAMP pulse");
    if (armed && CLAMP === 1'b0 && (HDR_OFF !== 1'b0 || $realtime - header_changed < MIN_WIDTH))
      fail("CLAMP fell before the header was on");
    if (armed && CLAMP === 1'b0)
      wake_reads++;
    clamp_changed = $realtime;
  end

  always @(HDR_OFF) begin
    if (armed && $realtime - header_changed < MIN_WIDTH)
      fail("HDR_OFF pulse");
    if (armed && RST_N && HDR_OFF === 1'b1 && (CLAMP !== 1'b1 || $realtime - clamp_changed < ENTRY_GAP))
      fail("HDR_OFF rose before CLAMP");
    header_changed = $realtime;
  end

  // the sequencer's own clock stops while asleep
  always @(posedge dut.gated_clock)
    if (armed && RST_N && HDR_OFF === 1'b1)
      fail("clock running while asleep");

  always @(posedge CLK)
    if (armed && RST_N && HDR_OFF === 1'b1)
      asleep_rises++;

  task automatic in_low(real offset);
    @(negedge CLK);
    #(offset);
  endtask

  task automatic before_rise(real setup);
    @(negedge CLK);
    #(HALF_PERIOD - setup);
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge CLK);
  endtask

  int seed = 7;
  int choice;

  initial begin
    // reset with PD low, released in the low phase
    cycles(2);
    in_low(0.5);
    armed = 1'b1;
    cycles(1);
    in_low(1.0);
    RST_N = 1'b1;
    cycles(3);

    // entry with PD just after the fall, exit at t_wake
    in_low(0.3);
    PD = 1'b1;
    cycles(5);
    before_rise(3.0);
    PD = 1'b0;
    cycles(3);

    // entry with PD just before the rise, exit just after the fall
    before_rise(0.3);
    PD = 1'b1;
    cycles(4);
    in_low(0.3);
    PD = 1'b0;
    cycles(3);

    // exit just before the rise, PD again just after the wake edge
    in_low(1.0);
    PD = 1'b1;
    cycles(4);
    before_rise(0.3);
    PD = 1'b0;
    @(posedge CLK);
    #0.3 PD = 1'b1;
    cycles(5);

    // PD low for 2 ns inside one low phase while asleep
    in_low(1.0);
    PD = 1'b0;
    #2 PD = 1'b1;
    cycles(4);

    // PD low across one rise while asleep
    before_rise(3.0);
    PD = 1'b0;
    in_low(0.5);
    PD = 1'b1;
    cycles(4);

    // exit, then PD high for 2 ns inside one low phase while awake
    before_rise(3.0);
    PD = 1'b0;
    cycles(3);
    in_low(1.0);
    PD = 1'b1;
    #2 PD = 1'b0;
    cycles(3);

    // PD high across one rise while awake
    before_rise(2.0);
    PD = 1'b1;
    in_low(0.5);
    PD = 1'b0;
    cycles(3);

    // reset while awake with PD high, released asleep, then exit
    in_low(1.0);
    PD = 1'b1;
    #1 RST_N = 1'b0;
    cycles(2);
    in_low(1.0);
    RST_N = 1'b1;
    cycles(4);
    before_rise(3.0);
    PD = 1'b0;
    cycles(3);

    // reset while asleep, released with PD low
    in_low(1.0);
    PD = 1'b1;
    cycles(3);
    in_low(2.0);
    RST_N = 1'b0;
    in_low(1.0);
    PD = 1'b0;
    cycles(2);
    in_low(2.0);
    RST_N = 1'b1;
    cycles(3);

    // random PD changes in the low phase, fixed seed
    repeat (400) begin
      choice = $urandom(seed) % 8;
      seed = seed + 1;
      case (choice)
        0, 1, 2: in_low(0.3 + 0.1 * ($urandom(seed) % 45));
        3: cycles(1 + $urandom(seed) % 3);
        default: ;
      endcase
      if (choice < 3)
        PD = ~PD;
      else if (choice == 7) begin
        in_low(0.5);
        RST_N = 1'b0;
        cycles(1 + $urandom(seed) % 2);
        in_low(0.3 + 0.1 * ($urandom(seed) % 45));
        PD = $urandom(seed) % 2;
        in_low(1.0);
        RST_N = 1'b1;
      end
      seed = seed + 1;
    end
    cycles(3);

    if (asleep_rises == 0)
      fail("never asleep with the clock running");
    if (wake_reads == 0)
      fail("never woke");
    $display("checks = %0d", checks);
    $display("asleep_rises = %0d", asleep_rises);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
