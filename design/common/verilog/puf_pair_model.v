// Behavioural model of the RO PUF pair (design/common/xschem/puf_pair.sch):
// a hand-over view for system simulation, not a signed-off block.
//
// The two rings are oscillators whose frequencies FA_HZ and FB_HZ are parameters:
// the frequencies of the pair at the challenge applied (measured in SPICE, e.g. the
// Lab 3 population). A read is started by a rising edge of `start` while en = 1:
// two counters count the rising edges of outa and outb over WINDOW_NS; at the end
// the response bit is 1 when ring A counted more edges than ring B.
//
// Resolution: each count is quantised to one edge, so the count difference lies in
// (dF*T - 1, dF*T + 1). The bit is reported valid only when |countA - countB| >= MARGIN
// (default 2), which guarantees the sign of dF; otherwise `unresolved` is raised
// (window too short to resolve the pair's difference).
//
// Challenge: the 25-bit word must have odd parity (an odd number of inverting
// stages, the ring's oscillation condition, lib/challenge.tcl); an even word raises
// bad_ch, stops both rings and gives no response.
`timescale 1ps/1fs
module puf_pair_model #(
    parameter real FA_HZ     = 200.0e6,
    parameter real FB_HZ     = 200.0e6,
    parameter real WINDOW_NS = 10000.0,
    parameter real PHASE_A   = 0.0,      // start phase of ring A, fraction of a period
    parameter real PHASE_B   = 0.0,
    parameter integer MARGIN = 2,
    parameter integer CW     = 32        // counter width
) (
    input  wire        en,
    input  wire [24:0] ch,
    input  wire        start,
    output reg         outa,
    output reg         outb,
    output wire        bad_ch,
    output reg         busy,
    output reg         done,
    output reg         resp,
    output reg         unresolved,
    output reg [CW-1:0] cnt_a,
    output reg [CW-1:0] cnt_b
);
    localparam real HALF_A_PS = 0.5e12 / FA_HZ;
    localparam real HALF_B_PS = 0.5e12 / FB_HZ;

    assign bad_ch = ~(^ch);
    wire run = en & ~bad_ch;

    initial begin
        outa = 1'b0; outb = 1'b0; busy = 1'b0; done = 1'b0;
        resp = 1'b0; unresolved = 1'b0; cnt_a = 0; cnt_b = 0;
    end

    // ring A and ring B: free-running while enabled with a legal challenge
    always begin
        wait (run);
        #(2.0 * HALF_A_PS * PHASE_A);
        while (run) begin
            #(HALF_A_PS) outa = run ? ~outa : 1'b0;
        end
        outa = 1'b0;
    end
    always begin
        wait (run);
        #(2.0 * HALF_B_PS * PHASE_B);
        while (run) begin
            #(HALF_B_PS) outb = run ? ~outb : 1'b0;
        end
        outb = 1'b0;
    end

    // the two counters
    always @(posedge outa) if (busy) cnt_a <= cnt_a + 1'b1;
    always @(posedge outb) if (busy) cnt_b <= cnt_b + 1'b1;

    // the window and the compare
    integer diff;
    always @(posedge start) begin
        done = 1'b0; resp = 1'b0; unresolved = 1'b0;
        if (run) begin
            cnt_a = 0; cnt_b = 0;
            busy = 1'b1;
            #(WINDOW_NS * 1000.0);
            busy = 1'b0;
            #1;
            diff = cnt_a - cnt_b;
            if (diff >= MARGIN)        begin resp = 1'b1; unresolved = 1'b0; end
            else if (-diff >= MARGIN)  begin resp = 1'b0; unresolved = 1'b0; end
            else                       begin resp = 1'b0; unresolved = 1'b1; end
            done = 1'b1;
        end
    end
endmodule
