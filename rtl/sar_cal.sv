// Bias calibration search

`timescale 1ns/1ps

module sar_cal #(
    parameter int SETTLE_CYCLES = 32,
    parameter int RANGE_SETTLE_CYCLES = 16,
    parameter int MAX_RETRIES = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic       valid,
    input  logic       range_hi,
    output logic [5:0] code,
    output logic       range_sel,
    output logic       cmp_en,
    output logic       cal_done,
    output logic       cal_err
);

    localparam logic [5:0] RESET_CODE = 6'b100000;

    typedef enum logic [1:0] {
        WAIT   = 2'd0,
        ARM    = 2'd1,
        DECIDE = 2'd2,
        DONE   = 2'd3
    } state_t;

    state_t     state;
    logic [5:0] count;
    logic [2:0] bit_index;
    logic [4:0] retries;
    logic       low_phase;
    logic       second_try;
    logic [5:0] code_hi;
    logic [5:0] code_lo;
    logic [1:0] run_sync;
    logic [1:0] range_sync;
    logic       dec_seen;
    logic       valid_seen;
    logic [5:0] result;

    // Release reset synchronously
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) run_sync <= 2'b00;
        else        run_sync <= {run_sync[0], 1'b1};
    end

    // Synchronize the range request
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) range_sync <= 2'b00;
        else        range_sync <= {range_sync[0], range_hi};
    end

    // Sample the comparator at the falling edge
    // The comparator evaluates while its gated clock is high and clears valid when the
    // clock falls, so both lines are taken on the falling edge, ahead of that reset.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dec_seen   <= 1'b0;
            valid_seen <= 1'b0;
        end else begin
            dec_seen   <= dec;
            valid_seen <= valid;
        end
    end

    // Resolve the bit under trial
    always_comb begin
        result = code;
        result[bit_index] = !dec_seen;
    end

    // Search both ranges
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= WAIT;
            count      <= 6'(SETTLE_CYCLES - 1);
            bit_index  <= 3'd5;
            retries    <= '0;
            low_phase  <= 1'b0;
            second_try <= 1'b0;
            code_hi    <= RESET_CODE;
            code_lo    <= RESET_CODE;
            code       <= RESET_CODE;
            range_sel  <= 1'b1;
            cmp_en     <= 1'b0;
            cal_done   <= 1'b0;
            cal_err    <= 1'b0;
        end else if (run_sync[1]) begin
            case (state)
                WAIT: begin
                    if (count != 0) begin
                        count <= count - 6'd1;
                    end else begin
                        cmp_en <= 1'b1;
                        state  <= ARM;
                    end
                end

                ARM: begin
                    cmp_en <= 1'b0;
                    state  <= DECIDE;
                end

                DECIDE: begin
                    if (!valid_seen) begin
                        // Give up on a comparator that never decides
                        if (retries == 5'(MAX_RETRIES - 1)) begin
                            code_hi   <= RESET_CODE;
                            code_lo   <= RESET_CODE;
                            code      <= RESET_CODE;
                            range_sel <= range_sync[1];
                            cal_err   <= 1'b1;
                            cal_done  <= 1'b1;
                            state     <= DONE;
                        end else begin
                            retries <= retries + 5'd1;
                            cmp_en  <= 1'b1;
                            state   <= ARM;
                        end
                    end else if (bit_index != 0) begin
                        code      <= result | (6'd1 << (bit_index - 3'd1));
                        bit_index <= bit_index - 3'd1;
                        retries   <= '0;
                        count     <= '0;
                        state     <= WAIT;
                    end else if ((result == 6'd0 || result == 6'd63) && !second_try) begin
                        // Search a rail result once more
                        second_try <= 1'b1;
                        code       <= RESET_CODE;
                        bit_index  <= 3'd5;
                        retries    <= '0;
                        count      <= 6'(RANGE_SETTLE_CYCLES - 1);
                        state      <= WAIT;
                    end else begin
                        if (result == 6'd0 || result == 6'd63)
                            cal_err <= 1'b1;
                        second_try <= 1'b0;
                        bit_index  <= 3'd5;
                        retries    <= '0;
                        if (!low_phase) begin
                            code_hi   <= result;
                            low_phase <= 1'b1;
                            code      <= RESET_CODE;
                            range_sel <= 1'b0;
                            count     <= 6'(RANGE_SETTLE_CYCLES - 1);
                            state     <= WAIT;
                        end else begin
                            code_lo   <= result;
                            code      <= range_sync[1] ? code_hi : result;
                            range_sel <= range_sync[1];
                            cal_done  <= 1'b1;
                            state     <= DONE;
                        end
                    end
                end

                DONE: begin
                    code      <= range_sync[1] ? code_hi : code_lo;
                    range_sel <= range_sync[1];
                end

                default: state <= WAIT;
            endcase
        end
    end

endmodule
