`timescale 1ns / 1fs

module macro_read_tb;

    logic CLK = 0;
    logic [3:0] A = 0;
    logic WE = 0;
    logic [15:0] D = 0;
    logic PD = 0;
    logic HDR_OFF = 0;
    logic CLAMP = 0;
    logic [15:0] Q;
    int errors = 0;

    // half period of the clock, 5 ns at 100 MHz unless +half_period_ns= is given
    real half_period = 5.0;
    initial void'($value$plusargs("half_period_ns=%f", half_period));

    ps_core_model dut (.*);

    localparam logic [15:0] CHECKER = 16'h5555;
    localparam logic [15:0] INVERSE = 16'haaaa;

    logic [3:0] address [1:9] = '{4'd0, 4'd15, 4'd0, 4'd15, 4'd0, 4'd15, 4'd0, 4'd0, 4'd0};
    logic write [1:9] = '{1, 1, 0, 0, 0, 0, 0, 1, 0};
    logic [15:0] expect_q [1:9] = '{CHECKER, INVERSE, CHECKER, INVERSE, CHECKER, INVERSE, CHECKER, INVERSE, INVERSE};

    initial begin
        #(2 * half_period);
        forever begin
            CLK = 1;
            #(half_period) CLK = 0;
            #(half_period);
        end
    end

    initial begin
        A = 0;
        WE = 1;
        D = CHECKER;
        for (int k = 1; k <= 9; k++) begin
            @(posedge CLK);
            #0.35;
            if (k < 9) begin
                A = address[k + 1];
                WE = write[k + 1];
                D = (k + 1 == 2 || k + 1 == 8) ? INVERSE : CHECKER;
            end
            if (k == 2 || k == 6) begin
                #(2 * half_period - 0.8);
                dut.power_window(k == 2);
                #0.2;
            end else begin
                #(2 * half_period - 0.6);
            end
            if (Q !== expect_q[k]) begin
                errors++;
                $display("cycle %0d: Q %h, expected %h", k, Q, expect_q[k]);
            end
        end
        dut.report();
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
