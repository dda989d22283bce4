// burst stimulus, included in a testbench that holds `real envelope`

// the level pattern of measure/stimulus.LEVEL_BITS, lead-in zero first
localparam bit [0:16] LEVEL_BITS = 17'b0_1011_0010_1110_0010;

// edge of the transistor benches' bursts, in ps
localparam real EDGE = 50.0;

// one bit's burst, stepped at the midpoints of its edges
task automatic send_burst(input bit value, input real amplitude, input real burst_ps);
  if (value) begin
    #(EDGE / 2) envelope = amplitude;
    #(burst_ps - EDGE) envelope = 0.0;
    #(EDGE / 2);
  end
  else #(burst_ps);
endtask
