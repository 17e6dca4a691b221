// Reset test of segref_ctrl: outputs become known at reset and stay known after it.
`timescale 1ns / 1ps

// START FROM UNKNOWN
// Every input and flop starts unknown. An unknown code_in gives an unknown CODE
// while test is low by design, so the tester drives test and code_in before it
// asserts rst_n, and from then on every output bit must be known at every check.
// The third case asserts rst_n with test still unknown. There EN alone is judged
// while test is unknown, and it must be 0000, because an unknown test must never
// open a channel. After reset, test is made unknown again now and then, but only
// while rst_n is low.

module segref_ctrl_reset_case #(
    parameter logic START_TEST = 1'b0,    // test at reset, 1'bx for unknown
    parameter int   SEED = 1
) (
    output bit done,
    output int unknown_outputs
);

  localparam int SLOT_NS = 5000;
  localparam int SLOTS_PER_HALF = 10;
  localparam int CHECK_DELAY_NS = 1000;
  localparam int SLOTS = 8000;
  localparam int RESET_PER_MILLE = 4;
  localparam int TEST_PER_MILLE = 4;
  localparam int CODE_PER_MILLE = 50;
  localparam int UNKNOWN_TEST_PER_MILLE = 100;

  logic       tck;
  logic       rst_n;
  logic       test;
  logic [5:0] code_in;
  wire  [5:0] CODE;
  wire  [3:0] EN;

  segref_ctrl dut (
      .tck    (tck),
      .rst_n  (rst_n),
      .test   (test),
      .code_in(code_in),
      .CODE   (CODE),
      .EN     (EN)
  );

  int seed = SEED;

  function automatic int pick(input int count);
    int unsigned draw;
    draw = $urandom(seed);
    return int'(draw % count);
  endfunction

  // CHECK
  // While test is unknown (in reset only) EN alone is judged, and must be 0000.

  task automatic check(input string after);
    if ($isunknown(test)) begin
      if (EN !== 4'b0000) begin
        unknown_outputs++;
        $display("UNKNOWN at %0d us, test %b at reset, after %s: EN %b with rst_n %b and test %b",
                 $time / 1000, START_TEST, after, EN, rst_n, test);
      end
    end else if ($isunknown({CODE, EN})) begin
      unknown_outputs++;
      $display("UNKNOWN at %0d us, test %b at reset, after %s: EN %b, CODE %b",
               $time / 1000, START_TEST, after, EN, CODE);
    end
  endtask

  task automatic settle_and_check(input string after);
    #(CHECK_DELAY_NS);
    check(after);
    #(SLOT_NS - CHECK_DELAY_NS);
  endtask

  // TESTER

  initial begin
    done = 1'b0;
    unknown_outputs = 0;

    // known test and code_in, or none, ahead of reset
    #(2 * SLOT_NS);
    if (!$isunknown(START_TEST)) begin
      tck = 1'b0;
      test = START_TEST;
      code_in = 6'(pick(64));
    end
    #(2 * SLOT_NS);
    rst_n = 1'b0;
    settle_and_check("rst_n low");

    // tck edges in reset with test unknown, then known test and code_in
    if ($isunknown(START_TEST)) begin
      tck = 1'b0;
      settle_and_check("tck from unknown to 0");
      tck = 1'b1;
      settle_and_check("tck rise in reset");
      tck = 1'b0;
      settle_and_check("tck fall in reset");
      test = 1'(pick(2));
      code_in = 6'(pick(64));
      settle_and_check("test and code_in driven");
    end

    // random sequence
    for (int slot = 1; slot <= SLOTS; slot++) begin
      string after;

      after = "a quiet slot";
      if (slot % SLOTS_PER_HALF == 0) begin
        tck = ~tck;
        after = tck ? "tck rise" : "tck fall";
      end else if ($isunknown(test)) begin
        test = 1'(pick(2));
        after = "test driven again";
      end else if (!rst_n && pick(1000) < UNKNOWN_TEST_PER_MILLE) begin
        test = 1'bx;
        after = "test made unknown in reset";
      end else begin
        if (pick(1000) < RESET_PER_MILLE) begin
          rst_n = !rst_n;
          after = "an rst_n change";
        end
        if (pick(1000) < TEST_PER_MILLE) begin
          test = !test;
          after = "a test change";
        end
        if (pick(1000) < CODE_PER_MILLE) begin
          code_in = 6'(pick(64));
          after = "a new code_in";
        end
      end
      settle_and_check(after);
    end

    done = 1'b1;
  end

endmodule

module segref_ctrl_reset_tb;

  bit done [3];
  int unknown_outputs [3];

  segref_ctrl_reset_case #(.START_TEST(1'b0), .SEED(3011)) test_low_case (
      .done(done[0]),
      .unknown_outputs(unknown_outputs[0])
  );
  segref_ctrl_reset_case #(.START_TEST(1'b1), .SEED(3023)) test_high_case (
      .done(done[1]),
      .unknown_outputs(unknown_outputs[1])
  );
  segref_ctrl_reset_case #(.START_TEST(1'bx), .SEED(3037)) test_unknown_case (
      .done(done[2]),
      .unknown_outputs(unknown_outputs[2])
  );

  initial begin
    wait (done[0] && done[1] && done[2]);
    $display("unknown_outputs = %0d", unknown_outputs[0] + unknown_outputs[1] + unknown_outputs[2]);
  end

endmodule
