// Sequencer reset test

`timescale 1ps / 1ps

module seq_reset;

    // Hold EN low from time zero with LOW_AT_START, so that EN itself never has an
    // edge. Otherwise EN and POK start unknown.
    logic clk = 1'b0;
`ifdef LOW_AT_START
    logic en  = 1'b0;
    logic pok = 1'b1;
`else
    logic en  = 1'bx;
    logic pok = 1'bx;
`endif

`include "seq_drive.svh"

    // Wake twice, by EN and by POK, with a drop in between
    task automatic wake_twice();
        set_en(fall(1) + 3000, 1'b1);
        advance(rise(45));
        set_pok(rise(1) + 7000, 1'b0);
        set_pok(rise(3) - 1, 1'b1);
        advance(rise(45));
        set_en(rise(1), 1'b0);
        advance(rise(3));
    endtask

    // EN low from time zero, POK toggling, EN never raised
    task automatic en_low_hold();
        arm();
        set_pok(rise(3) + 2000, 1'b0);
        set_pok(rise(6) - 1, 1'b1);
        set_pok(rise(9), 1'b0);
        set_pok(fall(12) + 1, 1'b1);
        advance(rise(30));
    endtask

    // EN low from time zero, then the wake
    task automatic en_low_wake();
        arm();
        advance(rise(20));
        wake_twice();
    endtask

    // EN driven low at time zero
    task automatic en_zero();
        en  = 1'b0;
        pok = 1'b1;
        arm();
        advance(rise(5));
        wake_twice();
    endtask

    // EN unknown, then low while CLK is low
    task automatic en_x_clk_low();
        set_pok(2000, 1'b1);
        advance(fall(3) + 4000);
        en = 1'b0;
        arm();
        advance(rise(5));
        wake_twice();
    endtask

    // EN unknown, then low on a rising CLK edge
    task automatic en_x_clk_edge();
        set_pok(2000, 1'b1);
        advance(rise(4));
        en = 1'b0;
        arm();
        advance(rise(5));
        wake_twice();
    endtask

    // EN and POK unknown, POK high first, then EN low
    task automatic both_x();
        advance(rise(2) + 3000);
        pok = 1'b1;
        advance(rise(3) + 9000);
        en = 1'b0;
        arm();
        advance(rise(5));
        wake_twice();
    endtask

    // POK unknown with EN high, then POK low
    task automatic pok_x();
        set_en(2000, 1'b1);
        advance(rise(4) + 5000);
        pok = 1'b0;
        arm();
        advance(rise(5));
        set_pok(fall(1) + 3000, 1'b1);
        advance(rise(45));
        set_en(rise(1) + 1, 1'b0);
        advance(rise(3));
        wake_twice();
    endtask

    string name;

    initial begin
        if (!$value$plusargs("case=%s", name)) name = "none";
        $display("seq_reset: case %s", name);

        if      (name == "en_low_hold")   en_low_hold();
        else if (name == "en_low_wake")   en_low_wake();
        else if (name == "en_zero")       en_zero();
        else if (name == "en_x_clk_low")  en_x_clk_low();
        else if (name == "en_x_clk_edge") en_x_clk_edge();
        else if (name == "both_x")        both_x();
        else if (name == "pok_x")         pok_x();
        else begin
            $display("seq_reset: unknown case %s", name);
            $finish;
        end

        finish(name);
    end

endmodule
