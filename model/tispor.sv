`timescale 1ns / 1ps
`include "defaults.svh"

module tispor #(
  parameter real TAP_RATIO = `TISPOR_TAP_RATIO,
  parameter real VREF_V = `TISPOR_VREF_V,
  parameter real HYST_V = `TISPOR_HYST_V,
  parameter real RESPONSE_S = `TISPOR_RESPONSE_S,
  parameter real COARSE_V = `TISPOR_COARSE_V,
  parameter real RUN_MIN_V = `TISPOR_RUN_MIN_V,
  parameter real START_S = `TISPOR_START_S,
  parameter real READY_S = `TISPOR_READY_S
) (
  input var real VDD,
  input wire PD,
  output logic nRST = 1'b0,
  output logic BOD = 1'b0,
  output logic READY = 1'b0
);

  localparam real VFALL_V = VREF_V / TAP_RATIO;
  localparam real VRISE_V = VFALL_V + HYST_V;

  // An undriven or unknown PD parks the macro as a high one would, so the
  // outputs stay known in a chip simulation that leaves the pin open.
  wire power_down = PD !== 1'b0;

  // coarse reset
  wire clear_b = VDD >= COARSE_V;

  // current reference and run detector
  wire reference_on = !power_down && VDD >= RUN_MIN_V;
  wire run;
  assign #(START_S * 1s, 0) run = reference_on;

  // ready timer
  wire timer_done;
  assign #(READY_S * 1s, 0) timer_done = run && clear_b && !power_down;

  // comparator response to a falling supply, inertial
  wire above_fall;
  assign #(0, RESPONSE_S * 1s) above_fall = VDD >= VFALL_V;

  // decision and output latches
  // The gate is formed here from run, clear_b and PD rather than taken from
  // timer_done alone, so it closes in the same evaluation that forces the
  // decision bad and a stopping reference never reaches the latches.
  logic good = 1'b0;
  logic arm;

  always @* begin
    arm = run && timer_done && clear_b && !power_down;

    if (!run)
      good = 1'b0;
    else if (VDD >= VRISE_V)
      good = 1'b1;
    else if (above_fall !== 1'b1)
      good = 1'b0;

    if (!clear_b) begin
      nRST = 1'b0;
      BOD = 1'b0;
    end else if (arm) begin
      nRST = good;
      BOD = !good;
    end else if (power_down)
      BOD = 1'b0;

    READY = arm;
  end

endmodule
