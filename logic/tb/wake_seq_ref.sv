// Wake sequencer reference model

`timescale 1ps / 1ps

module wake_seq_ref #(
    parameter int READY_EDGE = 42
) (
    input  logic clk,
    input  logic en,
    input  logic pok,
    output logic ready_min,
    output logic ready_max
);

    logic   run;
    int     edges_min = 0;
    int     edges_max = 0;
    longint rise_time = -1;
    longint edge_time = -1;

    assign run = en & pok;

    // Restart the count whenever run changes
    always @(run) begin
        edges_min = 0;
        edges_max = 0;
        if (run === 1'b1) begin
            rise_time = $time;
            // A clock edge in the same time step as the rise may count or not
            if (edge_time == $time) edges_max = 1;
        end
    end

    // Count rising clock edges while run is high
    always @(posedge clk) begin
        edge_time = $time;
        if (run === 1'b1) begin
            if (rise_time != $time && edges_min < READY_EDGE) edges_min = edges_min + 1;
            if (edges_max < READY_EDGE) edges_max = edges_max + 1;
        end
    end

    // Bound READY
    assign ready_min = (run === 1'b1) && (edges_min >= READY_EDGE);
    assign ready_max = (run === 1'b1) && (edges_max >= READY_EDGE);

endmodule
