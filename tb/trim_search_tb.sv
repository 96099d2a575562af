// trim search bench on the timed model
`timescale 1ps / 1ps

module trim_search_tb;

    localparam int PERIOD_PS = 50000;
    localparam int MAX_CYCLES = 800;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic busy, done, trim_fail;
    logic [2:0] trim;
    logic ce, we;
    logic [3:0] addr;
    logic [15:0] din, dout;
    int failures = 0;
    int unknown_outputs = 0;
    int cases = 0;
    string folder;

    always #(PERIOD_PS / 2) clk = ~clk;

    trim_search search (.clk, .rst_n, .start, .busy, .done, .trim_fail, .trim, .ce, .we, .addr, .din, .dout);
    newel_sram_model macro (.clk, .ce, .we, .addr, .din, .dout, .trim, .ret(1'b0));

    // every output must be known from reset on
    always @(negedge clk)
        if (rst_n && $isunknown({busy, done, trim_fail, trim, ce, we, addr, din})) begin
            unknown_outputs++;
            $display("unknown output at %0t ps: busy %b done %b fail %b trim %b ce %b we %b", $time, busy, done, trim_fail, trim, ce, we);
        end

    // every read of the march must come in the cycle right after a write of the same word, with the
    // value just written (the cell's weakest read state)
    logic last_write = 1'b0;
    logic [3:0] last_addr;
    logic [15:0] last_din;
    int march_reads = 0;
    always @(posedge clk) begin
        if (rst_n && ce && !we) begin
            march_reads++;
            if (!last_write || addr !== last_addr || din !== last_din) begin
                failures++;
                $display("FAIL march order at %0t ps: read of word %0d not right after its write", $time, addr);
            end
        end
        last_write <= rst_n && ce && we;
        last_addr <= addr;
        last_din <= din;
    end

    task automatic pulse_reset();
        rst_n = 1'b0;
        @(negedge clk);
        if ($isunknown({busy, done, trim_fail, trim, ce, we, addr, din})) begin
            unknown_outputs++;
            $display("unknown output during reset");
        end
        if (trim !== 3'd7 || busy !== 1'b0 || done !== 1'b0 || trim_fail !== 1'b0 || ce !== 1'b0) begin
            failures++;
            $display("FAIL reset state: trim %0d busy %b done %b fail %b ce %b", trim, busy, done, trim_fail, ce);
        end
        @(negedge clk) rst_n = 1'b1;
    endtask

    task automatic run_search(output int cycles);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 0;
        while (!done && cycles < MAX_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    // one die: load its file, search, compare the kept code and the flag
    task automatic check_die(input string name, input int want_code, input bit want_fail);
        int cycles;
        cases++;
        $display("case %s", name);
        macro.load_die({folder, "/", name, ".txt"});
        pulse_reset();
        run_search(cycles);
        if (!done) begin
            failures++;
            $display("FAIL %s: no verdict within %0d cycles", name, MAX_CYCLES);
        end else if (trim !== want_code[2:0] || trim_fail !== want_fail) begin
            failures++;
            $display("FAIL %s: kept %0d fail %b, expected %0d fail %b", name, trim, trim_fail, want_code, want_fail);
        end else $display("  kept %0d fail %b after %0d cycles", trim, trim_fail, cycles);
    endtask

    // reset in the middle of a search, then search again from the start
    task automatic check_reset_mid_search();
        int cycles;
        cases++;
        $display("case reset_mid_search");
        macro.load_die({folder, "/die_pass3.txt"});
        pulse_reset();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (150) @(negedge clk);
        if (!busy) begin
            failures++;
            $display("FAIL reset_mid_search: search not busy after 150 cycles");
        end
        pulse_reset();
        run_search(cycles);
        if (!done || trim !== 3'd4 || trim_fail !== 1'b0) begin
            failures++;
            $display("FAIL reset_mid_search: kept %0d fail %b done %b, expected 4 fail 0", trim, trim_fail, done);
        end else $display("  kept %0d fail %b after %0d cycles", trim, trim_fail, cycles);
    endtask

    initial begin
        if (!$value$plusargs("cases=%s", folder)) folder = "tests/cases";
        check_die("die_pass3", 4, 1'b0);
        check_die("die_pass0", 1, 1'b1);
        check_die("die_pass6", 7, 1'b0);
        check_die("die_pass7", 7, 1'b1);
        check_die("die_none", 7, 1'b1);
        check_die("die_mid_word", 5, 1'b0);
        check_die("die_capture", 5, 1'b0);
        check_reset_mid_search();
        $display("march_reads = %0d", march_reads);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
