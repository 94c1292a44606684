// ----------------------------------------------------------------------------
// seq_tb.sv          self-checking sequencer testbench
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_tb;

    localparam realtime PERIOD  = 100.0;   // 10 MHz, the bench clock's maximum
    localparam realtime HALF    = PERIOD / 2.0;
    localparam realtime QUARTER = PERIOD / 4.0;

    logic clk = 1'b0;
    logic rst_n, test, cmp;
    logic tm, ts1, ts0, strobe, sdo;

    logic       want_tm, want_strobe_window, want_sdo;
    logic [1:0] want_ts;
    int         age;

    int failures  = 0;
    int checks    = 0;
    int started   = 0;
    int planned   = 0;
    int seed      = 20260101;
    int strobe_rises;
    logic window_at_rise = 1'b0;
    logic [2:0] pattern = 3'b000;
    logic [2:0] read_back;

    seq dut (
        .test(test), .clk(clk), .rst_n(rst_n), .cmp(cmp),
        .tm(tm), .ts1(ts1), .ts0(ts0), .strobe(strobe), .sdo(sdo)
    );

    seq_model model (
        .clk(clk), .rst_n(rst_n), .test(test), .cmp(cmp),
        .tm(want_tm), .ts(want_ts), .strobe_window(want_strobe_window),
        .sdo(want_sdo), .age(age)
    );

    // ---- failures -----------------------------------------------------------

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns, age %0d: %s", $realtime, age, what);
    endtask

    task automatic expect_bit(input string name, input logic got, input logic want);
        checks++;
        if (got !== want)
            fail($sformatf("%s is %b, expected %b", name, got, want));
    endtask

    task automatic check_levels(input logic strobe_high);
        expect_bit("tm", tm, want_tm);
        expect_bit("ts1", ts1, want_ts[1]);
        expect_bit("ts0", ts0, want_ts[0]);
        expect_bit("sdo", sdo, want_sdo);
        expect_bit("strobe", strobe, strobe_high);
    endtask

    // ---- clock --------------------------------------------------------------

    // The rise counter is cleared here, ahead of the edge, so that a strobe
    // rise in the same time step is never lost to process ordering.
    initial forever begin
        #(HALF) strobe_rises = 0;
        clk = 1'b1;
        #(HALF) clk = 1'b0;
    end

    // ---- checks every clock -------------------------------------------------

    always @(posedge clk) begin
        #0.001 window_at_rise = want_strobe_window;
        #(QUARTER - 0.001);
        check_levels(want_strobe_window);
    end

    always @(negedge clk) begin
        #(QUARTER);
        check_levels(1'b0);
        checks++;
        if (strobe_rises != (window_at_rise ? 1 : 0))
            fail($sformatf("strobe rose %0d times in this clock, expected %0d",
                           strobe_rises, window_at_rise ? 1 : 0));
    end

    always @(posedge strobe) begin
        strobe_rises++;
        checks++;
        if (clk !== 1'b1)
            fail("strobe rose while clk was low");
    end

    always @(negedge strobe) begin
        checks++;
        if (clk !== 1'b0 && rst_n !== 1'b0)
            fail("strobe fell while clk was high");
    end

    always @(negedge rst_n) begin
        #1;
        checks++;
        if ({tm, ts1, ts0, strobe, sdo} !== 5'b01100)
            fail($sformatf("outputs tm ts1 ts0 strobe sdo are %b 1 ns into reset, expected 01100",
                           {tm, ts1, ts0, strobe, sdo}));
    end

    always @(posedge tm) started++;

    // ---- tester -------------------------------------------------------------

    // cmp carries the wanted verdict only from the fall in clock 14 to the
    // fall in clock 15, and its inverse elsewhere in the step, so a capture
    // on any edge but 15 stores the wrong bit.
    always @(negedge clk) begin
        if (age >= 0 && age < 48)
            cmp <= (age % 16 == 14) ? pattern[age / 16] : ~pattern[age / 16];
        else
            cmp <= 1'($random(seed));
    end

    // sdo as the tester reads it, on the falling edges after tm falls
    always @(negedge clk) begin
        if (age >= 48 && age <= 50) begin
            read_back[age - 48] = sdo;
            if (age == 50) begin
                checks++;
                if (read_back !== pattern)
                    fail($sformatf("tester read TX BT RX = %b %b %b, expected %b %b %b",
                                   read_back[0], read_back[1], read_back[2],
                                   pattern[0], pattern[1], pattern[2]));
            end
        end
    end

    // ---- stimulus -----------------------------------------------------------

    // Stimulus changes in the low half, a quarter period before the next rise.
    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
        #(QUARTER);
    endtask

    task automatic pulse(input int length);
        test = 1'b1;
        clocks(length);
        test = 1'b0;
    endtask

    task automatic wait_age(input int wanted);
        int waited = 0;
        while (age != wanted && waited < 100) begin
            @(negedge clk);
            waited++;
        end
        if (age != wanted)
            fail($sformatf("the reference never reached age %0d", wanted));
    endtask

    task automatic finish_sequence;
        int waited = 0;
        while (age < 0 && waited < 8) begin
            @(negedge clk);
            waited++;
        end
        if (age < 0)
            fail("the reference started no sequence");
        wait_age(-1);
        clocks(4);
    endtask

    task automatic run_sequence(input logic [2:0] verdict_pattern, input int length);
        pattern = verdict_pattern;
        planned++;
        pulse(length);
        finish_sequence();
    endtask

    initial begin
        rst_n = 1'b0;
        test  = 1'b0;
        cmp   = 1'b0;
        clocks(3);
        rst_n = 1'b1;
        clocks(3);

        // every verdict pattern, test held for the minimum two clocks
        for (int code = 0; code < 8; code++)
            run_sequence(3'(code), 2);

        // test held high through the sequence and long after it
        pattern = 3'b101;
        planned++;
        test = 1'b1;
        clocks(150);
        test = 1'b0;
        clocks(5);

        // A one-clock pulse is seen by exactly one rising edge, which is a
        // rise like any other, so it starts one whole sequence.
        pattern = 3'b110;
        planned++;
        pulse(1);
        wait_age(20);
        clocks(1);
        pulse(3);                  // raised again mid-sequence, ignored
        wait_age(-1);
        clocks(4);
        run_sequence(3'b001, 2);   // raised again once idle

        // a pulse inside one low half, seen by no rising edge
        @(negedge clk);
        #(QUARTER / 2.0) test = 1'b1;
        #(QUARTER) test = 1'b0;
        clocks(60);

        // reset in step 1, during the first strobe
        pattern = 3'b011;
        planned++;
        pulse(2);
        wait_age(28);
        @(posedge clk);
        #(QUARTER / 2.0) rst_n = 1'b0;
        clocks(3);
        rst_n = 1'b1;
        clocks(3);
        run_sequence(3'b110, 2);

        // reset in the shift, after the TX bit
        pattern = 3'b111;
        planned++;
        pulse(2);
        wait_age(49);
        #(QUARTER) rst_n = 1'b0;
        clocks(2);
        rst_n = 1'b1;
        clocks(3);
        run_sequence(3'b000, 2);

        // reset in step 0 with test still high, lowered during the reset
        pattern = 3'b010;
        planned++;
        test = 1'b1;
        wait_age(5);
        #(QUARTER) rst_n = 1'b0;
        clocks(2);
        test = 1'b0;
        clocks(1);
        rst_n = 1'b1;
        clocks(3);
        run_sequence(3'b100, 4);

        checks++;
        if (started != planned)
            fail($sformatf("%0d sequences started, expected %0d", started, planned));
        $display("sequences = %0d", started);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a bench that stops short prints no failure count
    initial begin
        #(PERIOD * 2000);
        $display("the testbench timed out");
        $fatal(1);
    end

endmodule
