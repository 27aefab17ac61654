// Wake sequencer unit test

`timescale 1ns / 1ps

module tb_wake_seq;

    localparam real TCLK        = 31.25;   // 32 MHz
    localparam int  READY_EDGE  = 42;      // rising clk edges to READY
    localparam int  GCLK_EDGES  = 42;      // gated edges from run to READY

    logic clk = 1'b0;
    logic en  = 1'bx;
    logic pok = 1'bx;
    wire  ready;

    // DUT: the RTL, or the synthesised cells with DUT=wake_seq_cells
`ifndef DUT
`define DUT wake_seq
`endif
    `DUT dut (.clk(clk), .en(en), .pok(pok), .ready(ready));

    always #(TCLK / 2.0) clk = ~clk;

    // Results
    int n_pass = 0;
    int n_fail = 0;
    bit cleared_once = 1'b0;

    task automatic check(input bit ok, input string name, input string why);
        if (ok) begin
            n_pass++;
            $display("PASS %s", name);
        end else begin
            n_fail++;
            $display("FAIL %s: %s (t=%0.3f ns)", name, why, $realtime);
        end
    endtask

    // Count gated-clock edges and flop changes
    int gclk_edges   = 0;
    int flop_changes = 0;
    always @(posedge dut.gclk) gclk_edges++;
    always @(dut.sync1 or dut.sync2 or dut.cnt or dut.ready_q) flop_changes++;

    // Count gated-clock edges away from clk edges
    realtime t_clk_rise = -1.0, t_clk_fall = -1.0;
    int      gclk_bad   = 0;
    always @(posedge clk) t_clk_rise = $realtime;
    always @(negedge clk) t_clk_fall = $realtime;
    always @(posedge dut.gclk) if ($realtime != t_clk_rise && cleared_once) gclk_bad++;
    always @(negedge dut.gclk) if ($realtime != t_clk_fall && cleared_once) gclk_bad++;

    task automatic clear_counts();
        gclk_edges   = 0;
        flop_changes = 0;
    endtask

    // Count X and Z on READY after the first clear
    int   xz_seen      = 0;
    always @(ready or clk) begin
        if (cleared_once && $isunknown(ready)) xz_seen++;
    end

    // Wait until delay_ns after the next rising clk edge
    task automatic after_rise(input real delay_ns);
        @(posedge clk);
        #(delay_ns);
    endtask

    // Raise en or pok, then check READY low to edge 41 and high from edge 42
    task automatic wake_and_check(input string name, input real delay_ns,
                                  input bit by_pok);
        int  k;
        bit  early;
        after_rise(delay_ns);
        clear_counts();
        if (by_pok) pok = 1'b1; else en = 1'b1;
        early = 1'b0;
        for (k = 1; k < READY_EDGE; k++) begin
            @(posedge clk);
            #1;
            if (ready !== 1'b0) early = 1'b1;
        end
        check(!early, {name, "_not_early"}, "READY high before edge 42");
        @(posedge clk);
        #1;
        check(ready === 1'b1, {name, "_at_edge42"},
              $sformatf("READY=%b after edge %0d", ready, READY_EDGE));
        check(dut.cnt == 6'd40, {name, "_count40"},
              $sformatf("cnt=%0d", dut.cnt));
        check(gclk_edges == GCLK_EDGES, {name, "_gclk_edges"},
              $sformatf("%0d gated edges to READY", gclk_edges));
    endtask

    // Check that nothing toggles after READY
    task automatic hold_ready_check(input string name, input int n);
        clear_counts();
        repeat (n) @(posedge clk);
        #1;
        check(ready === 1'b1, {name, "_ready_held"}, "READY dropped");
        check(gclk_edges == 0, {name, "_no_gclk_after_ready"},
              $sformatf("%0d gated edges after READY", gclk_edges));
        check(flop_changes == 0, {name, "_no_toggle_after_ready"},
              $sformatf("%0d flop changes after READY", flop_changes));
    endtask

    // Check the off state
    task automatic off_check(input string name, input int n);
        #2;
        clear_counts();
        repeat (n) @(posedge clk);
        #1;
        check(ready === 1'b0, {name, "_ready_low"}, "READY not low");
        check(gclk_edges == 0, {name, "_no_gclk_off"},
              $sformatf("%0d gated edges while off", gclk_edges));
        check(flop_changes == 0, {name, "_no_toggle_off"},
              $sformatf("%0d flop changes while off", flop_changes));
        check({dut.sync1, dut.sync2, dut.ready_q, dut.cnt} === 9'd0,
              {name, "_flops_cleared"}, "flops not cleared");
    endtask

    // Drop en or pok and check READY 1 ps later
    task automatic drop_check(input string name, input real delay_ns,
                              input bit by_pok);
        after_rise(delay_ns);
        if (by_pok) pok = 1'b0; else en = 1'b0;
        #0.001;
        check(ready === 1'b0, {name, "_ready_low_at_once"},
              $sformatf("READY=%b 1 ps after the drop", ready));
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 10);

        // Power up with en and pok going from X to 0
        #1;
        en  = 1'b0;
        pok = 1'b0;
        #0.001;
        check(ready === 1'b0, "powerup_ready_defined", "READY X/Z after clear");
        cleared_once = 1'b1;
        off_check("powerup", 20);

        // Try POK alone and EN alone
        pok = 1'b1;
        off_check("pok_only", 60);
        pok = 1'b0;
        en  = 1'b1;
        off_check("en_only", 60);
        en  = 1'b0;

        // Wake by en while clk is high
        pok = 1'b1;
        wake_and_check("wake_en_clkhigh", 5.0, 1'b0);
        hold_ready_check("wake_en_clkhigh", 100);
        drop_check("en_fall", 7.0, 1'b0);
        off_check("after_en_fall", 100);

        // Restart by en while clk is low
        wake_and_check("restart_en_clklow", 21.0, 1'b0);
        hold_ready_check("restart_en_clklow", 50);

        // Drop and restore pok
        drop_check("pok_fall", 20.0, 1'b1);
        off_check("after_pok_fall", 50);
        wake_and_check("restart_pok", 3.0, 1'b1);

        // Abort mid-count and restart from zero
        after_rise(4.0);
        en = 1'b0;
        off_check("abort_idle", 10);
        after_rise(9.0);
        en = 1'b1;
        repeat (22) @(posedge clk);
        #1;
        check(ready === 1'b0 && dut.cnt == 6'd20, "abort_midcount_state",
              $sformatf("cnt=%0d ready=%b", dut.cnt, ready));
        drop_check("abort_midcount", 11.0, 1'b0);
        off_check("after_abort", 10);
        wake_and_check("restart_after_abort", 13.0, 1'b0);

        // Pulse en for 2 ns while clk is high
        drop_check("pre_glitch", 6.0, 1'b0);
        off_check("pre_glitch", 5);
        after_rise(3.0);
        en = 1'b1;
        #2;
        en = 1'b0;
        off_check("after_glitch", 20);
        // Pulse en for 2 ns while clk is low
        after_rise(20.0);
        en = 1'b1;
        #2;
        en = 1'b0;
        off_check("after_glitch_clklow", 20);

        check(gclk_bad == 0, "gclk_glitch_free",
              $sformatf("%0d gated-clock edges off the clk edges", gclk_bad));

        check(xz_seen == 0, "no_xz_on_ready",
              $sformatf("%0d X/Z samples on READY after the first clear",
                        xz_seen));

        $display("TB_DONE %0d passed, %0d failed", n_pass, n_fail);
        $finish;
    end

    // Stop a hung run
    initial begin
        #200_000;
        $display("FAIL watchdog: testbench did not finish");
        $finish;
    end

endmodule
