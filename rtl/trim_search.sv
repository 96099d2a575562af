// newel-sram production trim search
`timescale 1ps / 1ps

module trim_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        busy,
    output logic        done,
    output logic        trim_fail,
    output logic [2:0]  trim,
    output logic        ce,
    output logic        we,
    output logic [3:0]  addr,
    output logic [15:0] din,
    input  logic [15:0] dout
);

    typedef enum logic [1:0] {IDLE, SETTLE, MARCH, FLUSH} state_t;

    // Each word is written 0, read, written 1 and read, every read in the cycle right after its write,
    // so each cell is judged in its weakest read state, with X freshly written.
    state_t state;
    logic [2:0] code;
    logic [5:0] step;
    logic check;
    logic [15:0] expected;
    logic failed;

    wire is_read = step[0];
    wire ones = step[1];
    wire [3:0] word = step[5:2];
    wire mismatch = check && (dout != expected);

    // drive the macro from the march step
    always_comb begin
        ce = (state == MARCH);
        we = (state == MARCH) && !is_read;
        addr = word;
        din = ones ? 16'hffff : 16'h0000;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            code <= 3'd0;
            step <= '0;
            check <= 1'b0;
            expected <= '0;
            failed <= 1'b0;
            trim <= 3'd7;
            trim_fail <= 1'b0;
            done <= 1'b0;
            busy <= 1'b0;
        end else begin
            // compare the word read in the previous cycle
            check <= (state == MARCH) && is_read;
            expected <= ones ? 16'hffff : 16'h0000;
            if (mismatch) failed <= 1'b1;

            case (state)
                IDLE: begin
                    if (start) begin
                        state <= SETTLE;
                        code <= 3'd0;
                        trim <= 3'd0;
                        trim_fail <= 1'b0;
                        done <= 1'b0;
                        busy <= 1'b1;
                    end
                end

                // one idle cycle after each change of the static trim
                SETTLE: begin
                    state <= MARCH;
                    step <= '0;
                    failed <= 1'b0;
                end

                MARCH: begin
                    step <= step + 6'd1;
                    if (step == 6'd63) state <= FLUSH;
                end

                // the last read is compared here, then the code is judged
                FLUSH: begin
                    // A pass at code 0 means the fastest code cannot fail, so the die's timing is suspect
                    if (!(failed || mismatch)) begin
                        trim <= (code == 3'd7) ? 3'd7 : code + 3'd1;
                        trim_fail <= (code == 3'd7) || (code == 3'd0);
                        state <= IDLE;
                        done <= 1'b1;
                        busy <= 1'b0;
                    end else if (code == 3'd7) begin
                        trim <= 3'd7;
                        trim_fail <= 1'b1;
                        state <= IDLE;
                        done <= 1'b1;
                        busy <= 1'b0;
                    end else begin
                        code <= code + 3'd1;
                        trim <= code + 3'd1;
                        state <= SETTLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
