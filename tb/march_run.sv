// march of one die on the model at one trim code
`timescale 1ps / 1ps

module march_run;

    localparam int PERIOD_PS = 50000;
    localparam int WORDS = 16;

    logic clk = 1'b0;
    logic ce = 1'b0;
    logic we = 1'b0;
    logic [3:0] addr = '0;
    logic [15:0] din = '0;
    logic [15:0] dout;
    logic [15:0] value;
    logic [15:0] wrong;
    logic [2:0] trim;
    int code;
    int errors;

    always #(PERIOD_PS / 2) clk = ~clk;

    newel_sram_model macro (.clk, .ce, .we, .addr, .din, .dout, .trim, .ret(1'b0));

    // Write 0, read, write 1 and read each word, every read in the cycle right after its write, as the trim search does
    initial begin
        if (!$value$plusargs("code=%d", code) || code < 0 || code > 7) $fatal(1, "march_run: give the trim code as +code=0 to 7");
        trim = code[2:0];
        errors = 0;
        for (int word = 0; word < WORDS; word++) begin
            for (int ones = 0; ones < 2; ones++) begin
                value = ones ? 16'hffff : 16'h0000;
                @(negedge clk);
                ce = 1'b1;
                we = 1'b1;
                addr = word[3:0];
                din = value;
                @(negedge clk);
                we = 1'b0;
                @(negedge clk);
                ce = 1'b0;
                // Count bit by bit, because this Icarus summed $countones of the XOR wrongly into an int
                wrong = dout ^ value;
                for (int b = 0; b < 16; b++) errors += int'(wrong[b] !== 1'b0);
            end
        end
        $display("march_errors = %0d", errors);
        $display("model_access_ps = %0d", macro.access_ps(trim));
        $finish;
    end

endmodule
