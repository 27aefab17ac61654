// Sequencer testbench against the reference model

`timescale 1ps / 1ps

module seq_bench;

    // EN and POK pulses last at least 0.5 ns, because the kit flops need RESET_B
    // low for 0.18 ns at tt and 0.42 ns at ss, -40 C, 1.60 V, and a shorter
    // pulse leaves their clear undefined.
    localparam longint PULSE  = 500;
    localparam int     EVENTS = 4000;
    localparam int     SEED   = 20611;

    logic clk = 1'b0;
    logic en  = 1'bx;
    logic pok = 1'bx;

`include "seq_drive.svh"

    // Offsets from a clock edge: before, on and after it
    localparam int OFFSETS = 9;
    int offset [OFFSETS] = '{-8000, -2000, -100, -1, 0, 1, 100, 2000, 8000};

    int seed = SEED;

    // Draw an integer from low to high
    function automatic int pick(input int low, input int high);
        int value;
        value = $random(seed) & 32'h7fff_ffff;
        return low + value % (high - low + 1);
    endfunction

    // Wake by EN or POK at an edge offset, hold past READY, then drop at another
    task automatic wake_and_drop(input bit by_pok, input bit wake_on_fall, input int wake_offset,
                                 input bit drop_on_fall, input int drop_offset, input int hold);
        longint t;
        t = (wake_on_fall ? fall(2) : rise(2)) + wake_offset;
        if (by_pok) set_pok(t, 1'b1); else set_en(t, 1'b1);
        advance(rise(hold));
        t = (drop_on_fall ? fall(2) : rise(2)) + drop_offset;
        if (by_pok) set_pok(t, 1'b0); else set_en(t, 1'b0);
        advance(rise(3));
    endtask

    // Pull POK low for a width, starting at an offset from the n-th rising edge
    task automatic pok_glitch(input int n, input int start_offset, input longint width);
        longint t;
        t = rise(n) + start_offset;
        set_pok(t, 1'b0);
        set_pok(t + width, 1'b1);
    endtask

    // Raise EN for a width, starting at an offset from the n-th rising edge
    task automatic en_pulse(input int n, input int start_offset, input longint width);
        longint t;
        t = rise(n) + start_offset;
        set_en(t, 1'b1);
        set_en(t + width, 1'b0);
        advance(rise(2));
    endtask

    // Toggle EN or POK at random times
    task automatic random_events(input int count);
        longint last_time;
        longint t;
        int     choice;
        last_time = now();
        repeat (count) begin
            choice = pick(0, 99);
            if (choice < 30)
                t = last_time + pick(PULSE, 40000);
            else if (choice < 55)
                t = (pick(0, 1) ? fall(pick(1, 3)) : rise(pick(1, 3))) + offset[pick(2, 6)];
            else
                t = last_time + longint'(pick(1, 60)) * PERIOD + pick(0, PERIOD - 1);
            if (t < last_time + PULSE) t = last_time + PULSE;
            if (t < now()) t = now();
            if (pick(0, 99) < 60) set_en(t, !en); else set_pok(t, !pok);
            last_time = t;
        end
    endtask

    int wake, drop;

    initial begin
        $display("seq_bench: directed cases");

        // Reset from unknown inputs
        advance(3000);
        en = 1'b0;
        arm();
        set_pok(4000, 1'b0);
        advance(rise(4));

        // POK alone and EN alone
        set_pok(rise(1) + 3000, 1'b1);
        advance(rise(60));
        set_pok(rise(1) + 3000, 1'b0);
        set_en(rise(1) + 3000, 1'b1);
        advance(rise(60));
        set_en(rise(1) + 3000, 1'b0);

        // Wake at every phase of CLK, by EN then by POK
        for (int by_pok = 0; by_pok < 2; by_pok++) begin
            if (by_pok) set_both(rise(1) + 3000, 1'b1, 1'b0);
            else        set_pok(rise(1) + 3000, 1'b1);
            for (wake = 0; wake < 2 * OFFSETS; wake++) begin
                drop = (wake * 7 + 3) % (2 * OFFSETS);
                wake_and_drop(by_pok, wake >= OFFSETS, offset[wake % OFFSETS],
                              drop >= OFFSETS, offset[drop % OFFSETS], 45);
            end
            set_both(rise(1) + 3000, 1'b0, 1'b0);
            advance(rise(2));
        end

        // Drop EN mid-count, around count 39 and 40, and after READY
        set_pok(rise(1) + 3000, 1'b1);
        for (int edge_number = 20; edge_number <= 50; edge_number++) begin
            if (edge_number > 23 && edge_number < 40) continue;
            if (edge_number > 45 && edge_number < 50) continue;
            for (drop = 2; drop <= 6; drop++) begin
                set_en(fall(1) + 5000, 1'b1);
                advance(rise(edge_number) + offset[drop]);
                set_en(now(), 1'b0);
                advance(rise(3));
            end
        end
        set_en(fall(1) + 5000, 1'b1);
        advance(rise(300));
        set_en(rise(1) + 2000, 1'b0);
        advance(rise(2));

        // EN pulses, short and long, POK high
        foreach (offset[i]) begin
            en_pulse(2, offset[i], PULSE);
            en_pulse(2, offset[i], 1000);
            en_pulse(2, offset[i], HALF);
            en_pulse(2, offset[i], PERIOD + 1);
        end
        for (int edges = 40; edges <= 43; edges++) begin
            en_pulse(2, 5000, edges * PERIOD - 4999);
            en_pulse(2, 5000, edges * PERIOD - 5001);
        end

        // POK glitches during the count and after READY, EN high
        set_en(rise(1) + 3000, 1'b1);
        foreach (offset[i]) begin
            pok_glitch(10, offset[i], PULSE);
            pok_glitch(30, offset[i], 2000);
            pok_glitch(42, offset[i], PULSE);
            pok_glitch(43, offset[i], 1000);
            advance(rise(50));
            pok_glitch(5, offset[i], PULSE);
            pok_glitch(50, offset[i], 20 * PERIOD);
            advance(rise(50));
        end

        // EN and POK together
        set_both(rise(1) + 3000, 1'b0, 1'b0);
        set_both(rise(2), 1'b1, 1'b1);
        advance(rise(45));
        set_both(rise(1), 1'b0, 1'b0);
        set_both(fall(1) - 1, 1'b1, 1'b1);
        advance(rise(45));
        set_en(rise(1) + 100, 1'b0);
        set_pok(rise(1) + 100 + PULSE, 1'b0);
        advance(rise(2));

        $display("seq_bench: %0d random changes, seed %0d", EVENTS, SEED);
        random_events(EVENTS);

        finish("main");
    end

endmodule
