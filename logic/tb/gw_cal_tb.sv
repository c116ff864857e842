// Calibration search testbench
`timescale 1ns / 1ps

module gw_cal_tb;

  localparam real PERIOD_NS = 20.0;
  localparam real CLAMP_DELAY_NS = 0.3;
  localparam real DECISION_DELAY_NS = 1.2;
  localparam int NEVER = 16;
  localparam int DONE_TIMEOUT_CYCLES = 2000;

  // Well slew rates of the slowest code steps measured on the first pump (codestep, 0 to 15 in
  // 2.04 us at ff 105 C 1.62 V, 15 to 0 in 2.99 us at ss -40 C 1.62 V). Override them with -P when
  // the step times are taken again.
  parameter real PUMP_MV_PER_NS = 0.245;
  parameter real LIFT_MV_PER_NS = 0.167;

  // drive and observe
  logic clk = 1'b0;
  logic rst_n;
  logic bias_en;
  logic cal_en;
  logic clamp_rel;
  logic leaky;
  logic resolved;
  logic [3:0] code;
  logic done;
  logic cal_fail;
  logic replica_pre_b;
  logic replica_enable;
  logic replica_sample;
  logic replica_strobe;

  gw_cal dut (
    .clk, .rst_n, .cal_en, .clamp_rel, .leaky, .resolved,
    .code, .done, .cal_fail, .replica_pre_b, .replica_enable, .replica_sample, .replica_strobe
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // model the clamp-release flop of gw_ctrl
  logic clamp_flop;
  wire clamp_clear_n = bias_en & rst_n;

  always @(posedge clk or negedge clamp_clear_n)
    if (!clamp_clear_n)
      clamp_flop <= 1'b0;
    else
      clamp_flop <= 1'b1;

  always @(clamp_flop)
    clamp_rel <= #(CLAMP_DELAY_NS) clamp_flop;

  // keep case settings and results
  string case_name = "none";
  int pass_code;
  logic reference_resolves;
  int failures = 0;
  int cases = 0;
  bit active = 0;
  bit holding = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s: %s", case_name, what);
  endtask

  // model the well and the replica
  // The well is clamped at 0 V until clamp_rel, then slews toward the target of the code. The droop
  // integrates the replica leakage over the window, so the decision takes the mean well level from
  // release to strobe: leaky when it sits more than half a step above the target of pass_code.
  real well_mv = 0.0;
  real window_sum_mv = 0.0;
  int window_samples = 0;
  bit window_open = 0;

  function automatic real target_mv(input int level);
    return -100.0 - 33.3 * level;
  endfunction

  function automatic bit replica_leaks(input real level_mv);
    if (pass_code >= NEVER)
      return 1'b1;
    return level_mv > target_mv(pass_code) + 16.65;
  endfunction

  initial forever begin
    #1;
    if (clamp_rel !== 1'b1)
      well_mv = 0.0;
    else if (well_mv > target_mv(code))
      well_mv = (well_mv - PUMP_MV_PER_NS < target_mv(code)) ? target_mv(code) : well_mv - PUMP_MV_PER_NS;
    else
      well_mv = (well_mv + LIFT_MV_PER_NS > target_mv(code)) ? target_mv(code) : well_mv + LIFT_MV_PER_NS;
    if (window_open) begin
      window_sum_mv += well_mv;
      window_samples++;
    end
  end

  always @(posedge replica_pre_b)
    if (active) begin
      window_open = 1'b1;
      window_sum_mv = 0.0;
      window_samples = 0;
    end

  // fire the droop latch after the strobe rise and the trip latch after its fall
  // Both latches hold their last decision between strobes, as gw_dcmp's SR latches do. A decision
  // taken without the preamplifiers on or the difference stored is unknown.
  always @(posedge replica_strobe)
    if (active && replica_strobe === 1'b1) begin
      logic decision;
      window_open = 1'b0;
      if (replica_enable !== 1'b1 || replica_sample !== 1'b1 || window_samples == 0)
        decision = 1'bx;
      else
        decision = replica_leaks(window_sum_mv / window_samples);
      #(DECISION_DELAY_NS) leaky = decision;
    end

  always @(negedge replica_strobe)
    if (active && replica_strobe === 1'b0) begin
      logic decision;
      decision = (replica_enable === 1'b1 && replica_sample === 1'b1) ? reference_resolves : 1'bx;
      #(DECISION_DELAY_NS) resolved = decision;
    end

  // count clock cycles and find each start
  // A start is the edge at which gw_cal first sees cal_en and clamp_rel both high.
  int cycle = 0;
  int start_cycle = 0;
  int done_cycle = -1;
  int windows = 0;
  int restarts = 0;
  bit both_before = 0;
  int expected_code [5];
  int trial_start_cycle = 0;
  int precharge_cycle = -1000;

  always @(posedge clk) begin
    cycle++;
    if (active && cal_en === 1'b1 && clamp_rel === 1'b1 && !both_before && done !== 1'b1) begin
      if (start_cycle != 0)
        restarts++;
      start_cycle = cycle;
      windows = 0;
      trial_start_cycle = cycle;
      precharge_cycle = -1000;
    end
    both_before = (cal_en === 1'b1 && clamp_rel === 1'b1);
  end

  // check the replica control sequence of every window
  int enable_cycle = -1000;
  int release_cycle = -1000;
  int strobe_rise_cycle = -1000;
  int strobe_fall_cycle = -1000;

  // read the waits and the window
  // The routed netlist keeps no parameters, so a gate-level run takes the defaults of logic/gw_cal.sv.
`ifdef GATE_LEVEL
  function automatic int window_cycles();
    return 50;
  endfunction

  function automatic int wait_cycles(input int window);
    case (window)
      1: return 50;
      2: return 40;
      3: return 20;
      default: return 10;
    endcase
  endfunction
`else
  function automatic int window_cycles();
    return dut.WINDOW_CYCLES;
  endfunction

  function automatic int wait_cycles(input int window);
    case (window)
      1: return dut.WAIT_CYCLES_1;
      2: return dut.WAIT_CYCLES_2;
      3: return dut.WAIT_CYCLES_3;
      4: return dut.WAIT_CYCLES_4;
      default: return dut.WAIT_CYCLES_5;
    endcase
  endfunction
`endif

  always @(negedge replica_pre_b)
    if (active && replica_pre_b === 1'b0)
      precharge_cycle = cycle;

  always @(posedge replica_enable)
    if (active && replica_enable === 1'b1)
      enable_cycle = cycle;

  always @(posedge replica_pre_b)
    if (active && replica_pre_b === 1'b1) begin
      windows++;
      release_cycle = cycle;
      if (windows > 5)
        fail($sformatf("window %0d after the start, at most 5 allowed", windows));
      else if (code !== 4'(expected_code[windows - 1]))
        fail($sformatf("window %0d tests code %0d, expected %0d", windows, code, expected_code[windows - 1]));
      if (cycle - trial_start_cycle != wait_cycles(windows))
        fail($sformatf("window %0d released %0d cycles after its trial started, expected %0d",
                       windows, cycle - trial_start_cycle, wait_cycles(windows)));
      if (windows > 1 && cycle - precharge_cycle != 2)
        fail($sformatf("window %0d precharged for %0d cycles, expected 2", windows, cycle - precharge_cycle));
      if (windows == 1 && cycle - precharge_cycle < 2)
        fail($sformatf("window 1 precharged for %0d cycles, expected at least 2", cycle - precharge_cycle));
      if (replica_enable !== 1'b1 || cycle - enable_cycle != 2)
        fail($sformatf("window %0d: comparator enabled %0d cycles before release, expected 2", windows, cycle - enable_cycle));
    end

  always @(posedge replica_sample)
    if (active && replica_sample === 1'b1 && cycle - release_cycle != 1)
      fail($sformatf("window %0d: sample rose %0d cycles after release, expected 1", windows, cycle - release_cycle));

  always @(posedge replica_strobe)
    if (active && replica_strobe === 1'b1) begin
      strobe_rise_cycle = cycle;
      if (cycle - release_cycle != window_cycles())
        fail($sformatf("window %0d: strobe rose %0d cycles after release, expected %0d",
                       windows, cycle - release_cycle, window_cycles()));
      if (replica_enable !== 1'b1 || replica_sample !== 1'b1 || replica_pre_b !== 1'b1)
        fail($sformatf("window %0d: strobe rose with enable %b, sample %b, pre_b %b",
                       windows, replica_enable, replica_sample, replica_pre_b));
      if (windows >= 1 && windows <= 5 && code !== 4'(expected_code[windows - 1]))
        fail($sformatf("window %0d: code %0d at the strobe, expected %0d", windows, code, expected_code[windows - 1]));
    end

  always @(negedge replica_strobe)
    if (active && replica_strobe === 1'b0 && strobe_rise_cycle >= 0) begin
      strobe_fall_cycle = cycle;
      if (cycle - strobe_rise_cycle != 1)
        fail($sformatf("window %0d: strobe high for %0d cycles, expected 1", windows, cycle - strobe_rise_cycle));
      strobe_rise_cycle = -1000;
    end

  always @(negedge replica_sample)
    if (active && replica_sample === 1'b0 && strobe_fall_cycle >= 0) begin
      trial_start_cycle = cycle;
      if (cycle - strobe_fall_cycle != 1)
        fail($sformatf("window %0d: sample fell %0d cycles after the strobe fall, expected 1",
                       windows, cycle - strobe_fall_cycle));
    end

  always @(negedge replica_enable)
    if (active && replica_enable === 1'b0 && strobe_fall_cycle >= 0) begin
      if (cycle - strobe_fall_cycle != 1)
        fail($sformatf("window %0d: comparator disabled %0d cycles after the strobe fall, expected 1",
                       windows, cycle - strobe_fall_cycle));
      strobe_fall_cycle = -1000;
    end

  always @(posedge done)
    if (active && done === 1'b1 && done_cycle < 0)
      done_cycle = cycle;

  // flag unknown outputs once a case
  bit unknown_seen = 0;

  always @(negedge clk)
    if (active && rst_n === 1'b1 && !unknown_seen
        && ^{code, done, cal_fail, replica_pre_b, replica_enable, replica_sample, replica_strobe} === 1'bx) begin
      unknown_seen = 1'b1;
      fail($sformatf("unknown output: code %b done %b cal_fail %b pre_b %b enable %b sample %b strobe %b",
                     code, done, cal_fail, replica_pre_b, replica_enable, replica_sample, replica_strobe));
    end

  // count toggles while the result is held
  int toggles = 0;
  int state_clock_edges = 0;

  always @(code or done or cal_fail or replica_pre_b or replica_enable or replica_sample or replica_strobe)
    if (holding)
      toggles++;

  always @(posedge dut.state_clock)
    if (holding)
      state_clock_edges++;

  // plan the trial codes of a case
  task automatic plan_trials(input int passing);
    logic [3:0] trial_code;
    trial_code = 4'd7;
    for (int trial = 0; trial < 4; trial++) begin
      expected_code[trial] = trial_code;
      trial_code[3 - trial] = passing > trial_code;
      if (trial < 3)
        trial_code[2 - trial] = 1'b0;
    end
    expected_code[4] = 15;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // start a case from reset with the well clamped
  task automatic begin_case(input string name, input int passing, input logic resolves, input logic enable);
    case_name = name;
    cases++;
    pass_code = passing;
    reference_resolves = resolves;
    plan_trials(passing);
    active = 0;
    holding = 0;
    unknown_seen = 0;
    @(negedge clk);
    rst_n = 1'b0;
    bias_en = 1'b0;
    cal_en = enable;

    // Start both latches on the wrong decision, so that a capture before the strobe reads it.
    leaky = !(passing > 7);
    resolved = !resolves;
    cycles(3);
    @(negedge clk);
    start_cycle = 0;
    done_cycle = -1;
    windows = 0;
    restarts = 0;
    both_before = 0;
    strobe_rise_cycle = -1000;
    strobe_fall_cycle = -1000;
    rst_n = 1'b1;
    active = 1;
    cycles(2);
    @(negedge clk);
    bias_en = 1'b1;
  endtask

  task automatic wait_done;
    int waited;
    waited = 0;
    while (done !== 1'b1 && waited < DONE_TIMEOUT_CYCLES) begin
      @(posedge clk);
      waited++;
    end
    #1;
    if (done !== 1'b1)
      fail($sformatf("no done within %0d cycles", DONE_TIMEOUT_CYCLES));
  endtask

  task automatic check_result(input int want_code, input logic want_fail, input int want_windows);
    int taken;
    taken = done_cycle - start_cycle + 1;
    if (code !== 4'(want_code))
      fail($sformatf("code %0d, expected %0d", code, want_code));
    if (cal_fail !== want_fail)
      fail($sformatf("cal_fail %b, expected %b", cal_fail, want_fail));
    if (windows != want_windows)
      fail($sformatf("%0d windows after the last start, expected %0d", windows, want_windows));
    if (done_cycle < 0 || taken > 400)
      fail($sformatf("%0d cycles from clamp release to done, limit 400", taken));
    if (replica_pre_b !== 1'b0 || replica_enable !== 1'b0 || replica_sample !== 1'b0 || replica_strobe !== 1'b0)
      fail("replica controls not all low after done");
    $display("case %s: code %0d, cal_fail %b, %0d windows, %0d cycles from clamp release to done, %0d restarts",
             case_name, code, cal_fail, windows, taken, restarts);
  endtask

  // hold the result while the inputs move
  // The clamp closes and releases again and both decisions change, and no output may follow.
  task automatic check_hold;
    toggles = 0;
    state_clock_edges = 0;
    holding = 1;
    cycles(20);
    @(negedge clk);
    leaky = ~leaky;
    resolved = ~resolved;
    cycles(10);
    @(negedge clk);
    bias_en = 1'b0;
    cycles(20);
    @(negedge clk);
    bias_en = 1'b1;
    leaky = ~leaky;
    cycles(30);
    holding = 0;
    if (toggles != 0)
      fail($sformatf("%0d output toggles after done", toggles));
    if (state_clock_edges != 0)
      fail($sformatf("%0d state clock edges after done", state_clock_edges));
  endtask

  task automatic normal_case(input string name, input int passing);
    int want_code;
    want_code = (passing >= NEVER) ? 15 : passing;
    begin_case(name, passing, 1'b1, 1'b1);
    wait_done;
    check_result(want_code, passing >= NEVER, (want_code == 15) ? 5 : 4);
    check_hold;
  endtask

  // drop the clamp or cal_en in a chosen place, and expect a clean restart
  task automatic disturbed_case(input string name, input int passing, input int window, input bit in_window,
                                input string how);
    int waited;
    begin_case(name, passing, 1'b1, 1'b1);
    waited = 0;
    while (windows < window && waited < DONE_TIMEOUT_CYCLES) begin
      @(posedge clk);
      waited++;
    end
    if (windows != window) begin
      fail($sformatf("window %0d never came, so %s was not dropped", window, how));
      return;
    end
    if (in_window)
      cycles(20);
    else
      cycles(window_cycles() + 3);
    cycles(5);
    @(negedge clk);
    if (how == "bias_en")
      bias_en = 1'b0;
    else if (how == "cal_en")
      cal_en = 1'b0;
    else
      rst_n = 1'b0;
    #1;
    if (how == "rst_n" && (code !== 4'd7 || done !== 1'b0 || cal_fail !== 1'b0 || replica_pre_b !== 1'b0
                           || replica_enable !== 1'b0 || replica_sample !== 1'b0 || replica_strobe !== 1'b0))
      fail("outputs not at their reset values while rst_n is low");
    cycles(1);
    #1;
    if (code !== 4'd7 || replica_pre_b !== 1'b0 || replica_enable !== 1'b0 || replica_sample !== 1'b0
        || replica_strobe !== 1'b0)
      fail($sformatf("%s fell but code %0d, pre_b %b, enable %b, sample %b, strobe %b one cycle later",
                     how, code, replica_pre_b, replica_enable, replica_sample, replica_strobe));
    cycles(6);
    @(negedge clk);
    bias_en = 1'b1;
    cal_en = 1'b1;
    rst_n = 1'b1;
    wait_done;
    if (restarts != 1)
      fail($sformatf("%0d restarts, expected 1", restarts));
    check_result(passing, 1'b0, (passing == 15) ? 5 : 4);
    check_hold;
  endtask

  // run the cases
  initial begin
    rst_n = 1'b0;
    bias_en = 1'b0;
    cal_en = 1'b0;
    leaky = 1'b0;
    resolved = 1'b0;

    for (int passing = 0; passing <= 15; passing++)
      normal_case($sformatf("pass_from_%0d", passing), passing);

    normal_case("never_passes", NEVER);

    // keep cal_fail and done under cal_en after a failed search
    @(negedge clk);
    cal_en = 1'b0;
    #1;
    if (done !== 1'b0 || cal_fail !== 1'b0 || code !== 4'd15)
      fail($sformatf("cal_en low after done gives done %b, cal_fail %b, code %0d", done, cal_fail, code));
    cycles(3);
    @(negedge clk);
    cal_en = 1'b1;
    #1;
    if (done !== 1'b1 || cal_fail !== 1'b1 || code !== 4'd15)
      fail($sformatf("cal_en high again gives done %b, cal_fail %b, code %0d", done, cal_fail, code));

    // end after the first window on an unresolved reference
    begin_case("unresolved_reference", 3, 1'b0, 1'b1);
    wait_done;
    check_result(15, 1'b0, 1);
    check_hold;

    begin_case("unresolved_never_passes", NEVER, 1'b0, 1'b1);
    wait_done;
    check_result(15, 1'b0, 1);
    check_hold;

    disturbed_case("bias_en_low_in_wait", 5, 1, 0, "bias_en");
    disturbed_case("bias_en_low_in_window", 12, 3, 1, "bias_en");
    disturbed_case("bias_en_low_in_fifth_window", 15, 5, 1, "bias_en");
    disturbed_case("rst_n_pulse_in_window", 9, 2, 1, "rst_n");
    disturbed_case("rst_n_pulse_in_wait", 2, 3, 0, "rst_n");
    disturbed_case("cal_en_low_in_window", 14, 2, 1, "cal_en");
    disturbed_case("cal_en_low_in_wait", 0, 2, 0, "cal_en");

    // stay idle with cal_en low
    begin_case("cal_en_low", 4, 1'b1, 1'b0);
    toggles = 0;
    state_clock_edges = 0;
    cycles(2);
    holding = 1;
    cycles(400);
    @(negedge clk);
    leaky = ~leaky;
    resolved = ~resolved;
    bias_en = 1'b0;
    cycles(20);
    @(negedge clk);
    bias_en = 1'b1;
    cycles(20);
    holding = 0;
    if (toggles != 0 || state_clock_edges != 0 || windows != 0)
      fail($sformatf("idle: %0d output toggles, %0d state clock edges, %0d windows", toggles, state_clock_edges, windows));
    if (done !== 1'b0 || cal_fail !== 1'b0 || replica_pre_b !== 1'b0 || replica_enable !== 1'b0
        || replica_sample !== 1'b0 || replica_strobe !== 1'b0 || code !== 4'd7)
      fail($sformatf("idle outputs: code %0d done %b cal_fail %b pre_b %b enable %b sample %b strobe %b",
                     code, done, cal_fail, replica_pre_b, replica_enable, replica_sample, replica_strobe));
    $display("case %s: idle, %0d toggles", case_name, toggles);
    active = 0;

    if (cases == 0)
      fail("no case ran");
    $display("%0d cases run", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // stop a hung run
  initial begin
    #(PERIOD_NS * 100000);
    fail("bench did not finish within 100000 cycles");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
