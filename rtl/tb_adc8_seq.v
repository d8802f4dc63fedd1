// tb_adc8_seq: the testbench of adc8_seq under Icarus (tests/test_adc8_seq.py
// compiles it, runs vvp and fails on any ERROR line or a missing summary).
// A 50 MHz clock (rising edges at 10, 30, 50 ns ...); cmp is driven as the
// comparator would drive it, rising a set time after rst falls (t0). Each
// case checks the code, the flags, and the times of en, rst and done against
// the rule of rtl/adc8_seq.v: cmp rising between edge k and edge k+1 after t0
// gives code k; the conversion ends at the first edge that sees cmp high, or at
// edge 256. Each cmp time lies 1 ns (or more) off an edge, so no case rests on
// a race at an edge; the pairs 1 ns either side of one edge catch an
// off-by-one. Last line: "tb_adc8_seq: checks = N errors = M".
`timescale 1ns/1ps

module tb_adc8_seq;
    parameter integer WAKE = 50;
    localparam real T = 20.0;

    reg clk = 1'b0, start = 1'b0, cmp = 1'b0;
    wire en, rst, done, over, under;
    wire [7:0] code;

    adc8_seq #(.WAKE(WAKE)) dut (.clk(clk), .start(start), .cmp(cmp), .en(en), .rst(rst),
                                 .done(done), .over(over), .under(under), .code(code));

    always #(T / 2) clk = ~clk;

    // Event times and counts, kept by monitors.
    real t_en_rise, t_en_fall, t_rst_fall, t_rst_rise, t_done_rise, t_start;
    integer n_en_rise = 0;
    always @(posedge en) begin t_en_rise = $realtime; n_en_rise = n_en_rise + 1; end
    always @(negedge en) t_en_fall = $realtime;
    always @(negedge rst) t_rst_fall = $realtime;
    always @(posedge rst) t_rst_rise = $realtime;
    always @(posedge done) t_done_rise = $realtime;

    integer checks = 0, errors = 0;

    task check_int(input [8*80-1:0] what, input integer got, input integer want);
        begin
            checks = checks + 1;
            if (got !== want) begin
                errors = errors + 1;
                $display("ERROR %0s: got %0d, want %0d", what, got, want);
            end
        end
    endtask

    task check_time(input [8*80-1:0] what, input real got, input real want);
        begin
            checks = checks + 1;
            if (got < want - 0.001 || got > want + 0.001) begin
                errors = errors + 1;
                $display("ERROR %0s: at %0.3f ns, want %0.3f ns", what, got, want);
            end
        end
    endtask

    // The first rising clock edge at or after time t (edges at T/2 + i T).
    function real edge_after(input real t);
        real i;
        begin
            i = $ceil((t - T / 2) / T);
            edge_after = T / 2 + i * T;
        end
    endfunction

    // One conversion. mode 0: cmp rises `after` ns after t0 (after < 0: cmp is
    // already high, raised 5 ns after en rises, before t0); mode 1: cmp never
    // rises; mode 2: as mode 0 with a 5 ns high glitch of cmp between edges 50
    // and 51 (a level sampler ignores it); mode 3: as mode 0 with a second start
    // pulse 40 periods after t0 (ignored). want_k: the edge after t0 that ends it.
    task convert(input [8*80-1:0] name, input integer mode, input real after,
                 input integer want_code, input integer want_over, input integer want_under,
                 input integer want_k);
        real t0;
        integer runs;
        begin
            cmp = 1'b0;
            // A request between edges; en must rise at the next edge.
            @(negedge clk); #3;
            start = 1'b1; t_start = $realtime; runs = n_en_rise;
            fork begin #(2 * T) start = 1'b0; end join_none
            wait (n_en_rise == runs + 1);
            check_time({name, ": en rises"}, t_en_rise, edge_after(t_start));
            check_int({name, ": done low while converting"}, done, 0);
            check_int({name, ": rst high while waking"}, rst, 1);
            if (mode != 1 && after < 0) begin #5 cmp = 1'b1; end
            @(negedge rst) t0 = $realtime;
            check_time({name, ": rst falls WAKE periods after en"}, t0, t_en_rise + WAKE * T);
            // The drivers of cmp and start run beside the wait for done.
            fork : drivers
                begin
                    if (mode != 1 && after >= 0) begin #(after) cmp = 1'b1; end
                end
                begin
                    if (mode == 2) begin #(50 * T + 2) cmp = 1'b1; #5 cmp = 1'b0; end
                end
                begin
                    if (mode == 3) begin #(40 * T + 3) start = 1'b1; #(2 * T) start = 1'b0; end
                end
            join_none
            // Never longer than 256 periods after t0: a watchdog one period on.
            fork : ending
                @(posedge done);
                #(257 * T + 1);
            join_any
            disable ending;
            disable drivers;
            #1;
            check_int({name, ": done"}, done, 1);
            check_int({name, ": code"}, code, want_code);
            check_int({name, ": over"}, over, want_over);
            check_int({name, ": under"}, under, want_under);
            check_int({name, ": en low at the end"}, en, 0);
            check_int({name, ": rst high at the end"}, rst, 1);
            check_time({name, ": en falls at edge k after t0"}, t_en_fall, t0 + want_k * T);
            check_time({name, ": rst rises with en"}, t_rst_rise, t_en_fall);
            check_time({name, ": done rises with en falling"}, t_done_rise, t_en_fall);
            checks = checks + 1;
            if (t_en_fall - t0 > 256 * T + 0.001) begin
                errors = errors + 1;
                $display("ERROR %0s: en fell %0.3f ns after rst, more than 256 periods", name, t_en_fall - t0);
            end
            // The comparator's out goes low with en; the code and flags hold.
            cmp = 1'b0;
            repeat (5) @(posedge clk);
            #1;
            check_int({name, ": code held"}, code, want_code);
            check_int({name, ": done held"}, done, 1);
            check_int({name, ": one conversion a request"}, n_en_rise, runs + 1);
            $display("case %0s: code %0d over %0d under %0d, en high %0.1f ns, rst low %0.1f ns",
                     name, code, over, under, t_en_fall - t_en_rise, t_en_fall - t0);
        end
    endtask

    initial begin
        // Power-on: the cells asleep and held in reset, nothing converted.
        #1;
        check_int("power-on en", en, 0);
        check_int("power-on rst", rst, 1);
        check_int("power-on done", done, 0);
        repeat (3) @(posedge clk);
        #1;
        check_int("no conversion without a request", n_en_rise, 0);

        //       name                      mode after(ns)        code over under k
        convert("after 100 edges",         0, 100 * T + 1,        100, 0, 0, 101);
        convert("just before edge 100",    0, 100 * T - 1,         99, 0, 0, 100);
        convert("just after edge 1",       0, 1 * T + 1,            1, 0, 0, 2);
        convert("before edge 1",           0, 0.5 * T,              0, 0, 0, 1);
        convert("already high",            0, -1,                   0, 0, 1, 1);
        convert("after 254 edges",         0, 254 * T + 1,        254, 0, 0, 255);
        convert("after 255 edges",         0, 255 * T + 1,        255, 0, 0, 256);
        convert("never",                   1, 0,                  255, 1, 0, 256);
        convert("after 256 edges",         0, 256 * T + 1,        255, 1, 0, 256);
        convert("glitch at 50, then 120",  2, 120 * T + 1,        120, 0, 0, 121);
        convert("second start ignored",    3, 60 * T + 1,          60, 0, 0, 61);
        convert("after 7 edges",           0, 7 * T + 1,            7, 0, 0, 8);

        // A request held high starts one conversion, not one after another.
        cmp = 1'b0;
        @(negedge clk); start = 1'b1;
        wait (en === 1'b1);
        @(negedge rst); #(30 * T + 1) cmp = 1'b1;
        @(posedge done); cmp = 1'b0;
        repeat (WAKE + 20) @(posedge clk);
        #1;
        check_int("start held: en stays low", en, 0);
        check_int("start held: code", code, 30);
        start = 1'b0;

        $display("tb_adc8_seq: WAKE = %0d checks = %0d errors = %0d", WAKE, checks, errors);
        $finish;
    end

    // A hung bench is a failure, not a pass.
    initial begin
        #(40 * (WAKE + 300) * T);
        errors = errors + 1;
        $display("ERROR tb_adc8_seq: time-out");
        $display("tb_adc8_seq: WAKE = %0d checks = %0d errors = %0d", WAKE, checks, errors);
        $finish;
    end
endmodule
