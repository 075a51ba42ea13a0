// ---------------------------------------------------------------------------
// tb_trim_search.sv    self-checking testbench of the trim search
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_trim_search;

    localparam real PERIOD_NS   = 10.0;
    localparam int  CYCLE_LIMIT = 600;
    localparam int  SPLIT_MV    = 120;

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
    logic             split_dip = 1'b0;

    int checks   = 0;
    int failures = 0;
    int table_mv [8];

    always #(PERIOD_NS / 2) clk = ~clk;

    assign split_ok = split_good[trim] & ~split_dip;

    trim_search dut (
        .clk(clk), .rst_n(rst_n), .start(start), .split_ok(split_ok), .dout(dout),
        .trim(trim), .en(en), .we(we), .addr(addr), .din(din),
        .code(code), .done(done), .fail(fail)
    );

    brusram_behavioural macro (
        .clk(clk), .en(en), .we(we), .addr(addr), .din(din), .trim(trim),
        .misread(misread), .dout(dout)
    );

    // -----------------------------------------------------------------------
    // Access monitor
    // -----------------------------------------------------------------------

    int plain_writes [8];
    int inverse_writes [8];
    int reads [8];
    int bad_writes;

    task automatic clear_monitor();
        for (int index = 0; index < 8; index++) begin
            plain_writes[index] = 0;
            inverse_writes[index] = 0;
            reads[index] = 0;
        end
        bad_writes = 0;
    endtask

    // Once armed, flip bit 3 of word 5 as the first read at code 0 is
    // registered. The inverse pass rewrites the word, so the error stays in
    // one read.
    logic weak_bit = 1'b0;

    always @(posedge clk) begin
        if (weak_bit && en === 1'b1 && we === 1'b0 && trim === 3'd0) begin
            macro.memory[5][3] = ~macro.memory[5][3];
            weak_bit = 1'b0;
        end
    end

    // Once armed, drop split_ok for one cycle in the inverse read pass at
    // code 0, which must cost that code its pass.
    logic dip_armed = 1'b0;

    always @(negedge clk) begin
        split_dip <= 1'b0;
        if (dip_armed && trim === 3'd0 && reads[0] == 24) begin
            split_dip <= 1'b1;
            dip_armed <= 1'b0;
        end
    end

    always @(posedge clk) begin
        if (en === 1'b1 && we === 1'b1) begin
            if (din === (addr[0] ? 16'hAAAA : 16'h5555))
                plain_writes[trim]++;
            else if (din === (addr[0] ? 16'h5555 : 16'hAAAA))
                inverse_writes[trim]++;
            else
                bad_writes++;
        end else if (en === 1'b1 && we === 1'b0) begin
            reads[trim]++;
        end
    end

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    task automatic check(input string name, input logic condition);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %s", name);
        end
    endtask

    task automatic load_table(input int split0, split1, split2, split3,
                              input int split4, split5, split6, split7);
        table_mv = '{split0, split1, split2, split3, split4, split5, split6, split7};
        for (int index = 0; index < 8; index++)
            split_good[index] = table_mv[index] >= SPLIT_MV;
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // Every code up to the last one tested must see both patterns written and
    // read in full, and no code above it may be touched.
    task automatic check_accesses(input string name, input int last_code);
        for (int index = 0; index < 8; index++) begin
            if (index <= last_code) begin
                check($sformatf("%s: 16 checkerboard writes at code %0d", name, index), plain_writes[index] == 16);
                check($sformatf("%s: 16 inverse writes at code %0d", name, index), inverse_writes[index] == 16);
                check($sformatf("%s: 32 reads at code %0d", name, index), reads[index] == 32);
            end else begin
                check($sformatf("%s: no access at code %0d", name, index),
                      plain_writes[index] + inverse_writes[index] + reads[index] == 0);
            end
        end
        check($sformatf("%s: only checkerboard words written", name), bad_writes == 0);
    endtask

    task automatic run_search(input string name, input logic [2:0] want_code, input logic want_fail,
                              input int last_code);
        int cycles;
        clear_monitor();
        pulse_start();
        check($sformatf("%s: done falls on start", name), done === 1'b0);

        cycles = 0;
        while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(negedge clk);
            cycles++;
        end
        check($sformatf("%s: done within %0d cycles", name, CYCLE_LIMIT), done === 1'b1);
        check($sformatf("%s: code %0d (got %0d)", name, want_code, code), code === want_code);
        check($sformatf("%s: fail %0d (got %0d)", name, want_fail, fail), fail === want_fail);
        check($sformatf("%s: trim left at the code", name), trim === want_code);
        check_accesses(name, last_code);

        repeat (20) @(negedge clk);
        check($sformatf("%s: done held", name), done === 1'b1);
        check($sformatf("%s: code and fail held", name), code === want_code && fail === want_fail);
        check($sformatf("%s: macro idle after done", name), en === 1'b0);
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    // A bench that hangs prints no failure count, so it can never pass.
    initial begin
        repeat (12 * CYCLE_LIMIT) @(posedge clk);
        $fatal(1, "bench did not finish within %0d cycles", 12 * CYCLE_LIMIT);
    end

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        misread = '0;
        load_table(130, 140, 150, 160, 170, 180, 190, 200);
        run_search("pass at code 0", 3'd1, 1'b0, 0);

        misread = '0;
        load_table(60, 70, 80, 90, 100, 110, 125, 140);
        run_search("pass at code 6", 3'd7, 1'b0, 6);

        misread = '0;
        load_table(60, 70, 80, 90, 100, 110, 119, 121);
        run_search("pass at code 7 only", 3'd7, 1'b0, 7);

        misread = '0;
        load_table(60, 70, 80, 90, 100, 110, 115, 119);
        run_search("no pass by split", 3'd7, 1'b1, 7);

        for (int index = 0; index < 8; index++)
            misread[index] = 16'h0001 << (2 * index);
        load_table(130, 140, 150, 160, 170, 180, 190, 200);
        run_search("no pass by data", 3'd7, 1'b1, 7);

        misread = '0;
        misread[0] = 16'h0001;
        misread[1] = 16'h8000;
        misread[2] = 16'h0100;
        load_table(130, 140, 150, 160, 170, 180, 190, 200);
        run_search("data errors at codes 0 to 2", 3'd4, 1'b0, 3);

        misread = '0;
        misread[0] = 16'hFFFF;
        load_table(130, 110, 120, 160, 170, 180, 190, 200);
        run_search("split below 120 mV at a clean code", 3'd3, 1'b0, 2);

        // one weak bit, seen by a single read of the checkerboard at code 0
        misread = '0;
        load_table(130, 140, 150, 160, 170, 180, 190, 200);
        weak_bit = 1'b1;
        run_search("one wrong read at code 0", 3'd2, 1'b0, 1);
        check("one wrong read at code 0: bit flipped", weak_bit === 1'b0);

        misread = '0;
        load_table(130, 140, 150, 160, 170, 180, 190, 200);
        dip_armed = 1'b1;
        run_search("split_ok low for one read cycle at code 0", 3'd2, 1'b0, 1);
        check("split_ok low for one read cycle at code 0: dip applied", dip_armed === 1'b0);

        mid_search_reset();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // -----------------------------------------------------------------------
    // Reset in the middle of a search
    // -----------------------------------------------------------------------

    task automatic mid_search_reset();
        int cycles;
        misread = '0;
        load_table(60, 70, 80, 130, 140, 150, 160, 170);
        clear_monitor();
        pulse_start();
        cycles = 0;
        while (trim !== 3'd2 && cycles < CYCLE_LIMIT) begin
            @(negedge clk);
            cycles++;
        end
        repeat (10) @(negedge clk);
        check("reset: search running at code 2", trim === 3'd2 && en === 1'b1 && done === 1'b0);

        rst_n = 1'b0;
        #1;
        check("reset: outputs cleared at once",
              {trim, en, we, addr, din, code, done, fail} === '0);
        repeat (2) @(negedge clk);
        check("reset: outputs held clear", {trim, en, we, addr, din, code, done, fail} === '0);
        rst_n = 1'b1;

        clear_monitor();
        repeat (20) @(negedge clk);
        check("reset: no search without start",
              en === 1'b0 && done === 1'b0 && reads[0] + plain_writes[0] == 0);

        run_search("complete search after reset", 3'd4, 1'b0, 3);

        rst_n = 1'b0;
        #1;
        check("reset after done: result cleared", {trim, code, done, fail} === '0);
        @(negedge clk) rst_n = 1'b1;
    endtask

endmodule
