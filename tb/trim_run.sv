// trim search of one die on the model
`timescale 1ps / 1ps

module trim_run;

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
    int cycles;

    always #(PERIOD_PS / 2) clk = ~clk;

    trim_search search (.clk, .rst_n, .start, .busy, .done, .trim_fail, .trim, .ce, .we, .addr, .din, .dout);
    newel_sram_model macro (.clk, .ce, .we, .addr, .din, .dout, .trim, .ret(1'b0));

    // reset, start, and wait a bounded number of cycles for the verdict
    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 0;
        while (!done && cycles < MAX_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        if (!done) $fatal(1, "trim search gave no verdict within %0d cycles", MAX_CYCLES);
        $display("trim_code = %0d", trim);
        $display("trim_fail = %0d", trim_fail);
        $display("model_access_ps = %0d", macro.access_ps(trim));
        $display("search_cycles = %0d", cycles);
        $finish;
    end

endmodule
