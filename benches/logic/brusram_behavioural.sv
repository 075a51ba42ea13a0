// ---------------------------------------------------------------------------
// brusram_behavioural.sv    behavioural brusram macro with trim misreads
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module brusram_behavioural #(
    parameter real ACCESS_NS = 3.5
) (
    input  logic             clk,
    input  logic             en,
    input  logic             we,
    input  logic [3:0]       addr,
    input  logic [15:0]      din,
    input  logic [2:0]       trim,
    input  logic [7:0][15:0] misread,
    output logic [15:0]      dout
);

    logic [15:0] memory [16];
    logic [15:0] word;

    // words hold X until written, so a read of an unwritten word is wrong
    initial begin
        for (int index = 0; index < 16; index++)
            memory[index] = 16'hxxxx;
    end

    // dout keeps the last read word through writes and idle cycles
    always @(posedge clk) begin
        if (en === 1'b1 && we === 1'b1) begin
            memory[addr] <= din;
        end else if (en === 1'b1 && we === 1'b0) begin
            word = memory[addr] ^ misread[trim];
            dout <= #(ACCESS_NS) word;
        end else if (en !== 1'b0) begin
            word = 16'hxxxx;
            dout <= #(ACCESS_NS) word;
        end
    end

endmodule
