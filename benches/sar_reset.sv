// Calibration logic reset test

`timescale 1ns/1ps

module sar_reset;

    localparam real PERIOD = 100.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       dec = 1'bx;
    logic       valid = 1'bx;
    logic       range_hi = 1'bx;
    logic [5:0] code;
    logic       range_sel;
    logic       cmp_en;
    logic       cal_done;
    logic       cal_err;

    int unknown_outputs = 0;
    int samples = 0;

    sar_cal dut (
        .clk(clk), .rst_n(rst_n), .dec(dec), .valid(valid), .range_hi(range_hi),
        .code(code), .range_sel(range_sel), .cmp_en(cmp_en), .cal_done(cal_done), .cal_err(cal_err)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Model the comparator around a mid-scale target
    logic gate_latch = 1'b0;
    always_latch if (!clk) gate_latch = cmp_en;
    wire gated_clk = clk & gate_latch;

    always @(posedge gated_clk) begin
        #2 dec = code > 6'd29;
        valid = 1'b1;
    end

    always @(negedge gated_clk) begin
        #1 valid = 1'b0;
    end

    // Count every output that is not 0 or 1 on each falling edge after reset
    bit armed = 1'b0;
    always @(negedge clk) begin
        if (armed) begin
            samples++;
            if ((^{code, range_sel, cmp_en, cal_done, cal_err}) === 1'bx) begin
                unknown_outputs++;
                $display("unknown output at %0t: code %b range_sel %b cmp_en %b cal_done %b cal_err %b",
                         $time, code, range_sel, cmp_en, cal_done, cal_err);
            end
        end
    end

    initial begin
        // Start with every input unknown, then assert reset
        $display("sar_reset: inputs unknown, reset asserted");
        #130 rst_n = 1'b0;
        #1 armed = 1'b1;
        repeat (4) @(posedge clk);

        // Release the comparator lines, then reset
        dec = 1'b0;
        valid = 1'b0;
        repeat (2) @(posedge clk);
        #7 rst_n = 1'b1;
        $display("sar_reset: reset released, range_hi still unknown");
        repeat (20) @(posedge clk);
        range_hi = 1'b1;

        // Run the whole calibration
        wait (cal_done === 1'b1);
        repeat (8) @(posedge clk);
        $display("sar_reset: calibration ran over %0d samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #1ms;
        $display("sar_reset: cal_done never rose");
        $fatal(1);
    end

endmodule
