`timescale 1ns / 1fs

// the macro model needs +model_params=FILE
module ps_pmseq_tb;

    localparam real PERIOD = 10.0;
    localparam real T_WAKE = 2.0;
    localparam real NEAR = 0.05;

    logic CLK = 0;
    logic PD = 0;
    logic RST_N;
    logic CLAMP, HDR_OFF;
    logic [3:0] A = 0;
    logic WE = 0;
    logic [15:0] D = 0;
    logic [15:0] Q;

    logic [15:0] stored [0:15];
    logic [15:0] held;
    int failures = 0;
    int checks = 0;
    int seed = 7;

    ps_pmseq sequencer (.CLK(CLK), .PD(PD), .RST_N(RST_N), .CLAMP(CLAMP), .HDR_OFF(HDR_OFF));
    ps_core_model macro (.CLK(CLK), .A(A), .WE(WE), .D(D), .Q(Q), .PD(PD), .HDR_OFF(HDR_OFF), .CLAMP(CLAMP));

    // rises at 10 ns and every period after
    initial begin
        #(PERIOD);
        forever begin
            CLK = 1;
            #(PERIOD / 2) CLK = 0;
            #(PERIOD / 2);
        end
    end

    task automatic expect_bit(string what, logic value, logic wanted);
        checks++;
        if (value !== wanted) begin
            failures++;
            $display("%0.3f ns: %s is %b, expected %b", $realtime, what, value, wanted);
        end
    endtask

    task automatic expect_word(string what, logic [15:0] wanted);
        checks++;
        if (Q !== wanted) begin
            failures++;
            $display("%0.3f ns: %s: Q %h, expected %h", $realtime, what, Q, wanted);
        end
    endtask

    // Each access presents its inputs 0.5 ns before its rise and ends 9.5 ns
    // after it, where Q is judged.
    task automatic write_word(logic [3:0] address, logic [15:0] data);
        A = address;
        WE = 1;
        D = data;
        @(posedge CLK);
        #0.35 WE = 0;
        #9.15;
        stored[address] = data;
        held = data;
    endtask

    task automatic read_word(string what, logic [3:0] address);
        A = address;
        WE = 0;
        @(posedge CLK);
        #9.5;
        expect_word(what, stored[address]);
        held = stored[address];
    endtask

    // asleep: a write presented every cycle must change nothing and Q must
    // keep the last word read
    task automatic asleep(int cycles);
        repeat (cycles) begin
            A = $random(seed);
            WE = 1;
            D = $random(seed);
            @(posedge CLK);
            #0.2 expect_bit("CLAMP asleep", CLAMP, 1);
            #9.3 expect_word("Q held asleep", held);
            expect_bit("HDR_OFF asleep", HDR_OFF, 1);
        end
        WE = 0;
    endtask

    // entry with PD raised at the given time after the last access's end
    // (R + 9.5 ns); CLAMP rises at the first rise that sees PD and the
    // header opens at the fall after it. PD that comes after the next rise
    // lets that rise's access (the same address again) go on.
    task automatic enter(real delay);
        #(delay) PD = 1;
        if (delay > 0.5) expect_bit("CLAMP in the cycle that PD came in", CLAMP, 0);
        @(posedge CLK);
        #0.2 expect_bit("CLAMP after the entry rise", CLAMP, 1);
        expect_bit("HDR_OFF before the entry fall", HDR_OFF, 0);
        @(negedge CLK);
        #0.2 expect_bit("HDR_OFF after the entry fall", HDR_OFF, 1);
        #4.3 expect_word("Q held through entry", held);
    endtask

    // exit: PD falls at the given time after a fall, the header closes at
    // once and the read at the next rise returns the stored word
    task automatic leave(real after_fall, logic [3:0] address);
        @(negedge CLK);
        #(after_fall) PD = 0;
        #0.01 expect_bit("HDR_OFF at the release", HDR_OFF, 0);
        expect_bit("CLAMP until the wake rise", CLAMP, 1);
        A = address;
        WE = 0;
        @(posedge CLK);
        #0.2 expect_bit("CLAMP after the wake rise", CLAMP, 0);
        #9.3 expect_word("first read after wake", stored[address]);
        held = stored[address];
    endtask

    task automatic read_all(string what);
        for (int w = 0; w < 16; w++) read_word(what, w);
    endtask

    initial begin : run
        int violations;

        // reset with PD low, released in a low phase
        RST_N = 0;
        #1 expect_bit("CLAMP in reset", CLAMP, 1);
        expect_bit("HDR_OFF in reset", HDR_OFF, 1);
        @(negedge CLK);
        #1 RST_N = 1;
        #0.01 expect_bit("HDR_OFF at the reset release", HDR_OFF, 0);
        @(posedge CLK);
        #0.2 expect_bit("CLAMP after the first rise", CLAMP, 0);
        #9.3;

        for (int w = 0; w < 16; w++) write_word(w, $random(seed));
        read_all("read after reset");

        // entries with PD well inside the low phase and near either edge,
        // exits at the fall and up to t_wake before the rise
        read_word("read before entry", 3);
        enter(0.2);
        asleep(3);
        leave(1.0, 3);

        read_word("read before entry", 9);
        enter(0.5 - NEAR);
        asleep(1);
        leave(NEAR, 12);

        read_word("read before entry", 5);
        enter(0.5 + NEAR);
        asleep(2);
        leave(PERIOD / 2 - T_WAKE, 5);

        read_word("read before entry", 14);
        enter(5.5 - NEAR);
        asleep(1);
        leave(2.0, 0);

        read_word("read before entry", 6);
        enter(5.5 + NEAR);
        asleep(2);
        leave(NEAR, 6);

        // a word written just before entry is the one read after wake
        write_word(11, 16'h3c3c);
        enter(0.2);
        asleep(2);
        leave(1.0, 11);
        read_all("read after the entries");

        // PD pulse over one rise: one cycle with no access, no header
        read_word("read before a short pulse", 2);
        #0.2 PD = 1;
        @(posedge CLK);
        #0.2 expect_bit("CLAMP in a short pulse", CLAMP, 1);
        #2.0 PD = 0;
        #7.3 expect_word("Q held in a short pulse", held);
        expect_bit("HDR_OFF in a short pulse", HDR_OFF, 0);
        read_word("read after a short pulse", 7);

        // PD pulses inside a low phase and inside a high phase: not seen
        @(negedge CLK);
        #1.0 PD = 1;
        #2.0 PD = 0;
        read_word("read after a pulse in the low phase", 8);
        #1.0 PD = 1;
        #2.0 PD = 0;
        read_word("read after a pulse in the high phase", 9);
        expect_bit("HDR_OFF after the pulses", HDR_OFF, 0);

        // reset while awake with PD low: asserted after the access's output,
        // released in the next low phase with PD still low
        read_word("read before reset", 4);
        @(negedge CLK);
        #2.0 RST_N = 0;
        #0.01 expect_bit("CLAMP at reset", CLAMP, 1);
        expect_bit("HDR_OFF at reset", HDR_OFF, 1);
        @(negedge CLK);
        #1.0 RST_N = 1;
        #0.01 expect_bit("HDR_OFF at the release with PD low", HDR_OFF, 0);
        A = 4'd10;
        @(posedge CLK);
        #9.5 expect_word("first read after reset with PD low", stored[10]);
        held = stored[10];

        // reset with PD high: still asleep after the release, woken by PD
        PD = 1;
        @(negedge CLK);
        #2.0 RST_N = 0;
        @(negedge CLK);
        @(negedge CLK);
        #1.0 RST_N = 1;
        #0.01 expect_bit("HDR_OFF at the release with PD high", HDR_OFF, 1);

        // long enough for VDDP to collapse, so the wake read follows its recovery
        asleep(2000);
        leave(1.0, 13);
        read_all("read after reset with PD high");

        // many entries at random legal times
        repeat (20) begin
            write_word($random(seed), $random(seed));
            read_word("read before a random entry", $random(seed));
            enter(({$random(seed)} % 2) ? 0.1 + {$random(seed)} % 30 / 100.0 : 0.6 + {$random(seed)} % 40 / 10.0);
            asleep(1 + {$random(seed)} % 3);
            leave({$random(seed)} % 30 / 10.0, $random(seed));
        end
        read_all("final read");

        violations = macro.violations;
        $display("checks = %0d", checks);
        $display("model_violations = %0d", violations);
        $display("failures = %0d", failures + violations);
        $finish;
    end

endmodule
