// newel-sram timed model
`timescale 1ps / 1ps

module newel_sram_model (
    input  logic        clk,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    input  logic [2:0]  trim,
    input  logic        ret
);

    localparam int WORDS = 16;
    localparam int BITS = 16;
    localparam int NEVER = 1000000;

    // die parameters, in ps
    int clk_to_rwl_ps;
    int sae_to_dout_ps;
    int capture_ps;          // lead of sense fire over a cell's development that the output latch needs
    int sense_ps [8];
    int dev_ps [WORDS * BITS];
    int leak_na;
    bit loaded;

    logic [BITS-1:0] mem [WORDS];
    logic ret_q;

    // read the die file named by +die=PATH at time 0
    initial begin
        string path;
        loaded = 0;
        dout = '0;
        ret_q = 1'b0;
        for (int word = 0; word < WORDS; word++) mem[word] = '0;
        if ($value$plusargs("die=%s", path)) load_die(path);
    end

    // load one die's figures from the macro bench's die file
    task automatic load_die(input string path);
        int fd;
        int code;
        int word;
        int bit_index;
        int value;
        int count;
        string key;
        clk_to_rwl_ps = -1;
        sae_to_dout_ps = -1;
        capture_ps = -1;
        leak_na = -1;
        for (int i = 0; i < 8; i++) sense_ps[i] = -1;
        for (int i = 0; i < WORDS * BITS; i++) dev_ps[i] = NEVER;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "newel_sram_model: cannot open die file %s", path);
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s", key);
            if (count != 1) break;
            if (key == "clk_to_rwl_ps") count = $fscanf(fd, "%d", clk_to_rwl_ps);
            else if (key == "sae_to_dout_ps") count = $fscanf(fd, "%d", sae_to_dout_ps);
            else if (key == "capture_ps") count = $fscanf(fd, "%d", capture_ps);
            else if (key == "leak_na") count = $fscanf(fd, "%d", leak_na);
            else if (key == "dev_default_ps") begin
                count = $fscanf(fd, "%d", value);
                for (int i = 0; i < WORDS * BITS; i++) dev_ps[i] = value;
            end
            else if (key == "sense_ps") begin
                count = $fscanf(fd, "%d %d", code, value);
                if (count != 2 || code < 0 || code > 7) $fatal(1, "newel_sram_model: bad sense_ps record in %s", path);
                sense_ps[code] = value;
            end else if (key == "dev_ps") begin
                count = $fscanf(fd, "%d %d %d", word, bit_index, value);
                if (count != 3 || word < 0 || word >= WORDS || bit_index < 0 || bit_index >= BITS)
                    $fatal(1, "newel_sram_model: bad dev_ps record in %s", path);
                dev_ps[word * BITS + bit_index] = value;
            end else $fatal(1, "newel_sram_model: unknown record %s in %s", key, path);
        end
        $fclose(fd);
        if (clk_to_rwl_ps < 0 || sae_to_dout_ps < 0) $fatal(1, "newel_sram_model: %s lacks clk_to_rwl_ps or sae_to_dout_ps", path);
        if (capture_ps == -1) $fatal(1, "newel_sram_model: %s lacks capture_ps", path);
        for (int i = 0; i < 8; i++)
            if (sense_ps[i] < 0) $fatal(1, "newel_sram_model: %s lacks sense_ps for code %0d", path, i);
        loaded = 1;
    endtask

    function automatic int access_ps(input logic [2:0] code);
        return clk_to_rwl_ps + sense_ps[code] + sae_to_dout_ps;
    endfunction

    // A cell that holds 1 reads as the precharged 0 unless sense fires at least the capture lead after it develops
    function automatic logic [BITS-1:0] sensed(input logic [3:0] word, input logic [2:0] code);
        logic [BITS-1:0] value;
        value = mem[word];
        for (int b = 0; b < BITS; b++)
            if (value[b] && dev_ps[word * BITS + b] + capture_ps > sense_ps[code]) value[b] = 1'b0;
        return value;
    endfunction

    // access on the rising edge; ret blocks its own cycle and the first one after release
    always @(posedge clk) begin
        if (!loaded) $fatal(1, "newel_sram_model: no die file loaded (+die=PATH)");
        if (ce && !ret && !ret_q) begin
            if (we) mem[addr] <= din;
            else dout <= #(access_ps(trim)) sensed(addr, trim);
        end
        ret_q <= ret;
    end

endmodule
