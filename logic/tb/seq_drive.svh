// Sequencer stimulus and checks

    localparam longint HALF         = 15625;   // 32 MHz clock
    localparam longint PERIOD       = 2 * HALF;
    localparam longint SETTLE       = 500;     // after the kit flops' 0.1 ns delay
    localparam int     REPORT_LIMIT = 20;

    // DUT: the RTL, or the synthesised cells with DUT=wake_seq_cells
`ifndef DUT
`define DUT wake_seq
`endif
    wire  ready;
    logic ready_min, ready_max;

    `DUT dut (.clk(clk), .en(en), .pok(pok), .ready(ready));
    wake_seq_ref model (.clk(clk), .en(en), .pok(pok), .ready_min(ready_min), .ready_max(ready_max));

    longint next_toggle = HALF;
    longint last_change = 0;
    bit     sampled     = 1'b1;
    bit     armed       = 1'b0;
    int     checks      = 0;
    int     failures    = 0;
    int     unknowns    = 0;
    int     wakes       = 0;

    // Count the wakes that the model calls for
    always @(posedge ready_min) if (armed) wakes++;

    function automatic longint now();
        return $time;
    endfunction

    // Compare READY with the model
    task automatic check(input string kind);
        if (!armed) return;
        checks++;
        if ($isunknown(ready)) unknowns++;
        if ($isunknown(ready) || ready < ready_min || ready > ready_max) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("mismatch at %0d ps (%s): READY %b, model %b..%b, EN %b, POK %b",
                         $time, kind, ready, ready_min, ready_max, en, pok);
        end
    endtask

    // Note a change for the next settled sample
    function automatic void mark_change();
        last_change = $time;
        sampled     = 1'b0;
    endfunction

    // Wait until time t, with a settled sample on the way
    task automatic wait_until(input longint t);
        if (!sampled && t > last_change + SETTLE) begin
            #(last_change + SETTLE - now());
            check("settled");
            sampled = 1'b1;
        end
        if (t > now()) #(t - now());
    endtask

    // Run the clock up to time t
    task automatic advance(input longint t);
        if (t < now()) begin
            $display("stimulus error: %0d ps is in the past at %0d ps", t, now());
            $finish;
        end
        while (next_toggle <= t) begin
            wait_until(next_toggle);
            clk = ~clk;
            next_toggle += HALF;
            mark_change();
        end
        wait_until(t);
    endtask

    // Start checking from the reset on
    task automatic arm();
        armed = 1'b1;
        mark_change();
        #0 check("reset");
    endtask

    // Set EN or POK at time t. READY is checked in the same time step, after the
    // gates have settled and before any flop updates, because it must fall with
    // run and not wait for the flops' clear.
    task automatic set_en(input longint t, input logic value);
        advance(t);
        en = value;
        mark_change();
        #0 check("instant");
    endtask

    task automatic set_pok(input longint t, input logic value);
        advance(t);
        pok = value;
        mark_change();
        #0 check("instant");
    endtask

    task automatic set_both(input longint t, input logic en_value, input logic pok_value);
        advance(t);
        en  = en_value;
        pok = pok_value;
        mark_change();
        #0 check("instant");
    endtask

    // Time of the n-th rising or falling clock edge after now
    function automatic longint rise(input int n);
        return (clk ? next_toggle + HALF : next_toggle) + (n - 1) * PERIOD;
    endfunction

    function automatic longint fall(input int n);
        return (clk ? next_toggle : next_toggle + HALF) + (n - 1) * PERIOD;
    endfunction

    // Close the run
    task automatic finish(input string name);
        advance(now() + 4 * PERIOD);
        $display("SEQ_DONE %s checks=%0d failures=%0d unknowns=%0d wakes=%0d",
                 name, checks, failures, unknowns, wakes);
        $finish;
    endtask
