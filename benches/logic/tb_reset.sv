// ---------------------------------------------------------------------------
// tb_reset.sv    unknown outputs of the trim search around reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_reset;

    localparam real PERIOD_NS = 10.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        split_ok = 1'bx;
    logic [15:0] dout = 16'hxxxx;
    logic [2:0]  trim;
    logic        en;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] din;
    logic [2:0]  code;
    logic        done;
    logic        fail;

    logic [29:0] outputs;
    logic [29:0] unknown_before = '0;
    logic [29:0] unknown_after = '0;

    always #(PERIOD_NS / 2) clk = ~clk;

    trim_search dut (
        .clk(clk), .rst_n(rst_n), .start(start), .split_ok(split_ok), .dout(dout),
        .trim(trim), .en(en), .we(we), .addr(addr), .din(din),
        .code(code), .done(done), .fail(fail)
    );

    assign outputs = {trim, en, we, addr, din, code, done, fail};

    function automatic logic [29:0] unknown_bits(input logic [29:0] value);
        logic [29:0] bits;
        for (int index = 0; index < 30; index++)
            bits[index] = value[index] !== 1'b0 && value[index] !== 1'b1;
        return bits;
    endfunction

    function automatic int count(input logic [29:0] bits);
        int total = 0;
        for (int index = 0; index < 30; index++)
            total += bits[index];
        return total;
    endfunction

    // The macro's dout and the tester's split_ok stay unknown throughout, as
    // they can be at power-up. The first sample shows that the bench sees the
    // unknown state of registers that were never reset.
    initial begin
        repeat (2) @(negedge clk);
        unknown_before = unknown_bits(outputs);

        rst_n = 1'b0;
        #1 unknown_after |= unknown_bits(outputs);
        repeat (3) @(negedge clk);
        unknown_after |= unknown_bits(outputs);

        rst_n = 1'b1;
        #1 unknown_after |= unknown_bits(outputs);
        repeat (4) begin
            @(posedge clk);
            #1 unknown_after |= unknown_bits(outputs);
        end

        $display("unknown_before_reset = %0d", count(unknown_before));
        $display("unknown_outputs = %0d", count(unknown_after));
        $finish;
    end

endmodule
