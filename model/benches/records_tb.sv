`timescale 1ns / 1fs

module records_tb;

    localparam real PERIOD = 10.0;
    localparam real T_WAKE = 2.0;
    localparam real CLK_TO_Q = 0.1;
    localparam int RANDOM_OPERATIONS = 3000;

    logic CLK = 0;
    logic [3:0] A = 0;
    logic WE = 0;
    logic [15:0] D = 0;
    logic PD = 0;
    logic HDR_OFF = 0;
    logic CLAMP = 0;
    logic [15:0] Q;

    int march_pass = 0, march_fail = 0;
    int random_pass = 0, random_fail = 0;
    int sleeps = 0;
    logic [15:0] shadow [0:15];
    logic [15:0] last_q;
    int seed = 20241;

    ps_core_model dut (.*);

    initial begin
        #(PERIOD);
        forever begin
            CLK = 1;
            #(PERIOD / 2) CLK = 0;
            #(PERIOD / 2);
        end
    end

    // one access: inputs set 0.35 ns after the rise before it, Q judged
    // 0.25 ns before the next rise
    task automatic cycle(input logic write, input logic [3:0] address, input logic [15:0] data);
        A = address;
        WE = write;
        D = data;
        @(posedge CLK);
        #0.35;
        WE = 0;
        #(PERIOD - 0.6);
    endtask

    int shown = 0;

    function automatic bit check(string record, input logic [15:0] expected);
        if (Q === expected) return 1;
        shown++;
        if (shown <= 20) $display("%s: %0.2f ns: Q %h, expected %h", record, $realtime, Q, expected);
        return 0;
    endfunction

    task automatic count_march(input logic [15:0] expected);
        if (check("march", expected)) march_pass++;
        else march_fail++;
    endtask

    task automatic count_random(string record, input logic [15:0] expected);
        if (check(record, expected)) random_pass++;
        else random_fail++;
    endtask

    task automatic march_read(input logic [3:0] address, input logic [15:0] expected);
        cycle(0, address, 0);
        count_march(expected);
    endtask

    task automatic march_write(input logic [3:0] address, input logic [15:0] data);
        cycle(1, address, data);
    endtask

    // March C-: up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0
    task automatic march(input logic [15:0] zero);
        logic [15:0] one;
        one = ~zero;
        for (int w = 0; w < 16; w++) march_write(w, zero);
        for (int w = 0; w < 16; w++) begin march_read(w, zero); march_write(w, one); end
        for (int w = 0; w < 16; w++) begin march_read(w, one); march_write(w, zero); end
        for (int w = 15; w >= 0; w--) begin march_read(w, zero); march_write(w, one); end
        for (int w = 15; w >= 0; w--) begin march_read(w, one); march_write(w, zero); end
        for (int w = 0; w < 16; w++) march_read(w, zero);
    endtask

    // power-down as ps_pmseq makes it: PD raised some time in the cycle,
    // CLAMP from the next rise, the header at the fall after; PD released
    // in a low phase at least T_WAKE before the rise, the header closed at
    // once and CLAMP released just after that rise
    task automatic power_down(int cycles, real release_time);
        int step;

        // PD rises in a low or a high phase, 0.2 ns or more from an edge
        step = {$random(seed)} % 92;
        #(step < 46 ? 0.2 + step / 10.0 : 0.8 + step / 10.0);
        PD = 1;
        @(posedge CLK);
        #(CLK_TO_Q) CLAMP = 1;
        @(negedge CLK);
        #(CLK_TO_Q) HDR_OFF = 1;
        repeat (cycles) @(negedge CLK);
        #(release_time);
        PD = 0;
        HDR_OFF = 0;
        @(posedge CLK);
        #(CLK_TO_Q) CLAMP = 0;
        #(PERIOD - 0.6 - CLK_TO_Q);
        sleeps++;
    endtask

    initial begin : records
        int operation, address, flagged, legal;
        logic [15:0] data;

        @(negedge CLK);
        march(16'h0000);
        march(16'h5555);

        for (int w = 0; w < 16; w++) begin
            shadow[w] = $random(seed);
            cycle(1, w, shadow[w]);
        end
        last_q = shadow[15];
        for (int k = 0; k < RANDOM_OPERATIONS; k++) begin
            operation = {$random(seed)} % 10;
            address = {$random(seed)} % 16;
            if (operation < 4) begin
                data = $random(seed);
                cycle(1, address, data);
                shadow[address] = data;
                last_q = data;
            end else if (operation < 9) begin
                cycle(0, address, 0);
                count_random("random", shadow[address]);
                last_q = shadow[address];
            end else begin
                @(negedge CLK);
                power_down(1 + {$random(seed)} % 5, ({$random(seed)} % 30) / 30.0 * (PERIOD / 2 - T_WAKE));
                count_random("random hold", last_q);
                cycle(0, address, 0);
                count_random("random wake", shadow[address]);
                last_q = shadow[address];
            end
        end
        legal = dut.violations;

        // illegal: CLAMP released while the header is still open, then a read
        @(negedge CLK);
        PD = 1;
        @(posedge CLK);
        #(CLK_TO_Q) CLAMP = 1;
        @(negedge CLK);
        #(CLK_TO_Q) HDR_OFF = 1;
        @(negedge CLK);
        #1.0;
        PD = 0;
        CLAMP = 0;
        cycle(0, 0, 0);
        flagged = dut.violations > legal && Q === 16'hx;

        $display("march_pass = %0d", march_pass);
        $display("march_fail = %0d", march_fail);
        $display("random_pass = %0d", random_pass);
        $display("random_fail = %0d", random_fail);
        $display("power_downs = %0d", sleeps);
        $display("legal_violations = %0d", legal);
        $display("illegal_flagged = %0d", flagged);
        $finish;
    end

endmodule
