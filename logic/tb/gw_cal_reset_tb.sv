// Calibration logic reset test
`timescale 1ns / 1ps

module gw_cal_reset_tb;

  localparam real PERIOD_NS = 20.0;

  logic clk;
  logic rst_n;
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

  int unknown_outputs = 0;
  int checks = 0;

  // count every output bit that is X or Z
  task automatic check(input string when);
    logic [12:0] outputs;
    int unknown_here;
    outputs = {code, done, cal_fail, replica_pre_b, replica_enable, replica_sample, replica_strobe};
    unknown_here = 0;
    for (int bit_index = 0; bit_index < 13; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
        unknown_here++;
    checks++;
    unknown_outputs += unknown_here;
    if (unknown_here != 0)
      $display("FAIL %s: %0d unknown output bits (code %b done %b cal_fail %b pre_b %b enable %b sample %b strobe %b)",
               when, unknown_here, code, done, cal_fail, replica_pre_b, replica_enable, replica_sample, replica_strobe);
  endtask

  task automatic set_inputs(input logic level);
    cal_en = level;
    clamp_rel = level;
    leaky = level;
    resolved = level;
  endtask

  task automatic clock(input int count);
    repeat (count) begin
      #(PERIOD_NS / 2) clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
    end
  endtask

  // release reset with cal_en at one level and check each cycle
  task automatic leave_reset(input logic enable);
    rst_n = 1'b0;
    set_inputs(1'b0);
    clock(2);
    cal_en = enable;
    clamp_rel = 1'b1;
    #(PERIOD_NS / 4) rst_n = 1'b1;
    for (int cycle = 0; cycle < 8; cycle++) begin
      clock(1);
      check($sformatf("cycle %0d after release with cal_en %b", cycle + 1, enable));
    end
  endtask

  initial begin
    // hold reset with every input unknown, the clock too
    rst_n = 1'b0;
    clk = 1'bx;
    set_inputs(1'bx);
    #(PERIOD_NS);
    check("reset with clock and inputs unknown");

    clk = 1'b0;
    clock(3);
    check("reset with inputs unknown");

    // hold reset with the inputs low, then high
    set_inputs(1'b0);
    clock(3);
    check("reset with inputs low");
    set_inputs(1'b1);
    clock(3);
    check("reset with inputs high");
    #(PERIOD_NS / 2) clk = 1'b1;
    #1 check("reset with inputs and clock high");
    #(PERIOD_NS / 2 - 1) clk = 1'b0;

    leave_reset(1'b0);
    leave_reset(1'b1);

    if (checks == 0)
      $fatal(1, "no check ran");
    $display("%0d checks of 13 output bits", checks);
    $display("reset_unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
