// milldam_guard model start test: a simulation that starts with the pin already up
//
// Three copies of the model start at time 0 with the pin where a chip's simulation may
// set it, VREF at 1.2 V and both straps open. Two pins are set by their declarations, so
// no input changes at time 0; the third is set by an assignment at time 0. The parameter
// set comes in as `MG_PARAMS from params.svh. Prints start_failures, the failed checks
// of all three cases, and start_trip_v, the pin where the third copy's comparator rises.
//
// | Case  | Pin                                        | Checked                                       |
// |-------|--------------------------------------------|-----------------------------------------------|
// | on    | 3.3 V by declaration, held                 | at 20 us: rail 3.1 V or more, FLAG low,       |
// |       |                                            | comparator low, switch on                     |
// | block | 8 V by declaration, held                   | at 20 us: FLAG high, rail below 0.1 V,        |
// |       |                                            | comparator high, switch off                   |
// | trip  | 3.3 V at time 0, at 20 us ramped to 8 V in | at 20 us as case on; a comparator rise on the |
// |       | 10 us, held 20 us                          | ramp; at the end as case block                |
//
// In every case the comparator, the undervoltage state, the switch and FLAG must be known
// (not X or Z) from the end of time 0 on, and the rail a number.

`timescale 1ns / 1ps
`include "params.svh"

module tb_start;
    real  vpin_on = 3.3;    // case on: set by its declaration
    real  vpin_block = 8.0; // case block: set by its declaration
    real  vpin;             // case trip: set at time 0, then ramped
    real  vref = 1.2;
    real  vrail_on, vrail_block, vrail;
    logic flag_on, flag_block, flag;
    int   failures = 0;
    real  trip_v = -1.0;

    milldam_guard #(`MG_PARAMS) dut_on (
        .VPIN(vpin_on), .VRAIL(vrail_on), .FLAG(flag_on), .TRIM0(1'bz), .TRIM1(1'bz), .VREF(vref)
    );
    milldam_guard #(`MG_PARAMS) dut_block (
        .VPIN(vpin_block), .VRAIL(vrail_block), .FLAG(flag_block), .TRIM0(1'bz), .TRIM1(1'bz), .VREF(vref)
    );
    milldam_guard #(`MG_PARAMS) dut (
        .VPIN(vpin), .VRAIL(vrail), .FLAG(flag), .TRIM0(1'bz), .TRIM1(1'bz), .VREF(vref)
    );

    `include "pin_ramp.svh"

    string seen[$];         // messages already printed

    // Count a failed check, and print its message the first time it fails.
    task automatic check(input bit ok, input string what);
        bit found;
        if (!ok) begin
            failures++;
            found = 0;
            foreach (seen[i]) if (seen[i] == what) found = 1;
            if (!found) begin
                $display("fail at %0.1f us: %s", $realtime / 1000.0, what);
                seen.push_back(what);
            end
        end
    endtask

    // Check that no state of a copy is unknown.
    task automatic known(input string name, input logic cmp, input logic alive, input logic on,
                         input logic flg, input real rail);
        check(!$isunknown(cmp), {name, ": comparator unknown"});
        check(!$isunknown(alive), {name, ": undervoltage state unknown"});
        check(!$isunknown(on), {name, ": switch state unknown"});
        check(!$isunknown(flg), {name, ": FLAG unknown"});
        check(rail == rail, {name, ": rail not a number"});
    endtask

    // Check a copy that passes its pin to the rail.
    task automatic passing(input string name, input real pin, input real rail, input logic cmp,
                           input logic on, input logic flg);
        check(rail >= pin - 0.2, $sformatf("%s: rail %0.3f V with the pin at %0.3f V", name, rail, pin));
        check(flg === 1'b0, {name, ": FLAG not low"});
        check(cmp === 1'b0, {name, ": comparator not low"});
        check(on === 1'b1, {name, ": switch not on"});
    endtask

    // Check a copy that blocks its pin and flags it.
    task automatic blocking(input string name, input real rail, input logic cmp, input logic on,
                            input logic flg);
        check(flg === 1'b1, {name, ": FLAG not high"});
        check(rail < 0.1, $sformatf("%s: rail %0.3f V while blocking", name, rail));
        check(cmp === 1'b1, {name, ": comparator not high"});
        check(on === 1'b0, {name, ": switch not off"});
    endtask

    // Check that no state of any of the three copies is unknown.
    task automatic known_all();
        known("on", dut_on.cmp, dut_on.alive, dut_on.on, flag_on, vrail_on);
        known("block", dut_block.cmp, dut_block.alive, dut_block.on, flag_block, vrail_block);
        known("trip", dut.cmp, dut.alive, dut.on, flag, vrail);
    endtask

    // Check that every copy is known, every 100 ns.
    task automatic watch(input real t_ns);
        for (int i = 0; i < $rtoi(t_ns / 100.0); i++) begin
            #100;
            known_all();
        end
    endtask

    // read the pin where the comparator of case trip rises
    always @(posedge dut.cmp) if (trip_v < 0.0 && $time > 0) trip_v = vpin;

    initial begin
        // set the pin of case trip at time 0, then check all three after time 0
        vpin = 3.3;
        #0;
        #0;
        known_all();
        watch(20000);
        passing("on", vpin_on, vrail_on, dut_on.cmp, dut_on.on, flag_on);
        blocking("block", vrail_block, dut_block.cmp, dut_block.on, flag_block);
        passing("trip", vpin, vrail, dut.cmp, dut.on, flag);

        // ramp case trip to 8 V in 10 us and hold it
        fork
            ramp(8.0, 10000);
            watch(30000);
        join
        check(trip_v > 0.0, "trip: the comparator did not rise on the ramp to 8 V");
        blocking("trip", vrail, dut.cmp, dut.on, flag);
        $display("start_failures = %0d", failures);
        if (trip_v > 0.0) $display("start_trip_v = %0.6f", trip_v);
        $finish;
    end
endmodule
