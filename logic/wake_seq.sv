// wake_seq -- wake-up sequencer of the hualna LNA macro.
//
// After EN and POK (power and bias OK, from the transistor-level detector)
// are both high, READY rises a fixed number of clock cycles later, so that
// the LNA bias and the RF path are settled before the macro reports ready.
//
// Timing, counted in rising CLK edges after run = en & pok rises
// (edge 1 is the first rising CLK edge that finds the clock-gate latch
// open with run = 1, i.e. the first rising edge at least one latch set-up
// time after run rose):
//   edge 1       sync1 <= 1
//   edge 2       sync2 <= 1             (synchroniser output high)
//   edges 3..42  counted edges 1..40    (cnt 1..40)
//   edge 42      READY rises            (40th counted gated-clock edge)
// So READY rises on the 42nd rising CLK edge after run rose: with the 32 MHz
// clock (31.25 ns) that is 41..42 periods = 1281..1313 ns after EN, plus the
// clock-to-Q delay. After READY the clock is gated off, so the counter
// stays at 40 and no flop toggles until run falls.
//
// Off state (run low): every flop is held cleared asynchronously, the gate
// enable is low, so the gated clock is held low and only leakage flows in
// the flops; READY is forced low combinationally by run. The clock gate
// itself still sees clk: at tt, 32 MHz, its own clock inverters draw about
// 0.23 uA, against 0.4 nA of leakage for the whole block (cells_check.sp).
//
// Clock gating with `define WAKE_SEQ_KIT_ICG: synthesis instantiates the
// kit's integrated clock gate (latch + AND in one characterised cell);
// simulation uses the equivalent behavioural latch + AND below.

`timescale 1ns / 1ps

module wake_seq (
    input  logic clk,    // free-running 32 MHz system clock
    input  logic en,     // macro enable, asynchronous to clk
    input  logic pok,    // power and bias OK, asynchronous to clk
    output logic ready   // high 40 counted clocks after run is synchronised
);

    localparam logic [5:0] READY_COUNT = 6'd40;  // counted edges to READY

    // Combined enable: the sequencer runs only when enabled AND powered.
    logic run;
    assign run = en & pok;

    logic       sync1, sync2;   // two-flop synchroniser of run
    logic [5:0] cnt;            // wake counter, 0..40
    logic       ready_q;        // READY state flop
    logic       gate_en;        // clock-gate enable
    logic       gclk;           // gated clock for every flop below

    // Clock gate: clock only while running and not yet ready, so no flop
    // toggles in the off state or after READY (only leakage remains).
    assign gate_en = run & ~ready_q;

`ifdef WAKE_SEQ_KIT_ICG
    // Kit ICG: latch transparent while CLK low, then AND with CLK.
    sky130_fd_sc_hd__dlclkp_1 u_icg (
        .GATE(gate_en),
        .CLK (clk),
        .GCLK(gclk)
    );
`else
    // Behavioural clock gate. The latch is transparent while clk is low and
    // holds while clk is high, so gate_en can only change gclk while clk is
    // low, when the AND output is low anyway: no glitch, no runt pulse.
    // run is asynchronous, so the latch may resolve late if run moves at a
    // rising clk edge; that can only shorten the first gclk pulse, which the
    // two-flop synchroniser below absorbs.
    logic en_lat;
    always_latch begin
        if (!clk) en_lat = gate_en;
    end
    assign gclk = clk & en_lat;
`endif

    // Two-flop synchroniser of run (reset-synchroniser form): cleared at
    // once while run is low, releases after two gated-clock edges, so the
    // counter never starts from a metastable run.
    always_ff @(posedge gclk or negedge run) begin
        if (!run) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            sync2 <= sync1;
        end
    end

    // Wake counter and READY flop, cleared while run is low. Counting starts
    // on the first gated-clock edge that finds sync2 high; READY is set on
    // the same edge that takes cnt to READY_COUNT (the 40th counted edge).
    // The gate then stops gclk, so cnt stays at 40 (no wrap, no toggles).
    always_ff @(posedge gclk or negedge run) begin
        if (!run) begin
            cnt     <= '0;
            ready_q <= 1'b0;
        end else if (sync2 && !ready_q) begin
            cnt     <= cnt + 6'd1;
            ready_q <= (cnt == READY_COUNT - 6'd1);
        end
    end

    // READY output: ANDed with run, so it falls as soon as EN or POK falls
    // (one gate delay, not a flop clear-to-Q), and is a defined 0 whenever
    // run is 0 even before the flops were ever cleared.
    assign ready = ready_q & run;

endmodule
