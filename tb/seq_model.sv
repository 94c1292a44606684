// ----------------------------------------------------------------------------
// seq_model.sv       reference of the self-test protocol table
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       cmp,
    output logic       tm,
    output logic [1:0] ts,
    output logic       strobe_window,
    output logic       sdo,
    output int         age
);

    // protocol counts, in rising edges
    localparam int STEP_CLOCKS  = 16;
    localparam int STEPS        = 3;
    localparam int FIRST_STROBE = 13;
    localparam int DECIDE       = 14;
    localparam int CAPTURE      = 15;
    localparam int SHIFT_START  = STEPS * STEP_CLOCKS;
    localparam int LAST_AGE     = SHIFT_START + STEPS;
    localparam logic [1:0] IDLE_CODE = 2'b11;

    // test as seen by the last three rising edges, newest first
    logic [2:0] seen;

    // verdict bits, TX in bit 0
    logic [2:0] verdict;

    // Edge n starts a sequence when edge n-2 was the first to see test high,
    // so a two-clock pulse starts on the third edge. The edge that drives sdo
    // back to 0 ends a sequence; a rise that would start earlier is dropped.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seen    <= 3'b000;
            age     <= -1;
            verdict <= 3'b000;
        end else begin
            seen <= {seen[1:0], test};

            if ((age < 0 || age >= LAST_AGE) && seen[1] && !seen[2])
                age <= 0;
            else if (age >= 0 && age < LAST_AGE)
                age <= age + 1;
            else
                age <= -1;

            if (age >= 0 && age < SHIFT_START && (age + 1) % STEP_CLOCKS == CAPTURE)
                verdict[(age + 1) / STEP_CLOCKS] <= cmp;
        end
    end

    // outputs held after each edge
    always_comb begin
        tm            = age >= 0 && age < SHIFT_START;
        ts            = tm ? 2'(age / STEP_CLOCKS) : IDLE_CODE;
        strobe_window = tm && (age % STEP_CLOCKS == FIRST_STROBE || age % STEP_CLOCKS == DECIDE);
        sdo           = age >= SHIFT_START && age < LAST_AGE ? verdict[age - SHIFT_START] : 1'b0;
    end

endmodule
