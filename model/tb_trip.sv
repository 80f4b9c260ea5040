// milldam_guard model trip bench: the pin ramp of benches/trip.sp, the trip read at FLAG
//
// The parameter set comes in as `MG_PARAMS, and the reference and supply of the
// transistor bench as `MG_VREF and `MG_VDD, from the params.svh that scripts/model.tcl
// writes. Prints rise_v and fall_v, the pin where FLAG rises and falls.

`timescale 1ns / 1ps
`include "params.svh"

module tb_trip;
    real  vpin = 0.0;
    real  vrail;
    real  vref = `MG_VREF;
    logic flag;
    real  rise_v = -1.0;
    real  fall_v = -1.0;

    milldam_guard #(`MG_PARAMS) dut (
        .VPIN(vpin), .VRAIL(vrail), .FLAG(flag), .TRIM0(1'bz), .TRIM1(1'bz), .VREF(vref)
    );

    `include "pin_ramp.svh"

    // read the pin at each FLAG edge
    always @(posedge flag) if (rise_v < 0.0) rise_v = vpin;
    always @(negedge flag) if (rise_v > 0.0 && fall_v < 0.0) fall_v = vpin;

    // the stimulus of benches/trip.sp: power-up, 3.7 V, up to 3.95 V and down to 3.6 V
    initial begin
        ramp(`MG_VDD, 10000);
        ramp(`MG_VDD, 10000);
        ramp(3.7, 5000);
        ramp(3.95, 25000);
        ramp(3.95, 3000);
        ramp(3.6, 35000);
        $display("rise_v = %0.6f", rise_v);
        $display("fall_v = %0.6f", fall_v);
        $finish;
    end
endmodule
