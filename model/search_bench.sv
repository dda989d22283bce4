`timescale 1ps/1fs

module search_bench;
  real envelope = 0.0;
  reg clk = 0;
  reg rstn = 0;
  reg search = 1;
  reg [3:0] code = 4'd1;
  wire q, qb;
  wire [3:0] trim;
  wire pedestal, ready;

  romslicer dut (.envelope(envelope), .clk(clk), .code(trim), .pedestal(pedestal), .q(q), .qb(qb));
  threshold_search logic_under_test (.clk(clk), .rstn(rstn), .search(search), .code(code), .q(q), .trim(trim),
                                     .pedestal(pedestal), .ready(ready));

  `include "parameters.svh"
  `include "stimulus.svh"

  localparam real PERIOD = 4000.0;
  localparam real BURST = 2000.0;
  localparam real OFFSET_SIGMA = 0.0106;
  localparam real NOISE_ESTIMATE = 0.0005;
  localparam real SMALL_BURST = 0.020;
  localparam real STRONG_BURST = 0.400;
  localparam int LIMIT = 24;
  localparam int RESET_EDGES = 12;
  localparam int QUIET_READS = 20;
  localparam int PLAN = 160;
  localparam int SHOWN = 40;
  localparam int UNREAD = 3;
  localparam int STEP_WRITE = 3;

  // bursts end at rising edges, so they start at the falling edge before
  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int checks = 0;
  int cases = 0;
  int worst_edges = 0;
  string case_name;

  // edges since the release of rstn, E1 first, and what the logic showed just before the last one
  int edge_index = 0;
  logic [3:0] seen_trim;
  logic seen_pedestal, seen_ready, seen_q;
  logic [3:0] decision_code = 4'bx, read_code = 4'bx;
  logic decision_pedestal = 1'bx, read_pedestal = 1'bx;

  bit burst_plan [0:PLAN - 1];
  real burst_amplitude = 0.040;

  // comparator level of the decision that q holds at each edge
  real seen_level;
  real seen_levels [0:PLAN - 1];

  always @(negedge clk)
    if (rstn && edge_index + 1 < PLAN && burst_plan[edge_index + 1]) send_burst(1, burst_amplitude, BURST);

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= SHOWN) $display("FAIL %s: %s at E%0d", case_name, what, edge_index);
    end
  endtask

  function automatic real trip(input int value, input bit switched);
    return dut.slicer.trip_offset + dut.slicer.trip_step * value + (switched ? dut.slicer.pedestal_offset : 0.0);
  endfunction

  // writes of the code before ready, with the edge that made each
  int writes = 0;
  int write_edge [0:15];

  // q read at an edge holds the decision of the edge before, made with the code ahead of that edge
  task automatic tick();
    @(posedge clk);
    edge_index++;
    if (!ready && writes < 16 && (trim !== seen_trim || pedestal !== seen_pedestal)) begin
      write_edge[writes] = edge_index - 1;
      writes++;
    end
    seen_trim = trim;
    seen_pedestal = pedestal;
    seen_ready = ready;
    seen_q = q;
    seen_level = dut.slicer.sampled;
    if (edge_index < PLAN) seen_levels[edge_index] = seen_level;
    read_code = decision_code;
    read_pedestal = decision_pedestal;
    decision_code = trim;
    decision_pedestal = pedestal;
    check(!$isunknown(trim) && !$isunknown(pedestal) && !$isunknown(ready), "unknown output");
  endtask

  function automatic int clamp(input int value);
    return value > 15 ? 15 : value;
  endfunction

  // The lowest code whose trip point lies at or above the zero level, 16 above the scale. With
  // noise, or within the settling residual of a rising trial, the neighbour codes are allowed too.
  function automatic bit expected_final(input int found, input real zero, input int margin, input real low,
                                        input real high);
    int ideal;
    ideal = 16;
    for (int c = 15; c >= 0; c--)
      if (trip(c, 1) >= zero) ideal = c;
    return found == clamp(ideal + margin)
           || (ideal <= 15 && trip(ideal, 1) - zero < high && found == clamp(ideal + 1 + margin))
           || (ideal >= 1 && zero - trip(ideal - 1, 1) < low && found == clamp(ideal - 1 + margin));
  endfunction

  task automatic set_parameter(input string name, input real value);
    bit known;
    dut.set_parameter(name, value, known);
    if (!known) $fatal(1, "no model parameter %s", name);
  endtask

  // rstn falls and rises a quarter period after an edge, away from both clock edges
  task automatic reset(input bit mode, input int pins, input real zero, input real noise, input int seed);
    @(posedge clk);
    #(PERIOD / 4);
    rstn = 0;
    set_parameter("shift_offset", zero);
    set_parameter("noise", noise);
    dut.seed_noise(seed);
    search = mode;
    code = pins;
    for (int k = 0; k < PLAN; k++) burst_plan[k] = 0;
    repeat (RESET_EDGES) begin
      tick();
      check(seen_trim === 4'd0 && seen_pedestal === 1'b0 && seen_ready === 1'b0, "outputs not reset");
    end
    #(PERIOD / 4);
    rstn = 1;
    edge_index = 0;
    writes = 0;
  endtask

  // edges until ready is first seen high; returns the edge at which it rose
  task automatic wait_ready(input bit mode, output int rose);
    rose = 0;
    while (rose == 0 && edge_index <= LIMIT + 8) begin
      tick();
      if (seen_ready === 1'b1) rose = edge_index - 1;
      else if (edge_index > 3) check(seen_pedestal === mode, "pedestal does not follow the mode");
    end
    check(rose != 0, "ready never rose");
    check(rose != 0 && rose <= LIMIT, $sformatf("ready rose at E%0d, after the limit", rose));
    if (rose > worst_edges) worst_edges = rose;
  endtask

  // the read at the present edge with ready high: a decision made with the final code, and the value
  // the model gives
  task automatic judge(input logic [3:0] final_code, input bit mode, input logic expected, input bit judged);
    check(seen_ready === 1'b1, "ready fell");
    check(seen_trim === final_code && seen_pedestal === mode, "trim or pedestal moved after ready");
    check(read_code === final_code && read_pedestal === mode, "q read from a decision made with another code");
    check(!$isunknown(seen_q), "q unknown with ready high");
    if (judged) check(seen_q === expected, $sformatf("q %b with ready high, expected %b", seen_q, expected));
  endtask

  // Quiet reads are zero at or below the trip point and one above it and its memory. A burst that
  // ended at the edge before reads one. Unless strict, the read after a burst is left to the model,
  // because its residual and the memory may exceed a margin of zero codes.
  task automatic judge_quiet(input logic [3:0] final_code, input real zero, input bit strict);
    real level;
    level = trip(final_code, 1);
    if (edge_index >= 1 && burst_plan[edge_index - 1]) judge(final_code, 1, 1'b1, 1);
    else if (edge_index >= 2 && burst_plan[edge_index - 2] && !strict) judge(final_code, 1, 1'b0, 0);
    else judge(final_code, 1, zero > level, zero <= level || zero > level + dut.slicer.trip_memory);
  endtask

  // reads from the first edge with ready high, which wait_ready leaves unread
  task automatic quiet_reads(input logic [3:0] final_code, input real zero, input int count);
    judge_quiet(final_code, zero, 0);
    repeat (count - 1) begin
      tick();
      judge_quiet(final_code, zero, 0);
    end
  endtask

  // the 16 bits of the level pattern, each read at the edge after its own
  task automatic pattern_reads(input logic [3:0] final_code, input real zero, input real amplitude);
    int first;
    burst_amplitude = amplitude;
    first = edge_index + 1;
    for (int j = 0; j < 16; j++) burst_plan[first + j] = LEVEL_BITS[j + 1];
    repeat (18) begin
      tick();
      judge_quiet(final_code, zero, 1);
    end
    burst_amplitude = 0.040;
  endtask

  // one search on a quiet input, judged against the model's trip points
  task automatic search_case(input string name, input real zero, input int margin, input real noise, input int seed,
                             input real amplitude, output logic [3:0] found);
    int rose;
    real low, high;
    case_name = $sformatf("%s, zero %.2f mV, margin %0d", name, zero * 1e3, margin);
    cases++;
    reset(1, margin, zero, noise, seed);
    wait_ready(1, rose);
    found = seen_trim;
    low = 1e-5 + 3.0 * noise;
    high = 1e-3 + 3.0 * noise;
    check(expected_final(found, zero, margin, low, high),
          $sformatf("trim %0d, trip point %.3f mV from the zero level", found, (trip(found, 1) - zero) * 1e3));
    quiet_reads(found, zero, QUIET_READS);
    if (amplitude > 0.0) pattern_reads(found, zero, amplitude);
    $display("case %s: trim %0d, ready at E%0d", case_name, found, rose);
  endtask

  // a burst ending at one edge of the search may raise the result and never lower it; a reset then
  // repeats the search
  task automatic burst_case(input real zero, input int margin, input int at);
    int rose;
    logic [3:0] quiet, found, again;
    search_case("reference", zero, margin, 0.0, 1, 0.0, quiet);
    case_name = $sformatf("burst at E%0d, zero %.2f mV, margin %0d", at, zero * 1e3, margin);
    cases++;
    reset(1, margin, zero, 0.0, 1);
    burst_plan[at] = 1;
    wait_ready(1, rose);
    found = seen_trim;
    check(found >= quiet, $sformatf("trim %0d below the quiet search's %0d", found, quiet));
    quiet_reads(found, zero, 4);
    $display("case %s: trim %0d against %0d, ready at E%0d", case_name, found, quiet, rose);
    search_case("reset after the burst", zero, margin, 0.0, 1, 0.0, again);
    check(again === quiet, $sformatf("trim %0d after the reset, %0d before the burst", again, quiet));
  endtask

  // A burst whose decision the pipeline leaves out must not move the result: the decision at the
  // edge that writes a code, made with the code before it, and for a trial the next two, made
  // while it settles.
  task automatic settling_case(input real zero, input int margin);
    int rose, count, ignored [0:31];
    logic [3:0] quiet;
    search_case("reference", zero, margin, 0.0, 1, 0.0, quiet);
    count = 0;
    for (int k = 0; k < writes; k++)
      for (int j = 0; j < (k + 1 < writes ? UNREAD : 1); j++) ignored[count++] = write_edge[k] + j;
    for (int k = 0; k < count; k++) begin
      case_name = $sformatf("burst on the unread decision at E%0d, zero %.2f mV, margin %0d", ignored[k], zero * 1e3,
                            margin);
      cases++;
      reset(1, margin, zero, 0.0, 1);
      burst_amplitude = SMALL_BURST;
      burst_plan[ignored[k]] = 1;
      wait_ready(1, rose);
      burst_amplitude = 0.040;
      check(seen_trim === quiet, $sformatf("trim %0d, %0d without the burst", seen_trim, quiet));
      $display("case %s: trim %0d, ready at E%0d", case_name, seen_trim, rose);
    end
  endtask

  // The codes that bound a search whose counted decisions saw the recorded levels. Step k's trial
  // is written at E3 + 5k, even where it leaves trim as it was, its decisions at the third and
  // fourth edges after are counted, and q holds each one edge later. A step can decide one where
  // its highest level lies above the trial's trip point less the settling residual, and must where
  // it lies above it and the memory. The search is monotonic in each step's answer, so taking
  // every step's one where it can, or only where it must, gives the highest and the lowest code.
  function automatic int search_bound(input bit highest);
    int found, trial;
    real level;
    bit one;
    found = 0;
    for (int step = 0; step < 4; step++) begin
      trial = found | ((1 << (3 - step)) - 1);
      level = seen_levels[STEP_WRITE + 5 * step + 4] > seen_levels[STEP_WRITE + 5 * step + 5]
              ? seen_levels[STEP_WRITE + 5 * step + 4] : seen_levels[STEP_WRITE + 5 * step + 5];
      if (highest) one = level + 1e-3 > trip(trial, 1);
      else one = level - 1e-5 > trip(trial, 1) + dut.slicer.trip_memory;
      if (one) found |= 1 << (3 - step);
    end
    return found;
  endfunction

  // A read with ready high after a strong burst holds a decision made with the final code, and
  // where its level lies clearly on one side of the trip point, the value that side gives.
  task automatic judge_level(input logic [3:0] final_code);
    real level;
    level = trip(final_code, 1);
    if (seen_level < level - 1e-4) judge(final_code, 1, 1'b0, 1);
    else if (seen_level > level + dut.slicer.trip_memory + 1e-4) judge(final_code, 1, 1'b1, 1);
    else judge(final_code, 1, 1'b0, 0);
  endtask

  // A strong burst decided at edge at of the search, with the level shift's tail set as given.
  // The step that counts the burst, or the preamp's memory of it at the next decision, may raise
  // the code, and the tail may lower the steps after it; the code must lie between the bounds
  // that the levels of the counted decisions give. Once the tail has decayed, a reset repeats the
  // quiet search.
  int lowered = 0;
  int raised = 0;

  task automatic strong_case(input real zero, input int margin, input int at, input real tail_gain,
                             input real tail_time, input logic [3:0] quiet);
    int rose, quiet_edges;
    logic [3:0] found, again;
    int lowest, highest;
    set_parameter("tail_gain", tail_gain);
    set_parameter("tail_time", tail_time);
    case_name = $sformatf("strong burst at E%0d, tail %.3g over %.3g ns, zero %.2f mV, margin %0d", at, tail_gain,
                          tail_time * 1e9, zero * 1e3, margin);
    cases++;
    reset(1, margin, zero, 0.0, 1);
    burst_amplitude = STRONG_BURST;
    burst_plan[at] = 1;
    for (int k = 0; k < PLAN; k++) seen_levels[k] = zero;
    wait_ready(1, rose);
    found = seen_trim;
    for (int k = 0; k < writes; k++)
      check((write_edge[k] - STEP_WRITE) % 5 == 0, $sformatf("trim written at E%0d, off the steps", write_edge[k]));
    lowest = clamp(search_bound(0) + margin);
    highest = clamp(search_bound(1) + margin);
    check(found >= lowest && found <= highest,
          $sformatf("trim %0d outside %0d to %0d, which the levels of the counted decisions give", found, lowest,
                    highest));
    if (tail_gain == 0.0) check(found >= quiet, $sformatf("trim %0d below the quiet search's %0d", found, quiet));
    judge_level(found);
    repeat (QUIET_READS - 1) begin
      tick();
      judge_level(found);
    end
    if (found < quiet) lowered++;
    if (found > quiet) raised++;
    burst_amplitude = 0.040;

    // quiet until the comparator level is back within 10 uV of the zero level
    quiet_edges = 0;
    while ($abs(seen_level - zero) > 1e-5 && quiet_edges < 4000) begin
      tick();
      quiet_edges++;
    end
    check(quiet_edges < 4000, "the level does not return to the zero level");
    $display("case %s: trim %0d against %0d, ready at E%0d, quiet after %0d more edges", case_name, found, quiet, rose,
             quiet_edges);
    search_case("reset after the strong burst", zero, margin, 0.0, 1, 0.0, again);
    check(again === quiet, $sformatf("trim %0d after the reset, %0d before the burst", again, quiet));
  endtask

  // rstn asserted during the search clears the outputs at once and starts it again
  task automatic reset_case(input real zero, input int margin, input int at);
    int rose;
    logic [3:0] quiet;
    search_case("reference", zero, margin, 0.0, 1, 0.0, quiet);
    case_name = $sformatf("reset at E%0d, zero %.2f mV, margin %0d", at, zero * 1e3, margin);
    cases++;
    reset(1, margin, zero, 0.0, 1);
    while (edge_index < at) tick();
    #(PERIOD / 4);
    rstn = 0;
    #1;
    check(trim === 4'd0 && pedestal === 1'b0 && ready === 1'b0, "outputs not cleared by rstn");
    repeat (2) begin
      tick();
      check(seen_trim === 4'd0 && seen_pedestal === 1'b0 && seen_ready === 1'b0, "outputs not reset");
    end
    #(PERIOD / 4);
    rstn = 1;
    edge_index = 0;
    wait_ready(1, rose);
    check(seen_trim === quiet, $sformatf("trim %0d after the repeated search, %0d before", seen_trim, quiet));
    quiet_reads(seen_trim, zero, 4);
    $display("case %s: trim %0d, ready at E%0d", case_name, seen_trim, rose);
  endtask

  // search moved while running: no effect before the next reset
  task automatic toggle_case(input bit mode, input real zero, input int pins);
    int rose;
    logic [3:0] quiet, expected;
    if (mode) search_case("reference", zero, pins, 0.0, 1, 0.0, quiet);
    case_name = $sformatf("search toggled, mode %0d, code %0d", mode, pins);
    cases++;
    reset(mode, pins, zero, 0.0, 1);
    repeat (6) tick();
    search = !mode;
    wait_ready(mode, rose);
    expected = mode ? quiet : pins;
    judge(expected, mode, 1'b0, 1);
    for (int k = 0; k < 6; k++) begin
      if (k == 0) search = mode;
      if (k == 3) search = !mode;
      tick();
      judge(expected, mode, 1'b0, 1);
    end
    $display("case %s: trim %0d", case_name, seen_trim);
  endtask

  // pin mode: trim takes the pins at the first edge after the synchronised release, and ready rises
  // at the next, whose decision is the first made with them
  task automatic pin_case(input int pins, input real zero);
    int rose, other;
    case_name = $sformatf("pin mode, code %0d", pins);
    cases++;
    reset(0, pins, zero, 0.0, 1);
    wait_ready(0, rose);
    check(rose == 4, $sformatf("ready rose at E%0d, expected E4", rose));
    check(seen_trim === pins, $sformatf("trim %0d", seen_trim));
    judge(pins, 0, zero > trip(pins, 0), 1);
    repeat (QUIET_READS - 1) begin
      tick();
      judge(pins, 0, zero > trip(pins, 0), 1);
    end
    other = 15 - pins;
    code = other;
    repeat (2) tick();
    check(seen_trim === other && seen_pedestal === 1'b0, "trim does not follow the pins");
    $display("case %s: ready at E%0d", case_name, rose);
  endtask

  initial begin
    string path;
    logic [3:0] found;
    real top, bottom, nominal;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    read_parameters(path);
    if (!(dut.slicer.code_delay > dut.slicer.sample_delay))
      $fatal(1, "code_delay must lie after the sampling instant, or the edge that writes a code decides with it");
    nominal = dut.shift.offset;
    top = trip(15, 1);
    bottom = trip(0, 1);

    // zero level over the offset spread and past both ends of the scale
    for (int k = -45; k <= 52; k++) search_case("sweep", k * 1e-3, 1, 0.0, 1, 0.0, found);
    for (int k = -22; k <= 26; k++) search_case("sweep", 2 * k * 1e-3, 0, 0.0, 1, 0.0, found);
    search_case("minus 3 sigma", -3.0 * OFFSET_SIGMA, 1, 0.0, 1, 0.0, found);
    search_case("plus 3 sigma", 3.0 * OFFSET_SIGMA, 1, 0.0, 1, 0.0, found);
    search_case("below the scale", bottom - 0.008, 1, 0.0, 1, 0.0, found);
    search_case("above the scale", top + 0.004, 1, 0.0, 1, 0.0, found);
    search_case("above the scale", top + 0.004, 0, 0.0, 1, 0.0, found);

    // across two code boundaries in 0.1 mV steps
    for (int boundary = 7; boundary <= 8; boundary++)
      for (int margin = 0; margin <= 1; margin++)
        for (int k = -15; k < 15; k++)
          search_case("boundary", trip(boundary, 1) + (k + 0.5) * 1e-4, margin, 0.0, 1, 0.0, found);

    // just above every code boundary, where a trial whose trip point still reads high from its
    // step or from the bias line would return one code low
    for (int boundary = 0; boundary <= 15; boundary++)
      for (int k = 1; k <= 10; k++)
        search_case("above a boundary", trip(boundary, 1) + k * 2e-5, 0, 0.0, 1, 0.0, found);

    // every margin
    for (int margin = 0; margin <= 15; margin++)
      for (int k = -3; k <= 3; k++)
        if (k != -2 && k != 2) search_case("margins", k * OFFSET_SIGMA, margin, 0.0, 1, 0.0, found);

    // noise at the estimate and three times it
    for (int scale = 1; scale <= 3; scale += 2)
      for (int margin = 1; margin <= 2; margin++)
        for (int k = -6; k <= 6; k++)
          search_case("noise", k * 5e-3 + 0.37e-3, margin, scale * NOISE_ESTIMATE, 100 + 13 * k + margin + 7 * scale,
                      0.0, found);

    // burst patterns after ready
    for (int margin = 1; margin <= 3; margin++)
      for (int k = -1; k <= 1; k++) search_case("pattern", k * 0.02, margin, 0.0, 1, 0.040, found);
    for (int k = -1; k <= 1; k++) search_case("pattern at 20 mV", k * 0.02, 1, 0.0, 1, 0.020, found);
    search_case("pattern with noise", 0.0, 1, NOISE_ESTIMATE, 5, 0.040, found);

    // bursts and resets during the search
    for (int c = 1; c <= 15; c += 3) settling_case(trip(c, 1) - 0.5 * dut.slicer.trip_step, 1);
    for (int at = 3; at <= LIMIT; at++) burst_case(0.0, 1, at);
    for (int at = 3; at <= LIMIT; at++) burst_case(-0.021, 0, at);
    for (int at = 1; at <= LIMIT; at++) reset_case(0.012, 0, at);

    // strong bursts with the preamp limit alone, with the file's own tail, and with tails of
    // either sign of the size that an unflattened level shift left
    begin
      real own_gain, own_time;
      int earlier;
      logic [3:0] quiet [3];
      own_gain = dut.shift.tail_gain;
      own_time = dut.shift.tail_time;
      search_case("reference", 0.0, 1, 0.0, 1, 0.0, quiet[0]);
      search_case("reference", -0.021, 0, 0.0, 1, 0.0, quiet[1]);
      search_case("reference", 0.012, 1, 0.0, 1, 0.0, quiet[2]);
      for (int at = 3; at <= LIMIT; at++) strong_case(0.0, 1, at, 0.0, own_time, quiet[0]);
      for (int at = 3; at <= LIMIT; at++) strong_case(0.0, 1, at, own_gain, own_time, quiet[0]);
      earlier = lowered;
      for (int at = 3; at <= LIMIT; at++) strong_case(0.0, 1, at, -0.07, 50e-9, quiet[0]);
      for (int at = 3; at <= LIMIT; at++) strong_case(-0.021, 0, at, -0.07, 50e-9, quiet[1]);
      check(lowered > earlier, "no strong burst with a negative tail lowers the code, so the bounds go untested");
      for (int at = 3; at <= LIMIT; at++) strong_case(0.012, 1, at, 0.07, 50e-9, quiet[2]);
      set_parameter("tail_gain", own_gain);
      set_parameter("tail_time", own_time);
      $display("strong bursts: %0d codes lowered and %0d raised against the quiet search", lowered, raised);
    end

    // mode changes and the pin mode
    toggle_case(1, 0.0, 1);
    toggle_case(0, 0.0, 8);
    for (int pins = 0; pins <= 15; pins++) pin_case(pins, nominal);

    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("ready_edges_max = %0d", worst_edges);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
