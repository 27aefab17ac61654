// Wake sequencer

`timescale 1ns / 1ps

module wake_seq (
    input  logic clk,
    input  logic en,
    input  logic pok,
    output logic ready
);

    localparam logic [5:0] READY_COUNT = 6'd40;

    logic       run;
    logic       sync1, sync2;
    logic [5:0] cnt;
    logic       ready_q;
    logic       gate_en;
    logic       gclk;
    logic       clear_n;

    assign run = en & pok;

    // Clear the flops on the level of run, through clear_n, which synthesis makes
    // the same net as run. The flop processes act only on an edge, and a run that is
    // low from time zero may settle before they wait for it. always_comb runs once at
    // time zero after every always procedure has started (IEEE 1800-2017, 9.2.2.2),
    // so clear_n then moves from unknown to run's level, and a low run reaches the
    // waiting flops as a falling edge.
    always_comb clear_n = run;

    // Gate the clock until READY
    assign gate_en = run & ~ready_q;

`ifdef WAKE_SEQ_KIT_ICG
    // Use the kit clock gate
    sky130_fd_sc_hd__dlclkp_1 u_icg (
        .GATE(gate_en),
        .CLK (clk),
        .GCLK(gclk)
    );
`else
    // Model the clock gate. The latch holds while clk is high, so gate_en can
    // only reach gclk while the AND output is low, and no runt pulse comes out.
    logic en_lat;
    always_latch begin
        if (!clk) en_lat = gate_en;
    end
    assign gclk = clk & en_lat;
`endif

    // Synchronise run
    always_ff @(posedge gclk or negedge clear_n) begin
        if (!clear_n) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            sync2 <= sync1;
        end
    end

    // Count to READY
    always_ff @(posedge gclk or negedge clear_n) begin
        if (!clear_n) begin
            cnt     <= '0;
            ready_q <= 1'b0;
        end else if (sync2 && !ready_q) begin
            cnt     <= cnt + 6'd1;
            ready_q <= (cnt == READY_COUNT - 6'd1);
        end
    end

    // Gate READY with run. READY then falls without waiting for the flops' clear,
    // and it is a defined 0 while run is low even before the flops were ever cleared.
    assign ready = ready_q & run;

endmodule
