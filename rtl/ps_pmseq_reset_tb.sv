`timescale 1ns / 1ps

module ps_pmseq_reset_tb;

  logic CLK = 1'b0;
  logic PD = 1'b0;
  logic RST_N;
  logic CLAMP;
  logic HDR_OFF;

  logic clock_running = 1'b0;
  logic armed = 1'b0;
  logic stopped_power_up = 1'b0;
  int unknown_outputs = 0;
  int samples = 0;

  ps_pmseq dut (
    .CLK(CLK),
    .PD(PD),
    .RST_N(RST_N),
    .CLAMP(CLAMP),
    .HDR_OFF(HDR_OFF)
  );

  always #5 if (clock_running) CLK = ~CLK;

  // sampling, every 0.1 ns and 1 ps after every edge
  always @(negedge RST_N) armed = 1'b1;

  function automatic logic known(logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic sample();
    if (armed) begin
      samples++;
      if (!known(CLAMP) || !known(HDR_OFF)) begin
        unknown_outputs++;
        if (unknown_outputs <= 10)
          $display("%0.3f ns: CLAMP=%b HDR_OFF=%b PD=%b RST_N=%b CLK=%b",
                   $realtime, CLAMP, HDR_OFF, PD, RST_N, CLK);
      end
    end
  endtask

  always #0.1 sample();
  always @(CLK or PD or RST_N or CLAMP or HDR_OFF) #0.001 sample();

  task automatic in_low(real offset);
    @(negedge CLK);
    #(offset);
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge CLK);
  endtask

  task automatic stop_clock_low();
    in_low(1.0);
    clock_running = 1'b0;
  endtask

  task automatic stop_clock_high();
    @(posedge CLK);
    clock_running = 1'b0;
  endtask

  initial begin
    if ($test$plusargs("stopped"))
      stopped_power_up = 1'b1;

    RST_N = 1'b0;
    if (stopped_power_up) begin
      // power-up with no clock, clock started after the release
      PD = $test$plusargs("asleep");
      #30 RST_N = 1'b1;
      #20 clock_running = 1'b1;
      cycles(4);
      in_low(1.0);
      PD = 1'b0;
      cycles(3);

      // reset and release with the clock held low
      stop_clock_low();
      #3 RST_N = 1'b0;
      #10 RST_N = 1'b1;
      #10 clock_running = 1'b1;
      cycles(4);
    end else begin
      // power-up with the clock stopped, then running through reset, PD low
      #20 clock_running = 1'b1;
      cycles(3);
      in_low(1.0);
      RST_N = 1'b1;
      cycles(4);

      // reset while awake, PD low
      in_low(2.0);
      RST_N = 1'b0;
      cycles(2);
      in_low(1.0);
      RST_N = 1'b1;
      cycles(3);

      // reset while awake with PD high, released with PD high
      in_low(1.0);
      PD = 1'b1;
      #1 RST_N = 1'b0;
      cycles(2);
      in_low(1.0);
      RST_N = 1'b1;
      cycles(4);

      // exit, then reset asserted in the high phase
      in_low(1.0);
      PD = 1'b0;
      cycles(3);
      #2 RST_N = 1'b0;
      cycles(2);
      in_low(2.0);
      RST_N = 1'b1;
      cycles(3);

      // asleep, then reset and release with the clock stopped low
      in_low(1.0);
      PD = 1'b1;
      cycles(4);
      stop_clock_low();
      #5 RST_N = 1'b0;
      #10 RST_N = 1'b1;
      #10 PD = 1'b0;
      #10 clock_running = 1'b1;
      cycles(4);

      // asleep, reset with the clock stopped high, released in the low phase
      in_low(1.0);
      PD = 1'b1;
      cycles(4);
      stop_clock_high();
      #3 RST_N = 1'b0;
      #10 CLK = 1'b0;
      #5 RST_N = 1'b1;
      #5 clock_running = 1'b1;
      cycles(3);

      // awake, reset with the clock stopped high, PD low on release
      in_low(1.0);
      PD = 1'b0;
      cycles(3);
      stop_clock_high();
      #2 RST_N = 1'b0;
      #10 CLK = 1'b0;
      #5 RST_N = 1'b1;
      #5 clock_running = 1'b1;
      cycles(4);

      // reset released with PD high after a running clock, then stopped
      in_low(1.0);
      RST_N = 1'b0;
      PD = 1'b1;
      cycles(2);
      in_low(1.0);
      RST_N = 1'b1;
      cycles(3);
      stop_clock_low();
      #20;
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
