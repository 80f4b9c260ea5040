// milldam_guard model reset test: no stimulus settled, every output watched from time 0
//
// The inputs stay as Icarus starts them (VPIN and VREF at 0.0, the straps open) for
// 100 us. Counts each output that is X or Z at any time after the first delta, and
// prints unknown_outputs. The parameter set comes in as `MG_PARAMS from params.svh.

`timescale 1ns / 1ps
`include "params.svh"

module tb_reset;
    real  vpin;
    real  vref;
    real  vrail;
    logic flag;
    logic trim0;
    logic trim1;
    bit   flag_unknown = 0;
    bit   rail_unknown = 0;

    milldam_guard #(`MG_PARAMS) dut (
        .VPIN(vpin), .VRAIL(vrail), .FLAG(flag), .TRIM0(trim0), .TRIM1(trim1), .VREF(vref)
    );

    // watch every change of each output after the first delta
    always @(flag or vrail) if ($time > 0 || $realtime > 0) begin
        if ($isunknown(flag)) flag_unknown = 1;
        if (vrail != vrail) rail_unknown = 1;
    end

    initial begin
        #0;
        #0;
        if ($isunknown(flag)) flag_unknown = 1;
        if (vrail != vrail) rail_unknown = 1;
        repeat (1000) begin
            #100;
            if ($isunknown(flag)) flag_unknown = 1;
            if (vrail != vrail) rail_unknown = 1;
        end
        $display("unknown_outputs = %0d", flag_unknown + rail_unknown);
        $finish;
    end
endmodule
