// tb_adc8_seq2: the testbench of adc8_seq2 (two sequencers in one top) under
// Icarus. One request starts both; each ends on its own cmp. Case 1: cmp_a
// rises after 40 edges, cmp_b after 200 (codes 40 and 200, en_a falling 160
// periods before en_b). Case 2: cmp_a already high at t0 (code 0, under_a),
// cmp_b never (code 255, over_b, en_b falling at edge 256). Last line:
// "tb_adc8_seq2: checks = N errors = M".
`timescale 1ns/1ps

module tb_adc8_seq2;
    parameter integer WAKE = 50;
    localparam real T = 20.0;

    reg clk = 1'b0, start = 1'b0, cmp_a = 1'b0, cmp_b = 1'b0;
    wire en_a, rst_a, done_a, over_a, under_a, en_b, rst_b, done_b, over_b, under_b;
    wire [7:0] code_a, code_b;

    adc8_seq2 #(.WAKE(WAKE)) dut (.clk(clk), .start(start), .cmp_a(cmp_a), .cmp_b(cmp_b),
        .en_a(en_a), .rst_a(rst_a), .done_a(done_a), .over_a(over_a), .under_a(under_a), .code_a(code_a),
        .en_b(en_b), .rst_b(rst_b), .done_b(done_b), .over_b(over_b), .under_b(under_b), .code_b(code_b));

    always #(T / 2) clk = ~clk;

    real t_fall_a, t_fall_b, t0;
    always @(negedge en_a) t_fall_a = $realtime;
    always @(negedge en_b) t_fall_b = $realtime;

    integer checks = 0, errors = 0;

    task check_int(input [8*60-1:0] what, input integer got, input integer want);
        begin
            checks = checks + 1;
            if (got !== want) begin
                errors = errors + 1;
                $display("ERROR %0s: got %0d, want %0d", what, got, want);
            end
        end
    endtask

    task check_time(input [8*60-1:0] what, input real got, input real want);
        begin
            checks = checks + 1;
            if (got < want - 0.001 || got > want + 0.001) begin
                errors = errors + 1;
                $display("ERROR %0s: at %0.3f ns, want %0.3f ns", what, got, want);
            end
        end
    endtask

    initial begin
        // Case 1: codes 40 and 200.
        @(negedge clk); start = 1'b1; #(2 * T) start = 1'b0;
        @(negedge rst_a) t0 = $realtime;
        check_int("rst_b falls with rst_a", rst_b, 0);
        fork
            begin #(40 * T + 1) cmp_a = 1'b1; end
            begin #(200 * T + 1) cmp_b = 1'b1; end
        join
        wait (done_a === 1'b1 && done_b === 1'b1);
        #1;
        check_int("case 1 code_a", code_a, 40);
        check_int("case 1 code_b", code_b, 200);
        check_int("case 1 flags", {over_a, under_a, over_b, under_b}, 0);
        check_time("case 1 en_a falls at edge 41", t_fall_a, t0 + 41 * T);
        check_time("case 1 en_b falls at edge 201", t_fall_b, t0 + 201 * T);
        cmp_a = 1'b0; cmp_b = 1'b0;
        repeat (5) @(posedge clk);

        // Case 2: a under range, b over range.
        @(negedge clk); start = 1'b1; #(2 * T) start = 1'b0;
        wait (en_a === 1'b1); #5 cmp_a = 1'b1;
        @(negedge rst_a) t0 = $realtime;
        wait (done_a === 1'b1 && done_b === 1'b1);
        #1;
        check_int("case 2 code_a", code_a, 0);
        check_int("case 2 under_a", under_a, 1);
        check_int("case 2 over_a", over_a, 0);
        check_int("case 2 code_b", code_b, 255);
        check_int("case 2 over_b", over_b, 1);
        check_int("case 2 under_b", under_b, 0);
        check_time("case 2 en_a falls at edge 1", t_fall_a, t0 + 1 * T);
        check_time("case 2 en_b falls at edge 256", t_fall_b, t0 + 256 * T);

        $display("tb_adc8_seq2: WAKE = %0d checks = %0d errors = %0d", WAKE, checks, errors);
        $finish;
    end

    initial begin
        #(4 * (WAKE + 300) * T);
        errors = errors + 1;
        $display("ERROR tb_adc8_seq2: time-out");
        $display("tb_adc8_seq2: WAKE = %0d checks = %0d errors = %0d", WAKE, checks, errors);
        $finish;
    end
endmodule
