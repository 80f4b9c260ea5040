// milldam_guard model self-checking bench: long supply-fault sequences against the specification
//
// The parameter set comes in as `MG_PARAMS from params.svh (scripts/model.tcl). Every
// 100 ns a monitor checks the rail, FLAG and the pin current against the limits below;
// the sequences add checks of their own. Prints checks and failures.
//
// | Check                                   | Limit (specification)                    |
// |-----------------------------------------|------------------------------------------|
// | rail at any time                        | 0 V to 4.1 V                             |
// | pin 3.0 to 3.6 V for 20 us              | rail within 200 mV of the pin, FLAG low  |
// | pin above 3.92 V for 1 us               | FLAG high, rail below 0.1 V              |
// | pin below 0 V                           | rail at 0 V, pin current at most 1 mA    |
// | 20 mV of chatter about a trip point     | at most one FLAG edge a burst            |
// | trim codes                              | trip moves +20..60, -100..-60, -60..-20 mV |

`timescale 1ns / 1ps
`include "params.svh"

module tb_milldam_guard;
    real  vpin = 0.0;
    real  vrail;
    real  vref = 1.2;
    logic flag;
    logic trim0 = 1'bz;
    logic trim1 = 1'bz;
    int   checks = 0;
    int   failures = 0;
    real  t_window = 0.0;   // ns the pin has been inside 3.0 to 3.6 V
    real  t_over = 0.0;     // ns the pin has been above 3.92 V
    int   edges = 0;        // FLAG edges
    int   seed = 20261223;

    milldam_guard #(`MG_PARAMS) dut (
        .VPIN(vpin), .VRAIL(vrail), .FLAG(flag), .TRIM0(trim0), .TRIM1(trim1), .VREF(vref)
    );

    // Count one check, and a failure with its message.
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20) $display("fail at %0.1f us: %s (pin %0.3f V, rail %0.3f V, FLAG %b)",
                                         $realtime / 1000.0, what, vpin, vrail, flag);
        end
    endtask

    `include "pin_ramp.svh"

    // Hold the pin for t_ns.
    task automatic hold(input real t_ns);
        #(t_ns);
    endtask

    // Return the pin where FLAG rises on a 10 mV/us ramp from 3.6 V at the present straps.
    task automatic trip_at(output real v);
        ramp(3.6, 10000);
        hold(20000);
        v = -1.0;
        for (int i = 0; i < 4000 && v < 0.0; i++) begin
            #100 vpin = vpin + 0.001;
            if (flag) v = vpin;
        end
        ramp(3.3, 10000);
        hold(20000);
    endtask

    // Chatter 20 mV about a trip point 50 times and check FLAG moves at most once.
    task automatic chatter(input real hi, input real lo, input string what);
        int e0;
        e0 = edges;
        for (int i = 0; i < 50; i++) begin
            ramp(hi, 2000);
            ramp(lo, 2000);
        end
        check(edges - e0 <= 1, what);
    endtask

    always @(flag) edges++;

    // monitor the limits every 100 ns
    always #100 begin
        t_window = (vpin >= 3.0 && vpin <= 3.6) ? t_window + 100 : 0.0;
        t_over = (vpin > 3.92) ? t_over + 100 : 0.0;
        check(vrail >= 0.0 && vrail <= 4.1, "rail outside 0 to 4.1 V");
        if (t_window >= 20000) begin
            check(vpin - vrail <= 0.2, "drop above 200 mV in operation");
            check(flag == 1'b0, "FLAG high in operation");
        end
        if (t_over >= 1000) begin
            check(flag == 1'b1, "FLAG low above the trip");
            check(vrail < 0.1, "rail not blocked above the trip");
        end
        if (vpin < 0.0) begin
            check(vrail == 0.0, "rail driven under reverse supply");
            check(-dut.ipin <= 1e-3, "pin current above 1 mA under reverse supply");
        end
    end

    initial begin
        real v_mid, v_t0, v_t1, v_both;

        // power-up in 10 us and in 1 ms, each followed by operation
        ramp(3.3, 10000);
        hold(40000);
        ramp(0.0, 10000);
        hold(20000);
        ramp(3.3, 1000000);
        hold(40000);

        // 3.3 to 8 V in 10 us and back
        ramp(8.0, 10000);
        hold(50000);
        check(flag == 1'b1 && vrail < 0.1, "not blocking at 8 V");
        ramp(3.3, 10000);
        hold(40000);

        // 20 mV of chatter about each trip point
        ramp(3.80, 20000);
        hold(20000);
        chatter(3.84, 3.82, "FLAG chatters about the rising trip");
        ramp(3.76, 20000);
        chatter(3.75, 3.73, "FLAG chatters about the falling trip");
        ramp(3.3, 20000);
        hold(40000);

        // 0 to -5 V and recovery, and an overvoltage during the recovery
        ramp(0.0, 10000);
        ramp(-5.0, 10000);
        hold(50000);
        ramp(3.3, 10000);
        hold(40000);
        ramp(-5.0, 10000);
        hold(20000);
        ramp(8.0, 10000);
        hold(50000);
        check(flag == 1'b1 && vrail < 0.1, "not blocking 8 V after a reverse supply");
        ramp(3.3, 10000);
        hold(40000);

        // each trim code against the mid code
        trip_at(v_mid);
        trim0 = 1'b0;
        trip_at(v_t0);
        trim0 = 1'bz;
        trim1 = 1'b0;
        trip_at(v_t1);
        trim0 = 1'b0;
        trip_at(v_both);
        trim0 = 1'bz;
        trim1 = 1'bz;
        check(v_mid >= 3.72 && v_mid <= 3.92, "mid-code trip outside 3.72 to 3.92 V");
        check(v_t0 - v_mid >= 0.020 && v_t0 - v_mid <= 0.060, "TRIM0 shift outside 20 to 60 mV");
        check(v_t1 - v_mid >= -0.100 && v_t1 - v_mid <= -0.060, "TRIM1 shift outside -100 to -60 mV");
        check(v_both - v_mid >= -0.060 && v_both - v_mid <= -0.020, "both-strap shift outside -60 to -20 mV");

        // 10 ms of random steps between -5 and 8 V with a fixed seed
        repeat (100) begin
            real level;
            level = -5.0 + 13.0 * (($random(seed) & 32'h7fffffff) % 1000) / 999.0;
            ramp(level, 10000);
            hold(90000);
        end
        ramp(3.3, 10000);
        hold(40000);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
