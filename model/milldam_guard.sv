// milldam_guard real-number model: the supply protection switch as its equations
//
// | Port  | Type  | Direction | Function                                              |
// |-------|-------|-----------|-------------------------------------------------------|
// | VPIN  | real  | in        | external pin, V                                       |
// | VRAIL | real  | out       | internal rail, V                                      |
// | FLAG  | logic | out       | high while the switch blocks an overvoltage           |
// | TRIM0 | logic | in        | trip strap; open (z) or 1 is the mid code, 0 raises   |
// | TRIM1 | logic | in        | trip strap; open (z) or 1 is the mid code, 0 lowers   |
// | VREF  | real  | in        | 1.2 V reference, V                                    |
//
// The pin current under reverse supply is the real variable ipin (A, into the pin),
// read hierarchically by a chip's bench.
//
// Equations (a parameter set a corner, written by scripts/model.tcl from block runs):
//   tap       = VPIN * ratio(code, cmp)                the divider, hysteresis segment on cmp
//   cmp rises when tap >= VREF + VOS_RISE, falls when tap < VREF + VOS_FALL,
//             and starts at time 0 as a ramp of the pin from 0 V would leave it
//   alive     = VPIN * UV_TAP_RATIO >= UV_RATIO * VREF  the undervoltage release
//   on        = alive and not cmp, rising after T_ON and falling after T_CUT
//   VRAIL     = max(VPIN - I_LOAD * R_ON, 0) while on, else 0
//   FLAG      = cmp and alive, rising after T_FLAG_ON and falling after T_FLAG_OFF
//   ipin      = (I_REV0 + (I_REV33 - I_REV0) * VRAIL_HELD / 3.3) * VPIN / 5 for VPIN < 0, else 0
// The ratios are measured with the comparator low; its high state multiplies them by
// RATIO_HYST / RATIO_MID, measured at the mid code. The time constant of the rail and
// the bias start-up are not modelled: the rail steps after T_ON.

`timescale 1ns / 1ps

module milldam_guard #(
    parameter real RATIO_MID   = 0.0,   // tap / pin, both straps open, comparator low
    parameter real RATIO_HYST  = 0.0,   // tap / pin, both straps open, comparator high
    parameter real RATIO_TRIM0 = 0.0,   // TRIM0 tied low
    parameter real RATIO_TRIM1 = 0.0,   // TRIM1 tied low
    parameter real RATIO_BOTH  = 0.0,   // both tied low
    parameter real UV_RATIO    = 0.0,   // undervoltage reference / VREF
    parameter real UV_TAP_RATIO = 0.0,  // undervoltage tap / pin, mid code
    parameter real VOS_RISE    = 0.0,   // comparator input offset rising, V
    parameter real VOS_FALL    = 0.0,   // comparator input offset falling, V
    parameter real R_ON        = 0.0,   // pin to rail at 10 mA, ohm
    parameter real T_CUT       = 0.0,   // pin crossing to rail cut, ns
    parameter real T_ON        = 0.0,   // pin release to rail on, ns
    parameter real T_FLAG_ON   = 0.0,   // pin crossing to FLAG high, ns
    parameter real T_FLAG_OFF  = 0.0,   // pin release to FLAG low, ns
    parameter real I_REV0      = 0.0,   // pin current at -5 V, rail at 0 V, A
    parameter real I_REV33     = 0.0,   // pin current at -5 V, rail held at 3.3 V, A
    parameter real I_LOAD      = 10e-3, // rail load of the application, A
    parameter real VRAIL_HELD  = 0.0    // rail voltage held by the chip under reverse supply, V
) (
    input  real  VPIN,
    output real  VRAIL,
    output logic FLAG,
    input  logic TRIM0,
    input  logic TRIM1,
    input  real  VREF
);

    logic cmp;              // comparator output
    logic alive;            // control path running: pin above the undervoltage release
    // current into the pin, A: no port of the IP carries it, a chip's bench reads it
    /* verilator lint_off UNUSEDSIGNAL */
    real  ipin;
    /* verilator lint_on UNUSEDSIGNAL */

    // switch and flag follow their wanted states: each is the AND of two inertial copies,
    // so it rises after the longer delay and falls after the shorter, and a trip that comes
    // before a turn-on has ended cancels it (T_ON >= T_CUT, T_FLAG_ON >= T_FLAG_OFF)
    wire want_on = alive && !cmp;
    wire want_flag = alive && cmp;
    wire on_slow, on_fast, flag_slow, flag_fast;
    assign #(T_ON) on_slow = want_on;
    assign #(T_CUT) on_fast = want_on;
    assign #(T_FLAG_ON) flag_slow = want_flag;
    assign #(T_FLAG_OFF) flag_fast = want_flag;
    // unknown before the first delay has passed: off, FLAG low
    wire on = (on_slow === 1'b1) && (on_fast === 1'b1);

    // a strap reads low only when it is driven low; open is pulled up inside
    wire t0 = (TRIM0 === 1'b0);
    wire t1 = (TRIM1 === 1'b0);

    // divider ratio at the strap code and the comparator state
    function automatic real ratio_of(input logic low0, input logic low1, input logic high);
        real r;
        case ({low1, low0})
            2'b00:   r = RATIO_MID;
            2'b01:   r = RATIO_TRIM0;
            2'b10:   r = RATIO_TRIM1;
            default: r = RATIO_BOTH;
        endcase
        return high ? r * RATIO_HYST / RATIO_MID : r;
    endfunction

    // evaluate the comparator with its hysteresis and the undervoltage release at time 0,
    // even when no input changes then, and again at each change of an input; a comparator
    // not high (low, or unknown before the first pass) takes the rising threshold, which
    // is the state that a ramp of the pin from 0 V leaves
    always begin
        alive = (VPIN * UV_TAP_RATIO >= UV_RATIO * VREF) && (VREF > 0.0);
        if (!alive) cmp = 1'b0;
        else if (cmp === 1'b1) begin
            if (VPIN * ratio_of(t0, t1, 1'b1) < VREF + VOS_FALL) cmp = 1'b0;
        end else cmp = (VPIN * ratio_of(t0, t1, 1'b0) >= VREF + VOS_RISE);
        @(VPIN or VREF or t0 or t1);
    end

    // rail, flag and pin current
    assign FLAG = (flag_slow === 1'b1) && (flag_fast === 1'b1);
    assign VRAIL = (on && VPIN > I_LOAD * R_ON) ? VPIN - I_LOAD * R_ON : 0.0;
    assign ipin = (VPIN < 0.0) ? (I_REV0 + (I_REV33 - I_REV0) * VRAIL_HELD / 3.3) * VPIN / 5.0 : 0.0;

endmodule
