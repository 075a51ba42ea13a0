// ---------------------------------------------------------------------------
// trim_search.sv    trim-code search of the brusram macro
// ---------------------------------------------------------------------------

module trim_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        split_ok,
    input  logic [15:0] dout,
    output logic [2:0]  trim,
    output logic        en,
    output logic        we,
    output logic [3:0]  addr,
    output logic [15:0] din,
    output logic [2:0]  code,
    output logic        done,
    output logic        fail
);

    localparam logic [15:0] EVEN_WORD = 16'h5555;
    localparam logic [15:0] ODD_WORD  = 16'hAAAA;
    localparam logic [2:0]  TOP_CODE  = 3'd7;

    typedef enum logic [1:0] {IDLE, WRITE, READ, DRAIN} state_t;

    state_t state;
    logic   inverse;
    logic   start_last;
    logic   read_pending;
    logic   pending_odd;
    logic   data_error;
    logic   split_low;

    function automatic logic [15:0] pattern(input logic odd);
        return odd ? ODD_WORD : EVEN_WORD;
    endfunction

    // read check
    // A read set up on edge n is registered by the macro on edge n+1, and its
    // word is on dout at edge n+2, when read_pending marks it. The flags are
    // ORed rather than set under an if, so an unknown dout in simulation
    // spoils the code instead of passing it.
    logic mismatch;
    logic error_now;
    logic split_now;
    logic passed;
    logic [2:0] next_code;

    assign mismatch  = read_pending & (|(dout ^ pattern(pending_odd)));
    assign error_now = data_error | mismatch;
    assign split_now = split_low | ~split_ok;
    assign passed    = ~(error_now | split_now);
    assign next_code = (trim == TOP_CODE) ? TOP_CODE : trim + 3'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            inverse      <= 1'b0;
            start_last   <= 1'b0;
            read_pending <= 1'b0;
            pending_odd  <= 1'b0;
            data_error   <= 1'b0;
            split_low    <= 1'b0;
            trim         <= 3'd0;
            en           <= 1'b0;
            we           <= 1'b0;
            addr         <= 4'd0;
            din          <= 16'd0;
            code         <= 3'd0;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else begin
            start_last   <= start;
            read_pending <= en & ~we;
            pending_odd  <= addr[0] ^ inverse;
            data_error   <= error_now;

            // split_ok counts only during the read passes, so the tester has
            // the 16 write cycles to look the new code up in its table
            if (state == READ || state == DRAIN)
                split_low <= split_now;

            case (state)
                IDLE: begin
                    if (start && !start_last) begin
                        state      <= WRITE;
                        inverse    <= 1'b0;
                        data_error <= 1'b0;
                        split_low  <= 1'b0;
                        trim       <= 3'd0;
                        code       <= 3'd0;
                        done       <= 1'b0;
                        fail       <= 1'b0;
                        en         <= 1'b1;
                        we         <= 1'b1;
                        addr       <= 4'd0;
                        din        <= EVEN_WORD;
                    end
                end

                WRITE: begin
                    if (addr == 4'd15) begin
                        state <= READ;
                        we    <= 1'b0;
                        addr  <= 4'd0;
                        din   <= 16'd0;
                    end else begin
                        addr <= addr + 4'd1;
                        din  <= pattern(~addr[0] ^ inverse);
                    end
                end

                READ: begin
                    if (addr == 4'd15) begin
                        state <= DRAIN;
                        en    <= 1'b0;
                        addr  <= 4'd0;
                    end else begin
                        addr <= addr + 4'd1;
                    end
                end

                // last read checked on this edge
                DRAIN: begin
                    if (!inverse) begin
                        state   <= WRITE;
                        inverse <= 1'b1;
                        en      <= 1'b1;
                        we      <= 1'b1;
                        din     <= ODD_WORD;
                    end else if (passed) begin
                        state <= IDLE;
                        trim  <= next_code;
                        code  <= next_code;
                        done  <= 1'b1;
                    end else if (trim == TOP_CODE) begin
                        state <= IDLE;
                        code  <= TOP_CODE;
                        done  <= 1'b1;
                        fail  <= 1'b1;
                    end else begin
                        state      <= WRITE;
                        inverse    <= 1'b0;
                        data_error <= 1'b0;
                        split_low  <= 1'b0;
                        trim       <= trim + 3'd1;
                        en         <= 1'b1;
                        we         <= 1'b1;
                        din        <= EVEN_WORD;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
