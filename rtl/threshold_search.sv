module threshold_search (
    input  logic       clk,
    input  logic       rstn,
    input  logic       search,
    input  logic [3:0] code,
    input  logic       q,
    output logic [3:0] trim,
    output logic       pedestal,
    output logic       ready
);
  localparam int DECISIONS = 2;
  localparam int SETTLE = 3;

  // reset release
  logic [1:0] release_sync;
  logic       run;

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};

  assign run = release_sync[1];

  // search state
  logic       started;
  logic       searching;
  logic [1:0] position;
  logic [3:0] found;
  logic [2:0] count;
  logic       seen_one;

  // A trial's first counted decision is made SETTLE edges after its write and sampled at the
  // edge after. Before that a trial below the last still reads high through the preamp pole, and
  // a trial above the last and above the pedestal reads high while the bias line of the unit
  // sources recovers from the units it switched on.
  logic       counted;
  logic       step_done;
  logic       one;
  logic [3:0] kept;
  logic [3:0] next_trial;
  logic [4:0] sum;
  logic [3:0] final_code;

  assign counted = count > SETTLE;
  assign step_done = count == SETTLE + DECISIONS;
  assign one = seen_one | q;
  assign kept = one ? found | (4'd1 << position) : found;
  assign sum = {1'b0, kept} + {1'b0, code};
  assign final_code = sum[4] ? 4'd15 : sum[3:0];

  always_comb
    case (position)
      2'd3: next_trial = kept | 4'b0011;
      2'd2: next_trial = kept | 4'b0001;
      default: next_trial = kept;
    endcase

  // Every register holds its reset value until run rises, so the release of rstn, which is not
  // timed against clk, can change none of them.
  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      trim <= 4'd0;
      pedestal <= 1'b0;
      ready <= 1'b0;
      started <= 1'b0;
      searching <= 1'b0;
      position <= 2'd3;
      found <= 4'd0;
      count <= 3'd0;
      seen_one <= 1'b0;
    end
    else if (run) begin
      if (!started) begin
        started <= 1'b1;
        pedestal <= search;
        searching <= search;
        trim <= search ? 4'b0111 : code;
        count <= 3'd1;
      end

      // pin mode
      else if (!pedestal) begin
        trim <= code;
        ready <= 1'b1;
      end

      else if (searching) begin
        count <= count + 3'd1;
        if (counted) seen_one <= one;
        if (step_done) begin
          found <= kept;
          seen_one <= 1'b0;
          count <= 3'd1;
          if (position == 2'd0) begin
            searching <= 1'b0;
            trim <= final_code;
          end
          else begin
            position <= position - 2'd1;
            trim <= next_trial;
          end
        end
      end

      // the edge after the final code is written decides with it
      else ready <= 1'b1;
    end
endmodule
