// ----------------------------------------------------------------------------
// seq_reset_tb.sv    known outputs after reset from an unknown start
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// One sequencer, its clock running (STOPPED = 0) or stopped low (1) or high
// (2) until the reset is released. Every register and input starts unknown.
module reset_case #(parameter int STOPPED = 0) (
    output int unknowns,
    output int samples,
    output logic done
);

    localparam realtime PERIOD  = 100.0;
    localparam realtime HALF    = PERIOD / 2.0;
    localparam realtime FALL_AT = 460.0;

    logic clk, rst_n, test, cmp;
    logic tm, ts1, ts0, strobe, sdo;
    logic running = 1'b0;
    logic armed   = 1'b0;
    int   shown   = 0;
    int   found;
    logic [4:0] outputs;

    seq dut (
        .test(test), .clk(clk), .rst_n(rst_n), .cmp(cmp),
        .tm(tm), .ts1(ts1), .ts0(ts0), .strobe(strobe), .sdo(sdo)
    );

    initial begin
        unknowns = 0;
        samples  = 0;
        done     = 1'b0;
        running  = STOPPED == 0;
        clk      = STOPPED == 2;
    end

    always begin
        #(HALF);
        if (running)
            clk = ~clk;
    end

    // ---- sampling -----------------------------------------------------------

    // Samples fall a quarter of a half period off the clock's edges.
    always begin
        #(HALF / 4.0);
        if (armed) begin
            outputs = {tm, ts1, ts0, strobe, sdo};
            found   = 0;
            samples++;
            foreach (outputs[bit_index])
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                    found++;
            if (found > 0) begin
                unknowns += found;
                if (shown < 20)
                    $display("UNKNOWN clock %s at %0.1f ns: tm ts1 ts0 strobe sdo = %b%b%b%b%b",
                             STOPPED == 0 ? "running" : STOPPED == 1 ? "stopped low" : "stopped high",
                             $realtime, tm, ts1, ts0, strobe, sdo);
                shown++;
            end
        end
        #(HALF * 3.0 / 4.0);
    end

    // ---- stimulus -----------------------------------------------------------

    initial begin
        rst_n = 1'bx;
        test  = 1'bx;
        cmp   = 1'bx;
        #230 rst_n = 1'b1;
        #(FALL_AT - 230) rst_n = 1'b0;

        // from the first clock after the fall, or at once with the clock stopped
        if (STOPPED == 0)
            @(posedge clk);
        else
            #1;
        armed = 1'b1;

        #1000 test = 1'b0;
        cmp = 1'b0;
        #250 rst_n = 1'b1;
        #40 running = 1'b1;

        // one whole sequence with known inputs
        repeat (3) @(negedge clk);
        #(HALF / 2.0) test = 1'b1;
        repeat (2) @(negedge clk);
        #(HALF / 2.0) test = 1'b0;
        repeat (60) begin
            @(negedge clk);
            cmp = ~cmp;
        end
        done = 1'b1;
    end

endmodule

module seq_reset_tb;

    int   unknowns_running, unknowns_low, unknowns_high;
    int   samples_running, samples_low, samples_high;
    logic done_running, done_low, done_high;

    reset_case #(.STOPPED(0)) clock_running (
        .unknowns(unknowns_running), .samples(samples_running), .done(done_running));
    reset_case #(.STOPPED(1)) clock_stopped_low (
        .unknowns(unknowns_low), .samples(samples_low), .done(done_low));
    reset_case #(.STOPPED(2)) clock_stopped_high (
        .unknowns(unknowns_high), .samples(samples_high), .done(done_high));

    initial begin
        wait (done_running && done_low && done_high);
        $display("samples = %0d", samples_running + samples_low + samples_high);
        $display("unknown_outputs = %0d", unknowns_running + unknowns_low + unknowns_high);
        $finish;
    end

    initial begin
        #100000;
        $display("the reset test timed out");
        $fatal(1);
    end

endmodule
