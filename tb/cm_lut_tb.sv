// Self-checking bench of the look-up logic's digital view (rtl/cm_lut.sv) in Icarus.
//
// Reads the input states of tests/cases/lut_vectors.txt ("sp sm rail_b", one a hold), the file
// whose states the transistor bench benches/lut.sp steps through. Judges:
//   - rail_b at the end of every hold against the file, and the file against the C-element law
//     (low once both inputs are high, high once both are low, held otherwise);
//   - that rail_b does not move while the inputs disagree, nor more than once in a hold;
//   - that the file takes every input change from every held state (the transistor bench's list);
//   - reset: the state starts unknown, inputs unknown; once the first inputs have agreed for the
//     settle time, rail_b turning X or Z, and an X or Z at each judged instant, are unknown outputs.
// Prints "failures = N" and "unknown_outputs = N"; +vectors=PATH names the file.
`timescale 1ns / 1ps

module cm_lut_tb;
  localparam int HOLD = 100;  // ns a state is held
  localparam int SETTLE = 10; // ns after an input edge at which the settled level is judged

  logic sp = 1'bx, sm = 1'bx;
  wire rail_b;

  cm_lut dut (.sp(sp), .sm(sm), .rail_b(rail_b));

  int failures = 0;
  int unknown_outputs = 0;
  int vectors = 0;
  bit agreed = 0;       // the inputs have agreed once: from here on rail_b must be known
  int moves = 0;        // edges of rail_b in the present hold
  bit mixed = 0;        // the present inputs disagree

  // every input change from every held state: {state before, rail_b held, state after}
  bit covered [0:31];
  function automatic int key(input logic [1:0] from_state, input logic held_rail, input logic [1:0] to_state);
    return {from_state, held_rail, to_state};
  endfunction

  // a change the transistor bench must show (benches/logic.py NEEDED): from each state with each
  // rail_b it can hold, every single-input change, and 00 to 11 and back directly
  function automatic bit needed_change(input logic [1:0] from_state, input logic held_rail, input logic [1:0] to_state);
    if (from_state == 2'b00 && held_rail == 1'b0) return 0;  // reset holds rail_b high
    if (from_state == 2'b11 && held_rail == 1'b1) return 0;  // set holds it low
    if (from_state == 2'b00 && to_state == 2'b11) return 1;
    if (from_state == 2'b11 && to_state == 2'b00) return 1;
    return (from_state[0] != to_state[0]) != (from_state[1] != to_state[1]);
  endfunction

  // rail_b may be unknown only before the inputs first agree
  always @(rail_b) begin
    if (agreed && $isunknown(rail_b)) begin
      unknown_outputs++;
      $display("UNKNOWN %0t ns: rail_b = %b with sp sm = %b%b", $time, rail_b, sp, sm);
    end
    if (agreed && !$isunknown(rail_b)) begin
      moves++;
      if (mixed) begin
        failures++;
        $display("FAIL %0t ns: rail_b moved to %b while the inputs disagree (%b%b)", $time, rail_b, sp, sm);
      end
    end
  end

  string path, line;
  int fd, code, want_sp, want_sm, want_rail, law;
  logic [1:0] previous;
  logic held;
  bit have_previous = 0;
  int needed = 0, missing = 0;

  initial begin

    if (!$value$plusargs("vectors=%s", path)) path = "tests/cases/lut_vectors.txt";
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $fatal(1, "cannot open %s", path);
    end

    // the power-up state: inputs and state unknown for one hold
    #(HOLD);
    law = -1;
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      code = $sscanf(line, "%d %d %d", want_sp, want_sm, want_rail);
      if (code != 3 || want_sp > 1 || want_sm > 1 || want_rail > 1 || want_sp < 0 || want_sm < 0 || want_rail < 0) begin
        $fatal(1, "%s: unreadable vector line: %s", path, line);
      end

      // the law's rail_b, held in the mixed states; the file must agree with it
      if (want_sp == want_sm) law = 1 - want_sp;
      if (law != want_rail) begin
        failures++;
        $display("FAIL vector %0d: the file expects rail_b = %0d, the C-element law %0d", vectors, want_rail, law);
      end

      // apply the state; record the change from the state before
      if (have_previous) covered[key(previous, held, {want_sp[0], want_sm[0]})] = 1;
      moves = 0;
      mixed = want_sp != want_sm;
      sp = want_sp[0];
      sm = want_sm[0];
      #(SETTLE);
      if (want_sp == want_sm) agreed = 1;
      if (agreed && $isunknown(rail_b)) unknown_outputs++;
      if (rail_b !== want_rail[0]) begin
        failures++;
        $display("FAIL vector %0d at %0t ns: sp sm = %b%b, rail_b = %b, expected %0d", vectors, $time, sp, sm, rail_b, want_rail);
      end
      #(HOLD - SETTLE);
      if (agreed && $isunknown(rail_b)) unknown_outputs++;
      if (rail_b !== want_rail[0]) begin
        failures++;
        $display("FAIL vector %0d at %0t ns: rail_b = %b at the end of the hold, expected %0d", vectors, $time, rail_b, want_rail);
      end
      if (moves > 1) begin
        failures++;
        $display("FAIL vector %0d: rail_b moved %0d times in one hold", vectors, moves);
      end
      // the change is the file's: the law's rail_b, whatever the design holds
      previous = {sp, sm};
      held = want_rail[0];
      have_previous = 1;
      vectors++;
    end
    $fclose(fd);

    // the changes the transistor bench must show (benches/logic.py NEEDED): from each state with
    // each rail_b it can hold, every single-input change, and 00 to 11 and back directly
    for (int k = 0; k < 32; k++) begin
      if (needed_change(k[4:3], k[2], k[1:0])) begin
        needed++;
        if (!covered[k]) begin
          missing++;
          failures++;
          $display("FAIL change %b with rail_b = %0d to %b not exercised", k[4:3], k[2], k[1:0]);
        end
      end
    end

    if (vectors == 0) begin
      $fatal(1, "%s holds no vectors", path);
    end
    $display("vectors = %0d", vectors);
    $display("changes = %0d of %0d", needed - missing, needed);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
endmodule
