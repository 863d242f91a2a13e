`timescale 1ns / 1ps
`include "defaults.svh"

// Power-up ramp and slow droop for the records, with the parameters of one corner given as
// -Ptb_records.NAME=value. Every change of nRST, BOD and READY is printed with the supply.
module tb_records;

  parameter real TAP_RATIO = `TISPOR_TAP_RATIO;
  parameter real VREF_V = `TISPOR_VREF_V;
  parameter real HYST_V = `TISPOR_HYST_V;
  parameter real RESPONSE_S = `TISPOR_RESPONSE_S;
  parameter real COARSE_V = `TISPOR_COARSE_V;
  parameter real RUN_MIN_V = `TISPOR_RUN_MIN_V;
  parameter real START_S = `TISPOR_START_S;
  parameter real READY_S = `TISPOR_READY_S;
  parameter real VDD_TOP = 1.8;
  parameter real VDD_LOW = 1.15;

  localparam int RAMP_STEPS = 10000;
  localparam int DROOP_STEPS = 50000;
  localparam int HOLD_STEPS = 2000;

  real vdd = 0.0;
  logic pd = 1'b0;
  wire nrst, bod, ready;
  int errors = 0;
  int events = 0;

  tispor #(
    .TAP_RATIO(TAP_RATIO), .VREF_V(VREF_V), .HYST_V(HYST_V), .RESPONSE_S(RESPONSE_S),
    .COARSE_V(COARSE_V), .RUN_MIN_V(RUN_MIN_V), .START_S(START_S), .READY_S(READY_S)
  ) dut (.VDD(vdd), .PD(pd), .nRST(nrst), .BOD(bod), .READY(ready));

  function automatic void report(input string name, input logic level);
    events++;
    if (level === 1'b1 || level === 1'b0)
      $display("event: %s %s at %.4f ms, vdd %.4f v", name, level ? "rises" : "falls",
               $realtime / 1ms, vdd);
    else
      $display("event: %s goes %b at %.4f ms, vdd %.4f v", name, level, $realtime / 1ms, vdd);
  endfunction

  always @(nrst) report("nRST", nrst);
  always @(bod) report("BOD", bod);
  always @(ready) report("READY", ready);

  // unknown outputs above the coarse level
  task automatic check_known();
    if (vdd > COARSE_V && (^{nrst, bod, ready}) === 1'bx) begin
      errors++;
      if (errors <= 20)
        $display("error: unknown output at %.4f ms, vdd %.4f v: nRST %b BOD %b READY %b",
                 $realtime / 1ms, vdd, nrst, bod, ready);
    end
  endtask

  // one supply segment in equal 1 us steps
  task automatic slew(input real target, input int steps);
    real start;
    start = vdd;
    for (int step = 1; step <= steps; step++) begin
      #1us;
      vdd = start + (target - start) * step / steps;
      #0 check_known();
    end
  endtask

  initial begin
    $display("phase: ramp 0 to %.3f v in 10 ms", VDD_TOP);
    slew(VDD_TOP, RAMP_STEPS);
    slew(VDD_TOP, HOLD_STEPS);
    if (ready !== 1'b1 || nrst !== 1'b1 || bod !== 1'b0)
      $display("note: not settled before the droop: nRST %b BOD %b READY %b", nrst, bod, ready);

    $display("phase: droop %.3f to %.3f v and back, 50 ms each way, from %.4f ms",
             VDD_TOP, VDD_LOW, $realtime / 1ms);
    slew(VDD_LOW, DROOP_STEPS);
    slew(VDD_TOP, DROOP_STEPS);
    slew(VDD_TOP, HOLD_STEPS);

    $display("end: nRST %b BOD %b READY %b at %.4f ms", nrst, bod, ready, $realtime / 1ms);
    if (errors != 0 || events == 0)
      $fatal(1, "tb_records FAIL: %0d unknown outputs, %0d events", errors, events);
    $display("tb_records PASS: %0d events", events);
    $finish;
  end

endmodule
