// ----------------------------------------------------------------------------
// seq.sv             self-test sequencer with serial verdict
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq (
    input  logic test,
    input  logic clk,
    input  logic rst_n,
    input  logic cmp,
    output logic tm,
    output logic ts1,
    output logic ts0,
    output logic strobe,
    output logic sdo
);

    // step timing, in clocks from the edge that sets ts
    // The strobe pulses in the high halves of clocks STROBE_AT and STROBE_AT + 1.
    // The first pulse, with the tone still off, auto-zeroes the comparator. The
    // tone comes on late in the low half between them, and the second decides.
    localparam logic [3:0] STROBE_AT  = 4'd13;
    localparam logic [3:0] CAPTURE_AT = 4'd15;
    localparam logic [3:0] LAST_CLOCK = 4'd15;
    localparam logic [1:0] LAST_STEP  = 2'd2;

    typedef enum logic [1:0] {IDLE, RUN, SHIFT} state_t;

    state_t     state;
    logic       test_meta, test_sync, test_seen;
    logic [1:0] step;
    logic [3:0] count;
    logic [2:0] verdict;
    logic [1:0] sent;
    logic       strobe_en;

    assign ts1 = step[1] | ~tm;
    assign ts0 = step[0] | ~tm;

    // strobe clock gate, enable changed while clk is low
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe_en <= 1'b0;
        else
            strobe_en <= (state == RUN) && (count == STROBE_AT - 4'd1 || count == STROBE_AT);
    end

    assign strobe = strobe_en & clk;

    // test synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
            test_seen <= 1'b0;
        end else begin
            test_meta <= test;
            test_sync <= test_meta;
            test_seen <= test_sync;
        end
    end

    // steps and shift-out
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            tm      <= 1'b0;
            step    <= 2'd0;
            count   <= 4'd0;
            verdict <= 3'b000;
            sent    <= 2'd0;
            sdo     <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    sdo <= 1'b0;
                    if (test_sync && !test_seen) begin
                        state   <= RUN;
                        tm      <= 1'b1;
                        step    <= 2'd0;
                        count   <= 4'd0;
                        verdict <= 3'b000;
                    end
                end

                RUN: begin
                    count  <= count + 4'd1;
                    if (count == CAPTURE_AT - 4'd1)
                        verdict[step] <= cmp;
                    if (count == LAST_CLOCK) begin
                        count <= 4'd0;
                        if (step == LAST_STEP) begin
                            state <= SHIFT;
                            tm    <= 1'b0;
                            step  <= 2'd0;
                            sdo   <= verdict[0];
                            sent  <= 2'd1;
                        end else begin
                            step <= step + 2'd1;
                        end
                    end
                end

                SHIFT: begin
                    sent <= sent + 2'd1;
                    sdo  <= (sent == 2'd3) ? 1'b0 : verdict[sent];
                    if (sent == 2'd3)
                        state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
