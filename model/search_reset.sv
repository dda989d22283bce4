`timescale 1ps/1fs

module search_reset;
  localparam real PERIOD = 4000.0;
  localparam real DECISION = 570.0;
  localparam int UNKNOWN_EDGES = 5;
  localparam int RUN_EDGES = 30;

  reg clk = 0;
  reg rstn = 1'bx;
  reg search = 1'bx;
  reg [3:0] code = 4'bx;
  reg q = 1'bx;
  wire [3:0] trim;
  wire pedestal, ready;

  threshold_search logic_under_test (.clk(clk), .rstn(rstn), .search(search), .code(code), .q(q), .trim(trim),
                                     .pedestal(pedestal), .ready(ready));

  always #(PERIOD / 2) clk = ~clk;

  // every output at every edge after rstn is first asserted, reset included
  int unknown_outputs = 0;
  int edges = 0;
  int readies = 0;
  int runs = 0;
  bit watching = 0;
  always @(posedge clk) if (watching) begin
    edges++;
    unknown_outputs += $isunknown(trim) + $isunknown(pedestal) + $isunknown(ready);
  end

  bit [63:0] state = 64'd11;
  function automatic bit random_bit();
    state = state * 64'd6364136223846793005 + 64'd1442695040888963407;
    return state[63];
  endfunction

  // q stays unknown through the decisions of the first edges after the release, then follows a
  // random pattern, each bit held from its decision to the next
  task automatic run(input bit mode, input logic [3:0] pins, input real phase, input int length);
    @(posedge clk);
    #(phase);
    rstn = 0;
    watching = 1;
    search = 1'bx;
    code = 4'bx;
    q = 1'bx;
    repeat (3) @(posedge clk);
    #(phase);
    rstn = 1;
    search = mode;
    code = pins;
    repeat (UNKNOWN_EDGES) @(posedge clk);
    for (int k = 0; k < length; k++) begin
      #(DECISION);
      q = random_bit();
      @(posedge clk);
    end
    runs++;
    if (ready === 1'b1) readies++;
  endtask

  initial begin
    for (int k = 0; k < 16; k++) run(k % 2 == 0, k, 500.0 + 200.0 * k, RUN_EDGES);
    for (int k = 0; k < 12; k++) run(k % 3 != 0, 15 - k, 3700.0 - 300.0 * k, 2 + 2 * k);
    $display("runs = %0d", runs);
    $display("edges = %0d", edges);
    $display("ready_runs = %0d", readies);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
endmodule
