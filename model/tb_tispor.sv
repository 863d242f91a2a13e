`timescale 1ns / 1ps
`include "defaults.svh"

module tb_tispor;

  parameter real TAP_RATIO = `TISPOR_TAP_RATIO;
  parameter real VREF_V = `TISPOR_VREF_V;
  parameter real HYST_V = `TISPOR_HYST_V;
  parameter real RESPONSE_S = `TISPOR_RESPONSE_S;
  parameter real COARSE_V = `TISPOR_COARSE_V;
  parameter real RUN_MIN_V = `TISPOR_RUN_MIN_V;
  parameter real START_S = `TISPOR_START_S;
  parameter real READY_S = `TISPOR_READY_S;

  localparam real VFALL_V = VREF_V / TAP_RATIO;
  localparam real VRISE_V = VFALL_V + HYST_V;
  localparam real VDD_NOMINAL = 1.8;
  localparam real STEP_V = 1e-3;
  localparam real WAKE_S = START_S + READY_S;
  localparam real TOLERANCE_S = 1e-9;

  localparam int NRST = 0;
  localparam int BOD = 1;
  localparam int READY = 2;
  localparam int EVENTS = 64;

  localparam int COARSE = 0;
  localparam int RUN_MIN = 1;
  localparam int FALL = 2;
  localparam int RISE = 3;

  real vdd = 0.0;
  logic pd = 1'b0;
  wire nrst, bod, ready;

  tispor #(
    .TAP_RATIO(TAP_RATIO),
    .VREF_V(VREF_V),
    .HYST_V(HYST_V),
    .RESPONSE_S(RESPONSE_S),
    .COARSE_V(COARSE_V),
    .RUN_MIN_V(RUN_MIN_V),
    .START_S(START_S),
    .READY_S(READY_S)
  ) dut (
    .VDD(vdd),
    .PD(pd),
    .nRST(nrst),
    .BOD(bod),
    .READY(ready)
  );

  string case_name = "start";
  int errors = 0;
  int cases = 0;
  int events_checked = 0;
  int levels_checked = 0;
  bit logging = 1'b0;
  bit verbose = 1'b0;

  function automatic real now_s();
    return $realtime / 1s;
  endfunction

  function automatic void fail(input string message);
    errors++;
    if (errors <= 50)
      $display("error: %s at %0.3f us: %s", case_name, now_s() * 1e6, message);
  endfunction

  function automatic real max2(input real a, input real b);
    return a > b ? a : b;
  endfunction

  function automatic real min2(input real a, input real b);
    return a < b ? a : b;
  endfunction

  function automatic string output_name(input int index);
    case (index)
      NRST: return "nRST";
      BOD: return "BOD";
      default: return "READY";
    endcase
  endfunction

  // supply crossings, with the model's own comparisons
  real level_v[4];
  real rose_at[4];
  real fell_at[4];
  real vdd_last = 0.0;

  initial begin
    level_v[COARSE] = COARSE_V;
    level_v[RUN_MIN] = RUN_MIN_V;
    level_v[FALL] = VFALL_V;
    level_v[RISE] = VRISE_V;
    for (int k = 0; k < 4; k++) begin
      rose_at[k] = -1.0;
      fell_at[k] = -1.0;
    end
  end

  always @(vdd) begin
    for (int k = 0; k < 4; k++) begin
      if (vdd_last < level_v[k] && vdd >= level_v[k])
        rose_at[k] = now_s();
      if (vdd_last >= level_v[k] && vdd < level_v[k])
        fell_at[k] = now_s();
    end
    vdd_last = vdd;
  end

  // output changes against the expected list of the case
  int seen_output[EVENTS];
  logic seen_value[EVENTS];
  real seen_time[EVENTS];
  int seen_count = 0;
  int want_output[EVENTS];
  logic want_value[EVENTS];
  real want_time[EVENTS];
  int want_count = 0;

  function automatic void note(input int index, input logic value);
    if (!logging)
      return;
    if (seen_count == EVENTS) begin
      fail("too many output changes");
      return;
    end
    seen_output[seen_count] = index;
    seen_value[seen_count] = value;
    seen_time[seen_count] = now_s();
    seen_count++;
    if (verbose)
      $display("%s: %s %b at %0.4f us, VDD %0.4f V", case_name, output_name(index), value,
               now_s() * 1e6, vdd);
  endfunction

  always @(nrst) note(NRST, nrst);
  always @(bod) note(BOD, bod);
  always @(ready) note(READY, ready);

  always @(vdd or nrst or bod or ready)
    if (vdd >= COARSE_V && ^{nrst, bod, ready} === 1'bx)
      fail($sformatf("unknown output, nRST %b BOD %b READY %b at VDD %0.4f V", nrst, bod, ready, vdd));

  function automatic void expect_change(input int index, input logic value, input real time_s);
    if (want_count == EVENTS) begin
      fail("too many expected changes");
      return;
    end
    want_output[want_count] = index;
    want_value[want_count] = value;
    want_time[want_count] = time_s;
    want_count++;
  endfunction

  function automatic void compare_changes();
    for (int index = 0; index < 3; index++) begin
      int s = 0;
      int w = 0;
      while (s < seen_count || w < want_count) begin
        while (s < seen_count && seen_output[s] != index)
          s++;
        while (w < want_count && want_output[w] != index)
          w++;
        if (s < seen_count && w < want_count) begin
          events_checked++;
          if (seen_value[s] !== want_value[w] || seen_time[s] < want_time[w] - TOLERANCE_S
              || seen_time[s] > want_time[w] + TOLERANCE_S)
            fail($sformatf("%s went %b at %0.4f us, expected %b at %0.4f us", output_name(index),
                           seen_value[s], seen_time[s] * 1e6, want_value[w], want_time[w] * 1e6));
          s++;
          w++;
        end else if (s < seen_count) begin
          fail($sformatf("%s went %b at %0.4f us, not expected", output_name(index), seen_value[s],
                         seen_time[s] * 1e6));
          s++;
        end else if (w < want_count) begin
          fail($sformatf("%s did not go %b at %0.4f us", output_name(index), want_value[w],
                         want_time[w] * 1e6));
          w++;
        end
      end
    end
  endfunction

  function automatic void expect_levels(input logic nrst_want, input logic bod_want,
                                        input logic ready_want, input string where);
    levels_checked++;
    if (nrst !== nrst_want || bod !== bod_want || ready !== ready_want)
      fail($sformatf("%s: nRST %b BOD %b READY %b, expected %b %b %b", where, nrst, bod, ready,
                     nrst_want, bod_want, ready_want));
  endfunction

  task automatic begin_case(input string name);
    compare_changes();
    case_name = name;
    cases++;
    seen_count = 0;
    want_count = 0;
    logging = 1'b1;
  endtask

  // stimulus
  task automatic hold(input real seconds);
    #(seconds * 1s);
  endtask

  task automatic ramp_to(input real target, input real seconds);
    real start = vdd;
    int steps = $rtoi((target > start ? target - start : start - target) / STEP_V + 0.999);
    if (steps < 1)
      steps = 1;
    for (int k = 1; k <= steps; k++) begin
      hold(seconds / steps);
      vdd = start + (target - start) * k / steps;
    end
  endtask

  task automatic pulse_pd(input real seconds);
    pd = 1'b1;
    hold(seconds);
    pd = 1'b0;
  endtask

  // the comparator must answer before the reference stops on the way down
  function automatic void expect_brown_out();
    real assert_at = fell_at[FALL] + RESPONSE_S;
    if (fell_at[RUN_MIN] > fell_at[FALL] && fell_at[RUN_MIN] < assert_at)
      $fatal(1, "%s: the supply falls too fast for RESPONSE_S", case_name);
    expect_change(NRST, 1'b0, assert_at);
    expect_change(BOD, 1'b1, assert_at);
  endfunction

  // READY after RUN rises at run_at, with nRST released at once if the
  // supply is above the rising threshold by then
  function automatic void expect_wake(input real run_at, input bit brown_out);
    real ready_at = max2(run_at, rose_at[COARSE]) + READY_S;
    real release_at = max2(ready_at, rose_at[RISE]);
    expect_change(READY, 1'b1, ready_at);
    if (release_at > ready_at && !brown_out)
      expect_change(BOD, 1'b1, ready_at);
    if (release_at > ready_at || brown_out)
      expect_change(BOD, 1'b0, release_at);
    expect_change(NRST, 1'b1, release_at);
  endfunction

  // ramp down from a settled, released state
  task automatic power_off(input real seconds);
    begin_case($sformatf("power-off on a %0.0f us ramp", seconds * 1e6));
    ramp_to(0.0, seconds);
    hold(5e-6);
    expect_brown_out();
    expect_change(READY, 1'b0, min2(fell_at[RUN_MIN], fell_at[COARSE]));
    expect_change(BOD, 1'b0, fell_at[COARSE]);
    expect_levels(1'b0, 1'b0, 1'b0, "after power-off");
  endtask

  task automatic power_up(input real seconds);
    begin_case($sformatf("power-up on a %0.0f us ramp", seconds * 1e6));
    ramp_to(VDD_NOMINAL, seconds);
    hold(max2(WAKE_S - seconds / 2, 0.0) + 20e-6);
    expect_wake(rose_at[RUN_MIN] + START_S, 1'b0);
    expect_levels(1'b1, 1'b0, 1'b1, "after power-up");
  endtask

  // droop from a settled, released state to target and back
  task automatic droop(input real target, input real edge_s, input real low_s);
    bit cleared = target < COARSE_V;
    bit stopped = target < RUN_MIN_V;
    begin_case($sformatf("droop to %0.2f V on %0.0f us edges", target, edge_s * 1e6));
    ramp_to(target, edge_s);
    hold(low_s);
    expect_levels(1'b0, !cleared, !(stopped || cleared), "at the bottom");
    expect_brown_out();
    if (stopped || cleared)
      expect_change(READY, 1'b0, stopped && cleared ? min2(fell_at[RUN_MIN], fell_at[COARSE])
                                                     : stopped ? fell_at[RUN_MIN] : fell_at[COARSE]);
    if (cleared)
      expect_change(BOD, 1'b0, fell_at[COARSE]);
    ramp_to(VDD_NOMINAL, edge_s);
    if (stopped || cleared) begin
      hold(WAKE_S + 20e-6);
      expect_wake(stopped ? rose_at[RUN_MIN] + START_S : 0.0, !cleared);
    end else begin
      hold(20e-6);
      expect_change(NRST, 1'b1, rose_at[RISE]);
      expect_change(BOD, 1'b0, rose_at[RISE]);
    end
    expect_levels(1'b1, 1'b0, 1'b1, "after the droop");
  endtask

  function automatic void check_parameters();
    if (!(TAP_RATIO > 0.0 && VREF_V > 0.0 && HYST_V >= 0.02 && RESPONSE_S > 0.0
          && RESPONSE_S < 5e-6 && START_S > 0.0 && READY_S > 0.0 && COARSE_V > 0.6
          && RUN_MIN_V > 0.6 && VRISE_V < VDD_NOMINAL - 0.05
          && VFALL_V - 0.15 > COARSE_V && VFALL_V - 0.1 > RUN_MIN_V))
      $fatal(1, "parameter set outside the bench's stimulus: VFALL_V %0.4f V, VRISE_V %0.4f V",
             VFALL_V, VRISE_V);
  endfunction

  initial begin
    real enabled_at;
    real start_at;

    verbose = $test$plusargs("verbose");
    check_parameters();
    $display("tb_tispor: falling threshold %0.4f V, rising %0.4f V, wake-up %0.2f us",
             VFALL_V, VRISE_V, WAKE_S * 1e6);
    hold(1e-6);
    expect_levels(1'b0, 1'b0, 1'b0, "before power-up");

    power_up(10e-6);

    // power-down
    begin_case("PD pulse of 1 us after READY");
    start_at = now_s();
    pd = 1'b1;
    hold(0.5e-6);
    expect_levels(1'b1, 1'b0, 1'b0, "in power-down");
    hold(0.5e-6);
    pd = 1'b0;
    enabled_at = now_s();
    hold(WAKE_S - 1e-6);
    expect_levels(1'b1, 1'b0, 1'b0, "in the wake-up");
    hold(20e-6);
    expect_change(READY, 1'b0, start_at);
    expect_change(READY, 1'b1, enabled_at + WAKE_S);

    begin_case("PD pulses during a wake-up");
    start_at = now_s();
    pulse_pd(10e-6);
    hold(START_S / 2);
    pulse_pd(0.5e-6);
    hold(START_S + READY_S / 2);
    expect_levels(1'b1, 1'b0, 1'b0, "in the timer");
    pulse_pd(3e-6);
    enabled_at = now_s();
    hold(WAKE_S + 20e-6);
    expect_change(READY, 1'b0, start_at);
    expect_change(READY, 1'b1, enabled_at + WAKE_S);
    expect_levels(1'b1, 1'b0, 1'b1, "after the wake-up");

    begin_case("droop in power-down");
    start_at = now_s();
    pd = 1'b1;
    ramp_to(VFALL_V - 0.15, 20e-6);
    hold(50e-6);
    expect_levels(1'b1, 1'b0, 1'b0, "parked at the bottom");
    ramp_to(VDD_NOMINAL, 20e-6);
    hold(10e-6);
    pd = 1'b0;
    enabled_at = now_s();
    hold(WAKE_S + 20e-6);
    expect_change(READY, 1'b0, start_at);
    expect_change(READY, 1'b1, enabled_at + WAKE_S);

    begin_case("wake-up below the falling threshold");
    start_at = now_s();
    pd = 1'b1;
    ramp_to(VFALL_V - 0.05, 20e-6);
    hold(10e-6);
    pd = 1'b0;
    enabled_at = now_s();
    hold(WAKE_S + 20e-6);
    expect_levels(1'b0, 1'b1, 1'b1, "woken below the threshold");
    ramp_to(VDD_NOMINAL, 100e-6);
    hold(20e-6);
    expect_change(READY, 1'b0, start_at);
    expect_change(READY, 1'b1, enabled_at + WAKE_S);
    expect_change(NRST, 1'b0, enabled_at + WAKE_S);
    expect_change(BOD, 1'b1, enabled_at + WAKE_S);
    expect_change(NRST, 1'b1, rose_at[RISE]);
    expect_change(BOD, 1'b0, rose_at[RISE]);

    begin_case("power-down during a brown-out");
    ramp_to(VFALL_V - 0.05, 20e-6);
    hold(10e-6);
    expect_brown_out();
    start_at = now_s();
    pd = 1'b1;
    hold(10e-6);
    expect_levels(1'b0, 1'b0, 1'b0, "parked in reset");
    ramp_to(VDD_NOMINAL, 20e-6);
    hold(10e-6);
    expect_levels(1'b0, 1'b0, 1'b0, "parked in reset after the recovery");
    pd = 1'b0;
    enabled_at = now_s();
    hold(WAKE_S + 20e-6);
    expect_change(BOD, 1'b0, start_at);
    expect_change(READY, 1'b0, start_at);
    expect_change(READY, 1'b1, enabled_at + WAKE_S);
    expect_change(NRST, 1'b1, enabled_at + WAKE_S);

    // brown-out
    begin_case("slow brown-out and recovery");
    ramp_to(VFALL_V - 0.1, 1e-3);
    hold(50e-6);
    expect_levels(1'b0, 1'b1, 1'b1, "at the bottom");
    expect_brown_out();
    ramp_to(VFALL_V + HYST_V / 2, 0.5e-3);
    hold(50e-6);
    expect_levels(1'b0, 1'b1, 1'b1, "inside the hysteresis band");
    ramp_to(VDD_NOMINAL, 0.5e-3);
    hold(20e-6);
    expect_change(NRST, 1'b1, rose_at[RISE]);
    expect_change(BOD, 1'b0, rose_at[RISE]);

    begin_case("dip inside the hysteresis band");
    ramp_to(VFALL_V + HYST_V / 2, 10e-6);
    hold(20e-6);
    expect_levels(1'b1, 1'b0, 1'b1, "at the bottom");
    ramp_to(VDD_NOMINAL, 10e-6);
    hold(10e-6);

    begin_case("dips inside the band after a brown-out");
    ramp_to(VFALL_V - 0.03, 10e-6);
    hold(10e-6);
    expect_brown_out();
    ramp_to(VFALL_V + HYST_V / 2, 10e-6);
    hold(20e-6);
    ramp_to(VFALL_V + 0.01, 1e-6);
    ramp_to(VFALL_V + HYST_V / 2, 1e-6);
    hold(10e-6);
    ramp_to(VFALL_V - 0.01, 1e-6);
    ramp_to(VFALL_V + HYST_V / 2, 1e-6);
    hold(20e-6);
    expect_levels(1'b0, 1'b1, 1'b1, "after the dips");
    ramp_to(VDD_NOMINAL, 10e-6);
    hold(10e-6);
    expect_change(NRST, 1'b1, rose_at[RISE]);
    expect_change(BOD, 1'b0, rose_at[RISE]);

    begin_case("glitches across the falling threshold");
    ramp_to(VFALL_V + 0.02, 10e-6);
    hold(10e-6);
    vdd = VFALL_V - 0.02;
    hold(RESPONSE_S / 3);
    vdd = VFALL_V + 0.02;
    hold(10e-6);
    expect_levels(1'b1, 1'b0, 1'b1, "after a glitch shorter than the response");
    vdd = VFALL_V - 0.02;
    hold(RESPONSE_S * 3);
    vdd = VFALL_V + 0.02;
    hold(10e-6);
    expect_levels(1'b0, 1'b1, 1'b1, "after a glitch longer than the response");
    expect_brown_out();
    ramp_to(VDD_NOMINAL, 10e-6);
    hold(10e-6);
    expect_change(NRST, 1'b1, rose_at[RISE]);
    expect_change(BOD, 1'b0, rose_at[RISE]);

    // deep droops
    droop(RUN_MIN_V - 0.03, 50e-6, 50e-6);
    droop(0.8, 20e-6, 60e-6);
    droop(0.5, 10e-6, 20e-6);
    droop(0.5, 1e-3, 100e-6);

    // power-up ramps
    power_off(100e-6);
    power_up(1e-3);
    power_off(100e-6);
    power_up(10e-3);

    // open PD pin
    begin_case("PD undriven");
    start_at = now_s();
    pd = 1'bz;
    hold(5e-6);
    expect_levels(1'b1, 1'b0, 1'b0, "PD undriven");
    pd = 1'bx;
    hold(5e-6);
    expect_levels(1'b1, 1'b0, 1'b0, "PD unknown");
    pd = 1'b0;
    enabled_at = now_s();
    hold(WAKE_S + 20e-6);
    expect_change(READY, 1'b0, start_at);
    expect_change(READY, 1'b1, enabled_at + WAKE_S);

    power_off(100e-6);
    compare_changes();

    if (errors == 0)
      $display("tb_tispor PASS: %0d cases, %0d output changes and %0d levels checked, %0.2f ms simulated",
               cases, events_checked, levels_checked, now_s() * 1e3);
    else begin
      $display("tb_tispor FAIL: %0d errors in %0d cases, %0d output changes and %0d levels checked",
               errors, cases, events_checked, levels_checked);
      $fatal(1);
    end
    $finish;
  end

  initial begin
    #(50e-3 * 1s);
    $fatal(1, "tb_tispor FAIL: time-out at 50 ms");
  end

endmodule
