// Well-bias calibration search
// Every wait must be at least 3 cycles and the window at least 2, or the precharge and the sample
// edges fall outside them.
module gw_cal #(
  parameter int WAIT_CYCLES_1 = 50,
  parameter int WAIT_CYCLES_2 = 40,
  parameter int WAIT_CYCLES_3 = 20,
  parameter int WAIT_CYCLES_4 = 10,
  parameter int WAIT_CYCLES_5 = 10,
  parameter int WINDOW_CYCLES = 50
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_en,
  input  logic       clamp_rel,
  input  logic       leaky,
  input  logic       resolved,
  output logic [3:0] code,
  output logic       done,
  output logic       cal_fail,
  output logic       replica_pre_b,
  output logic       replica_enable,
  output logic       replica_sample,
  output logic       replica_strobe
);

  function automatic int longest(input int a, input int b);
    return (a > b) ? a : b;
  endfunction

  localparam int LONGEST = longest(longest(longest(WAIT_CYCLES_1, WAIT_CYCLES_2), longest(WAIT_CYCLES_3, WAIT_CYCLES_4)),
                                   longest(WAIT_CYCLES_5, WINDOW_CYCLES));
  localparam int COUNT_WIDTH = $clog2(LONGEST);
  localparam logic [3:0] FIRST_CODE = 4'd7;
  localparam logic [3:0] LAST_CODE = 4'd15;

  typedef enum logic [2:0] {
    IDLE,
    WAIT,
    WINDOW,
    STROBE,
    RESOLVE,
    FINISHED
  } state_t;

  state_t state;
  logic [COUNT_WIDTH-1:0] count;
  logic [2:0] trial;
  logic leaky_seen;
  logic done_flag;
  logic fail_flag;

  logic start;
  logic run;
  logic state_clock;
  logic [3:0] trial_bit;
  logic [3:0] next_code;
  logic [COUNT_WIDTH-1:0] next_wait;

  assign start = cal_en & clamp_rel;

  // gate the state clock
  // The kit's integrated clock gate latches the enable while clk is low, so the gated clock never
  // carries a runt pulse. It is the only load on clk, so the clock tree buffers the gated net alone and
  // nothing before the gate toggles once the clock stops. The state clock stops in idle with the
  // search unable to start, and after done until rst_n. Synthesis takes the cell from the kit's Liberty,
  // and the Icarus benches from the kit's functional model (logic/run_rtl.sh).
  assign run = (state == IDLE) ? start : (state != FINISHED);

  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(run), .GCLK(state_clock));

  // pick the next trial code
  // Trial t tests code bit 3 - t at 0 with every lower bit at 1. A leaky replica sets that bit, and
  // the bit below it is cleared for the next trial.
  assign trial_bit = 4'b1000 >> trial;

  always_comb begin
    next_code = code & ~(trial_bit >> 1);
    if (leaky_seen)
      next_code = next_code | trial_bit;
  end

  // look up the wait of the next trial
  always_comb
    case (trial)
      3'd0: next_wait = COUNT_WIDTH'(WAIT_CYCLES_2 - 1);
      3'd1: next_wait = COUNT_WIDTH'(WAIT_CYCLES_3 - 1);
      3'd2: next_wait = COUNT_WIDTH'(WAIT_CYCLES_4 - 1);
      default: next_wait = COUNT_WIDTH'(WAIT_CYCLES_5 - 1);
    endcase

  // step the search
  always_ff @(posedge state_clock or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      trial <= '0;
      code <= FIRST_CODE;
      leaky_seen <= 1'b0;
      done_flag <= 1'b0;
      fail_flag <= 1'b0;
      replica_pre_b <= 1'b0;
      replica_enable <= 1'b0;
      replica_sample <= 1'b0;
      replica_strobe <= 1'b0;
    end else if (state != IDLE && state != FINISHED && !start) begin
      state <= IDLE;
      count <= '0;
      trial <= '0;
      code <= FIRST_CODE;
      replica_pre_b <= 1'b0;
      replica_enable <= 1'b0;
      replica_sample <= 1'b0;
      replica_strobe <= 1'b0;
    end else
      case (state)
        IDLE:
          if (start) begin
            state <= WAIT;
            count <= COUNT_WIDTH'(WAIT_CYCLES_1 - 1);
          end

        // precharge the lines in the last two cycles, then release them
        WAIT:
          if (count == '0) begin
            state <= WINDOW;
            count <= COUNT_WIDTH'(WINDOW_CYCLES - 1);
            replica_pre_b <= 1'b1;
          end else begin
            count <= count - 1'b1;
            if (count == COUNT_WIDTH'(2)) begin
              replica_pre_b <= 1'b0;
              replica_enable <= 1'b1;
            end
          end

        // store the line difference one cycle after release, strobe on the last edge
        WINDOW: begin
          replica_sample <= 1'b1;
          if (count == '0) begin
            state <= STROBE;
            replica_strobe <= 1'b1;
          end else
            count <= count - 1'b1;
        end

        // capture the droop decision one cycle after the strobe rise
        STROBE: begin
          state <= RESOLVE;
          replica_strobe <= 1'b0;
          leaky_seen <= leaky;
        end

        // read the trip decision, then move to the next trial
        // The lines are held precharged once the search ends, so they never float after done.
        RESOLVE: begin
          replica_sample <= 1'b0;
          replica_enable <= 1'b0;
          if ((trial == 3'd0 && !resolved) || trial == 3'd4 || (trial == 3'd3 && next_code != LAST_CODE))
            replica_pre_b <= 1'b0;
          if (trial == 3'd0 && !resolved) begin
            state <= FINISHED;
            code <= LAST_CODE;
            done_flag <= 1'b1;
          end else if (trial == 3'd4) begin
            state <= FINISHED;
            done_flag <= 1'b1;
            fail_flag <= leaky_seen;
          end else if (trial == 3'd3 && next_code != LAST_CODE) begin
            state <= FINISHED;
            code <= next_code;
            done_flag <= 1'b1;
          end else begin
            state <= WAIT;
            count <= next_wait;
            trial <= trial + 1'b1;
            code <= next_code;
          end
        end

        default: ;
      endcase

  // drop the flags while calibration is disabled
  assign done = done_flag & cal_en;
  assign cal_fail = fail_flag & cal_en;

endmodule
