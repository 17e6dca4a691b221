// Self-checking testbench of segref_ctrl against its own model of the test sequence.
`timescale 1ns / 1ps

module segref_ctrl_tb;

  // TESTER TIMING
  // tck runs at the tester's fastest rate, 10 kHz. Each half period is cut into
  // ten slots of 5 us. tck moves in the first slot and the other inputs in the
  // rest, so no input moves together with a tck edge.
  localparam int SLOT_NS = 5000;
  localparam int SLOTS_PER_HALF = 10;
  localparam int CHECK_DELAY_NS = 1000;

  localparam int EVENTS = 10000;
  localparam int DEFAULT_SEED = 20613;
  localparam int STEPS = 12;
  localparam int DROP_PER_MILLE = 4;      // chance of a drop of each line in a free slot
  localparam int CODE_PER_MILLE = 40;     // chance of a new code_in in a free slot
  localparam int MOST_HELD_EDGES = 3;     // rising tck edges a dropped line may see

  // STEP TABLE
  // EN and CODE of steps 0 to 11, as the datasheet, "Modes", lists them
  logic [3:0] table_enable [STEPS] = '{4'b0000, 4'b1000, 4'b0000, 4'b0100, 4'b0000, 4'b1000,
                                       4'b1000, 4'b1000, 4'b0000, 4'b0010, 4'b0000, 4'b0001};
  int         table_code   [STEPS] = '{63, 63, 63, 63, 42, 42, 21, 0, 0, 0, 0, 0};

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

  int start_seed;
  int seed;
  int failures = 0;
  int events = 0;
  int slot = 0;
  int model_step = 0;

  // DROPPED LINES
  // Index 0 is rst_n and index 1 is test. A dropped line knows the slot of its
  // release from the moment it falls.
  localparam int RESET_LINE = 0;
  localparam int TEST_LINE = 1;
  string line_name     [2] = '{"rst_n", "test"};
  int    release_slot  [2] = '{-1, -1};
  int    drop_step     [2];
  bit    drop_counted  [2];
  int    held_edges    [2];

  // COVERAGE
  int step_checks [STEPS];
  int drops [2][2][STEPS];                // line, rising tck edges while low (none, some), step
  int code_bit_seen [6][2];
  int wraps = 0;

  function automatic int pick(input int count);
    int unsigned draw;
    draw = $urandom(seed);
    return int'(draw % count);
  endfunction

  function automatic bit rising_slot(input int index);
    return index % (2 * SLOTS_PER_HALF) == SLOTS_PER_HALF;
  endfunction

  // OUTPUT CHECK

  task automatic check(input string after);
    logic [3:0] want_enable;
    logic [5:0] want_code;

    want_enable = test ? table_enable[model_step] : 4'b0000;
    want_code = test ? 6'(table_code[model_step]) : code_in;
    if (EN !== want_enable || CODE !== want_code) begin
      failures++;
      $display("FAIL at %0d us after %s: step %0d, test %b, rst_n %b, code_in %0d: EN %b (expected %b), CODE %0d (expected %0d)",
               $time / 1000, after, model_step, test, rst_n, code_in, EN, want_enable, CODE,
               want_code);
    end

    if (test) step_checks[model_step]++;
    else begin
      for (int bit_index = 0; bit_index < 6; bit_index++) begin
        if (CODE[bit_index] === code_in[bit_index]) code_bit_seen[bit_index][code_in[bit_index]]++;
      end
    end
  endtask

  // BREAK-BEFORE-MAKE
  // Watched on every change of EN, delta cycles included, so a channel that
  // opens as another closes is caught even between two checks.
  logic [3:0] last_enable = 4'b0000;

  always @(EN) begin
    if ($countones(EN) > 1) begin
      failures++;
      $display("FAIL at %0d us: EN %b opens more than one channel", $time / 1000, EN);
    end else if (!$isunknown(EN) && EN != 4'b0000 && last_enable != 4'b0000 && EN != last_enable) begin
      failures++;
      $display("FAIL at %0d us: EN moves from %b to %b with no blank step between", $time / 1000,
               last_enable, EN);
    end
    if (!$isunknown(EN)) last_enable = EN;
  end

  // LINE DROPS
  // About half of the drops see no rising tck edge while low, the others one to
  // three. The line is released in a free slot before the next rising edge.

  task automatic drop_line(input int line);
    int held;
    int first;
    int last;

    held = pick(2) ? 0 : 1 + pick(MOST_HELD_EDGES);
    first = slot + 1;
    for (int edge_count = 0; edge_count < held; edge_count++) begin
      while (!rising_slot(first)) first++;
      first++;
    end
    last = first;
    while (!rising_slot(last + 1)) last++;
    do release_slot[line] = first + pick(last - first + 1);
    while (release_slot[line] % SLOTS_PER_HALF == 0);

    drop_counted[line] = rst_n && test;
    drop_step[line] = model_step;
    held_edges[line] = 0;
    if (line == RESET_LINE) rst_n = 1'b0;
    else test = 1'b0;
    model_step = 0;
    events++;
  endtask

  task automatic release_line(input int line);
    if (drop_counted[line]) drops[line][held_edges[line] > 0][drop_step[line]]++;
    release_slot[line] = -1;
    if (line == RESET_LINE) rst_n = 1'b1;
    else test = 1'b1;
    events++;
  endtask

  // ONE SLOT

  task automatic run_slot();
    string after;

    after = "a quiet slot";
    if (slot % SLOTS_PER_HALF == 0) begin
      tck = ~tck;
      if (tck) begin
        if (rst_n && test) begin
          if (model_step == STEPS - 1) wraps++;
          model_step = (model_step + 1) % STEPS;
        end
        for (int line = 0; line < 2; line++) begin
          if (release_slot[line] >= 0) held_edges[line]++;
        end
      end
      after = tck ? "tck rise" : "tck fall";
      events++;
    end else begin
      for (int line = 0; line < 2; line++) begin
        if (release_slot[line] == slot) begin
          release_line(line);
          after = {line_name[line], " release"};
        end else if (release_slot[line] < 0 && pick(1000) < DROP_PER_MILLE) begin
          drop_line(line);
          after = {line_name[line], " drop"};
        end
      end
      if (pick(1000) < CODE_PER_MILLE) begin
        code_in = 6'(pick(64));
        after = "a new code_in";
        events++;
      end
    end

    #(CHECK_DELAY_NS);
    check(after);
    #(SLOT_NS - CHECK_DELAY_NS);
    slot++;
  endtask

  // COVERAGE REPORT
  // A hole counts as a failure, because the bench has then not shown what it claims.

  task automatic report_coverage();
    for (int step = 0; step < STEPS; step++) begin
      if (step_checks[step] == 0) begin
        failures++;
        $display("FAIL coverage: step %0d never checked", step);
      end
      for (int line = 0; line < 2; line++) begin
        for (int with_edges = 0; with_edges < 2; with_edges++) begin
          if (drops[line][with_edges][step] == 0) begin
            failures++;
            $display("FAIL coverage: no %s drop at step %0d %s tck edges while low",
                     line_name[line], step, with_edges ? "with" : "without");
          end
        end
      end
    end
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      for (int value = 0; value < 2; value++) begin
        if (code_bit_seen[bit_index][value] == 0) begin
          failures++;
          $display("FAIL coverage: code_in bit %0d never read back as %0d", bit_index, value);
        end
      end
    end
    if (wraps == 0) begin
      failures++;
      $display("FAIL coverage: the sequence never wrapped from step %0d", STEPS - 1);
    end
  endtask

  // TESTER
  // All inputs start unknown, then the tester comes up with rst_n and test low
  // and releases them within the first half period.

  initial begin
    if (!$value$plusargs("seed=%d", start_seed)) start_seed = DEFAULT_SEED;
    seed = start_seed;

    #(CHECK_DELAY_NS);
    tck = 1'b0;
    rst_n = 1'b0;
    test = 1'b0;
    code_in = 6'(pick(64));
    release_slot[RESET_LINE] = 3;
    release_slot[TEST_LINE] = 6;
    #(CHECK_DELAY_NS);
    check("start");
    #(SLOT_NS - 2 * CHECK_DELAY_NS);
    slot = 1;

    while (events < EVENTS) run_slot();

    report_coverage();
    $display("seed %0d, %0d events over %0d slots, %0d wraps of the sequence", start_seed, events, slot,
             wraps);
    $display("failures = %0d", failures);
  end

endmodule
