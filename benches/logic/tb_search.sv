// ---------------------------------------------------------------------------
// tb_search.sv    one trim search from a split table
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// Run as: vvp tb_search.vvp +limit=N +split0=MV .. +split7=MV +misread0=HEX .. +misread7=HEX
module tb_search;

    localparam real PERIOD_NS = 10.0;
    localparam int  SPLIT_MV  = 120;

    logic             clk = 1'b0;
    logic             rst_n = 1'b0;
    logic             start = 1'b0;
    logic             split_ok;
    logic [15:0]      dout;
    logic [2:0]       trim;
    logic             en;
    logic             we;
    logic [3:0]       addr;
    logic [15:0]      din;
    logic [2:0]       code;
    logic             done;
    logic             fail;
    logic [7:0][15:0] misread = '0;
    logic [7:0]       split_good = '0;

    always #(PERIOD_NS / 2) clk = ~clk;

    assign split_ok = split_good[trim];

    trim_search dut (
        .clk(clk), .rst_n(rst_n), .start(start), .split_ok(split_ok), .dout(dout),
        .trim(trim), .en(en), .we(we), .addr(addr), .din(din),
        .code(code), .done(done), .fail(fail)
    );

    brusram_behavioural macro (
        .clk(clk), .en(en), .we(we), .addr(addr), .din(din), .trim(trim),
        .misread(misread), .dout(dout)
    );

    initial begin
        int  limit;
        real split_mv;
        int  mask;
        int cycles;

        if (!$value$plusargs("limit=%d", limit))
            $fatal(1, "no +limit");
        for (int index = 0; index < 8; index++) begin
            if (!$value$plusargs($sformatf("split%0d=%%f", index), split_mv))
                $fatal(1, "no +split%0d", index);
            if (!$value$plusargs($sformatf("misread%0d=%%h", index), mask))
                $fatal(1, "no +misread%0d", index);
            split_good[index] = split_mv >= SPLIT_MV;
            misread[index] = mask[15:0];
        end

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;

        // clock cycles from the start edge to the edge that raises done
        cycles = 0;
        while (done !== 1'b1 && cycles < limit) begin
            @(negedge clk);
            cycles++;
        end

        if (done === 1'b1) begin
            $display("code = %0d", code);
            $display("fail = %0d", fail);
            $display("done = %0d", done);
            $display("cycles = %0d", cycles);
        end else begin
            $display("not finished within %0d cycles", limit);
        end
        $finish;
    end

endmodule
