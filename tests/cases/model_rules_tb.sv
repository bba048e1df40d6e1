`timescale 1ns / 1fs

// each power-mode rule of the model broken once, then a legal recovery
module model_rules_tb;

    logic CLK = 0;
    logic [3:0] A = 4'd5;
    logic WE = 0;
    logic [15:0] D = 16'h1234;
    logic PD = 0;
    logic HDR_OFF = 0;
    logic CLAMP = 0;
    logic [15:0] Q;

    ps_core_model dut (.*);

    initial begin
        #10;
        forever begin
            CLK = 1;
            #5 CLK = 0;
            #5;
        end
    end

    initial begin
        WE = 1;
        @(posedge CLK);
        #0.5 WE = 0;
        @(posedge CLK);
        #9.0 $display("q_read = %0d", Q === 16'h1234);

        HDR_OFF = 1;
        #0.1 $display("header_rule = %0d", dut.violations);

        CLAMP = 1;
        #0.1 CLAMP = 0;
        #0.1 $display("clamp_rule = %0d", dut.violations);

        @(posedge CLK);
        #9.0 $display("q_unknown = %0d", Q === 16'hx);
        $display("recovery_rule = %0d", dut.violations);

        HDR_OFF = 0;
        @(posedge CLK);
        @(posedge CLK);
        #9.0 $display("q_recovered = %0d", Q === 16'h1234);
        $display("violations = %0d", dut.violations);
        $finish;
    end

endmodule
