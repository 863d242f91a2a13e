`timescale 1ns / 1ps
`include "defaults.svh"

// The model's VDD at nRST assertion on a fall from VDD_START to 0 V in FALL_S, and its falling
// threshold on the thresholds bench's slow fall (1 mV/ms), printed for the model bench. Every
// parameter can be set with iverilog -Ptb_fall.NAME=value.
module tb_fall;

  parameter real TAP_RATIO = `TISPOR_TAP_RATIO;
  parameter real VREF_V = `TISPOR_VREF_V;
  parameter real HYST_V = `TISPOR_HYST_V;
  parameter real RESPONSE_S = `TISPOR_RESPONSE_S;
  parameter real COARSE_V = `TISPOR_COARSE_V;
  parameter real RUN_MIN_V = `TISPOR_RUN_MIN_V;
  parameter real START_S = `TISPOR_START_S;
  parameter real READY_S = `TISPOR_READY_S;
  parameter real VDD_START = 1.8;
  parameter real FALL_S = 10e-6;

  localparam int FALL_STEPS = 20000;

  real vdd = 0.0;
  logic pd = 1'b0;
  wire nrst, bod, ready;
  real vassert = 0.0;
  bit fell = 0;

  tispor #(
    .TAP_RATIO(TAP_RATIO), .VREF_V(VREF_V), .HYST_V(HYST_V), .RESPONSE_S(RESPONSE_S),
    .COARSE_V(COARSE_V), .RUN_MIN_V(RUN_MIN_V), .START_S(START_S), .READY_S(READY_S)
  ) dut (.VDD(vdd), .PD(pd), .nRST(nrst), .BOD(bod), .READY(ready));

  // a threshold under the coarse level shows as the coarse level
  always @(negedge nrst)
    if (!fell) begin
      vassert = vdd;
      fell = 1;
    end

  task automatic power_up();
    repeat (1000) begin
      vdd += VDD_START / 1000.0;
      #100;
    end
    vdd = VDD_START;
    #((START_S + READY_S) * 1s + 100us);
    if (ready !== 1'b1 || nrst !== 1'b1)
      $fatal(1, "not released before the fall: READY %b nRST %b", ready, nrst);
    fell = 0;
  endtask

  initial begin
    // power-up in 100 us, then the fast fall in equal steps
    power_up();
    for (int step = 1; step <= FALL_STEPS; step++) begin
      #(FALL_S * 1s / FALL_STEPS);
      vdd = VDD_START * (FALL_STEPS - step) / FALL_STEPS;
    end
    #1us;
    if (!fell)
      $fatal(1, "nRST never fell on the fast fall");
    $display("vassert_model_v = %.6f", vassert);

    // slow fall, 10 uV every 10 us
    vdd = 0.0;
    #100us;
    power_up();
    while (!fell && vdd > 0.0) begin
      vdd -= 10e-6;
      #10us;
    end
    #((RESPONSE_S) * 1s + 1us);
    if (!fell)
      $fatal(1, "nRST never fell on the slow fall");
    $display("vfall_model_v = %.6f", vassert);
    $finish;
  end

endmodule
