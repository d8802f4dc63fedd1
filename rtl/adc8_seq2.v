// adc8_seq2: two sequencers and counters (adc8_seq) in one Verilog top, for a
// deck that runs two conversions at once. Icarus's runtime (libvvp) runs one
// simulation a process, so a deck holds one d_cosim instance; two conversions
// share it through this top (design review NR-4). One clock and one start
// drive both; each has its own cmp in and its own en, rst, code and flags out.
//
// Ports, in the order d_cosim binds them (inputs first, vectors MSB first):
// clk, start, cmp_a, cmp_b; en_a, rst_a, done_a, over_a, under_a,
// code_a[7:0], en_b, rst_b, done_b, over_b, under_b, code_b[7:0].
// Compile: iverilog -s adc8_seq2 -o build/cosim/adc8_seq2 rtl/adc8_seq2.v rtl/adc8_seq.v
`timescale 1ns/1ps

module adc8_seq2 #(parameter integer WAKE = 50) (
    input  wire       clk,
    input  wire       start,
    input  wire       cmp_a,
    input  wire       cmp_b,
    output wire       en_a,
    output wire       rst_a,
    output wire       done_a,
    output wire       over_a,
    output wire       under_a,
    output wire [7:0] code_a,
    output wire       en_b,
    output wire       rst_b,
    output wire       done_b,
    output wire       over_b,
    output wire       under_b,
    output wire [7:0] code_b
);
    adc8_seq #(.WAKE(WAKE)) seq_a (.clk(clk), .start(start), .cmp(cmp_a), .en(en_a), .rst(rst_a),
                                   .done(done_a), .over(over_a), .under(under_a), .code(code_a));
    adc8_seq #(.WAKE(WAKE)) seq_b (.clk(clk), .start(start), .cmp(cmp_b), .en(en_b), .rst(rst_b),
                                   .done(done_b), .over(over_b), .under(under_b), .code(code_b));
endmodule
