// adc8_seq: the sequencer and 8-bit counter of the single-slope converter adc8
// (architecture 12.1 and 12.4; design review NR-1). Behavioural: it runs beside
// the transistor-level cell in ngspice through d_cosim and Icarus (the ivlng
// bridge), so it keeps a `timescale line and has no delays of its own.
//
// Ports, in the order d_cosim binds them (inputs first, then outputs, vectors
// MSB first): clk, start, cmp; en, rst, done, over, under, code[7:0].
//
// A conversion, every step on a rising edge of clk (period T = 1/fclk):
//   edge S      start seen rising (low at the edge before, high at this one):
//               en rises; done, the flags and code clear; rst stays high.
//   edge S+WAKE rst falls: this edge is t0, edge 0 of the count. cmp's level
//               here (ramp still at vstart) is remembered: high means vin lies
//               below the ramp's start, the under-range case.
//   edge k      (k = 1, 2, ... after t0) cmp is sampled as a level. The code is
//               the number of edges after t0 at which cmp was seen low: cmp
//               rising between edge k and edge k+1 gives code k; seen high
//               first at edge k, the conversion ends there with code k-1.
//               So the code steps from k-1 to k where cmp rises exactly at
//               edge k: transition k is the vin whose trip time is t0 + k T,
//               the definition benches/adc8/linearity.py uses.
//   end         at the edge that decides: en falls, rst rises, done rises, and
//               code and the flags hold until the next start.
//   under-range cmp high at t0: the conversion ends at edge 1 with code 0 and
//               under = 1 (a cmp rising between t0 and edge 1 gives code 0 and
//               no flag).
//   over-range  cmp still low at edge 256: code saturates at 255, over = 1.
// Every conversion therefore ends (en falls) at the latest at edge 256, 256
// periods after rst falls, whether or not cmp rose: a node never stays awake
// (NR-1). en is high for (WAKE + k) periods, k the deciding edge (1 to 256).
// A start while a conversion runs is ignored.
//
// WAKE: periods from en rising to rst falling, for the integrator and the
// comparator to wake up from power-down. 50 periods of the 50 MHz clock are
// 1.0 us: the integrator's enable settle was 0.2 to 0.4 us and the
// comparator's worst delay 20 to 27 ns in the feasibility runs on the
// schematic (architecture 12.2 and 12.3). The locked limits allow more
// (integrator enable settle up to 2 us, comparator up to 1000 ns), so WAKE
// must be set from the signed-off cells' own settle figures, rounded up to
// whole periods with room; it costs energy while en is high and conversion
// time (vhi at code 250: (WAKE + 251) periods, 6.02 us with WAKE = 50, within
// the 8 us row). Set another value at compile time:
// iverilog -P adc8_seq.WAKE=N (or through the top that instantiates it).
`timescale 1ns/1ps

module adc8_seq #(parameter integer WAKE = 50) (
    input  wire       clk,
    input  wire       start,
    input  wire       cmp,
    output reg        en,
    output reg        rst,
    output reg        done,
    output reg        over,
    output reg        under,
    output reg  [7:0] code
);
    localparam [1:0] IDLE = 2'd0, WAIT = 2'd1, COUNT = 2'd2;

    reg [1:0]  state;
    reg        start_q;   // start at the previous edge: a request is its rising edge
    reg [15:0] periods;   // periods since en rose, while waking up
    reg [7:0]  low;       // edges after t0 at which cmp was seen low
    reg        high_at_t0; // cmp's level at t0

    initial begin
        if (WAKE < 1 || WAKE > 65535) begin
            $display("adc8_seq: ERROR WAKE = %0d, must be 1 to 65535 periods", WAKE);
            $finish;
        end
        state = IDLE; start_q = 1'b0; periods = 16'd0; low = 8'd0; high_at_t0 = 1'b0;
        en = 1'b0; rst = 1'b1; done = 1'b0; over = 1'b0; under = 1'b0; code = 8'd0;
    end

    always @(posedge clk) begin
        start_q <= start;
        case (state)
            IDLE:
                if (start === 1'b1 && start_q !== 1'b1) begin
                    en <= 1'b1; rst <= 1'b1; done <= 1'b0;
                    over <= 1'b0; under <= 1'b0; code <= 8'd0;
                    periods <= 16'd0;
                    state <= WAIT;
                end
            WAIT:
                if (periods == WAKE - 1) begin
                    rst <= 1'b0;             // this edge is t0
                    high_at_t0 <= (cmp === 1'b1);
                    low <= 8'd0;
                    state <= COUNT;
                end else
                    periods <= periods + 16'd1;
            COUNT:
                if (high_at_t0 || cmp === 1'b1) begin
                    code <= high_at_t0 ? 8'd0 : low;
                    under <= high_at_t0;
                    en <= 1'b0; rst <= 1'b1; done <= 1'b1;
                    state <= IDLE;
                end else if (low == 8'd255) begin
                    code <= 8'd255;          // edge 256 and cmp still low
                    over <= 1'b1;
                    en <= 1'b0; rst <= 1'b1; done <= 1'b1;
                    state <= IDLE;
                end else
                    low <= low + 8'd1;
            default:
                state <= IDLE;
        endcase
    end
endmodule
