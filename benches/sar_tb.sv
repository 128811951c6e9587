// Calibration search testbench

`timescale 1ns/1ps

module sar_tb;

    localparam real PERIOD = 100.0;
    localparam int DONE_TIMEOUT = 2000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       dec = 1'b0;
    logic       valid = 1'b0;
    logic       range_hi = 1'b0;
    logic [5:0] code;
    logic       range_sel;
    logic       cmp_en;
    logic       cal_done;
    logic       cal_err;

    int checks = 0;
    int failures = 0;

    // Plant settings
    int  target_hi = 32;
    int  target_lo = 32;
    int  stuck = 0;           // 0 none, 1 dec stuck low, 2 dec stuck high
    bit  never_valid = 1'b0;
    int  drop_every = 0;      // drop valid on every Nth compare when nonzero
    int  blind_compares = 0;  // compares that read low before the plant is ready
    int  compares = 0;

    sar_cal dut (
        .clk(clk), .rst_n(rst_n), .dec(dec), .valid(valid), .range_hi(range_hi),
        .code(code), .range_sel(range_sel), .cmp_en(cmp_en), .cal_done(cal_done), .cal_err(cal_err)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Model the latch clock gate
    logic gate_latch = 1'b0;
    always_latch if (!clk) gate_latch = cmp_en;
    wire gated_clk = clk & gate_latch;

    // Model the comparator: evaluate on the gated clock, reset when it falls
    always @(posedge gated_clk) begin
        int target;
        bit above;
        compares++;
        target = range_sel ? target_hi : target_lo;
        above = code > target;
        if (compares <= blind_compares) above = 1'b0;
        if (stuck == 1) above = 1'b0;
        if (stuck == 2) above = 1'b1;
        #2;
        if (!never_valid && !(drop_every != 0 && compares % drop_every == 0)) begin
            dec   = above;
            valid = 1'b1;
        end
    end

    always @(negedge gated_clk) begin
        #1 valid = 1'b0;
    end

    task automatic check(input string what, input int got, input int want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %s: got %0d, want %0d (hi %0d, lo %0d)", what, got, want, target_hi, target_lo);
        end
    endtask

    // Toggle range_hi during the search to show that it is not read there
    task automatic run_search(output int cycles);
        cycles = 0;
        while (!cal_done && cycles < DONE_TIMEOUT) begin
            @(posedge clk);
            cycles++;
            if (cycles % 7 == 0) range_hi = ~range_hi;
        end
    endtask

    task automatic restart();
        compares = 0;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #7 rst_n = 1'b1;
    endtask

    task automatic expect_result(input int want_hi, input int want_lo, input bit want_err, input string name);
        int cycles;
        run_search(cycles);
        check({name, " cal_done"}, cal_done, 1);
        check({name, " cal_err"}, cal_err, want_err);
        range_hi = 1'b1;
        repeat (4) @(posedge clk);
        check({name, " code_hi"}, code, want_hi);
        check({name, " range_sel hi"}, range_sel, 1);
        range_hi = 1'b0;
        repeat (4) @(posedge clk);
        check({name, " code_lo"}, code, want_lo);
        check({name, " range_sel lo"}, range_sel, 0);
    endtask

    // Check the settle count ahead of the first compare
    task automatic check_settle();
        int cycles = 0;
        restart();
        while (!cmp_en && cycles < 100) begin
            @(posedge clk);
            #1 cycles++;
        end
        checks++;
        if (cycles < 32) begin
            failures++;
            $display("FAIL settle: first compare after %0d cycles", cycles);
        end
    endtask

    initial begin
        int hi;
        $display("sar_tb: every code in both ranges");
        for (hi = 0; hi < 64; hi++) begin
            target_hi = hi;
            target_lo = 63 - hi;
            restart();
            expect_result(hi, 63 - hi, hi == 0 || hi == 63, "sweep");
        end

        $display("sar_tb: settle count");
        target_hi = 20;
        target_lo = 41;
        check_settle();
        expect_result(20, 41, 0, "settle");

        $display("sar_tb: dropped decisions");
        drop_every = 3;
        target_hi = 45;
        target_lo = 12;
        restart();
        expect_result(45, 12, 0, "dropped");
        drop_every = 0;

        $display("sar_tb: comparator blind at start");
        blind_compares = 6;
        target_hi = 27;
        target_lo = 30;
        restart();
        expect_result(27, 30, 0, "blind");
        blind_compares = 0;

        $display("sar_tb: comparator stuck low");
        stuck = 1;
        restart();
        expect_result(63, 63, 1, "stuck low");

        $display("sar_tb: comparator stuck high");
        stuck = 2;
        restart();
        expect_result(0, 0, 1, "stuck high");
        stuck = 0;

        $display("sar_tb: comparator never valid");
        never_valid = 1'b1;
        restart();
        expect_result(32, 32, 1, "no valid");
        never_valid = 1'b0;

        $display("sar_tb: reset during the search");
        target_hi = 9;
        target_lo = 50;
        restart();
        repeat (45) @(posedge clk);
        #13 rst_n = 1'b0;
        #1;
        check("reset code", code, 32);
        check("reset range_sel", range_sel, 1);
        check("reset cmp_en", cmp_en, 0);
        check("reset cal_done", cal_done, 0);
        check("reset cal_err", cal_err, 0);
        repeat (2) @(posedge clk);
        #7 rst_n = 1'b1;
        expect_result(9, 50, 0, "restarted");

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
