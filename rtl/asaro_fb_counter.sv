// Feedback edge counter carried into the ref_clk domain in Gray code
//
// A Gray counter runs on fb_clk. We sample it on the falling edge of ref_clk, half a period away from
// the feedback edges that sit on the rising edges in lock, then pass it through two flip-flops and
// report the number of feedback edges seen in each ref_clk cycle.
module asaro_fb_counter
  import asaro_pkg::*;
(
  input  logic                 ref_clk,
  input  logic                 rst_n,
  input  logic                 fb_clk,
  output logic [GRAY_BITS-1:0] edges
);

  logic [GRAY_BITS-1:0] fb_count, fb_gray;
  logic [GRAY_BITS-1:0] sampled, sync1, sync2;
  logic [GRAY_BITS-1:0] count_now, count_last;

  // fb_clk domain
  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      fb_count <= '0;
      fb_gray <= '0;
    end else begin
      fb_count <= fb_count + 1'b1;
      fb_gray <= (fb_count + 1'b1) ^ ((fb_count + 1'b1) >> 1);
    end
  end

  // crossing
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) sampled <= '0;
    else sampled <= fb_gray;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sync1 <= '0;
      sync2 <= '0;
      count_last <= '0;
    end else begin
      sync1 <= sampled;
      sync2 <= sync1;
      count_last <= count_now;
    end
  end

  always_comb begin
    count_now[GRAY_BITS-1] = sync2[GRAY_BITS-1];
    for (int i = GRAY_BITS - 2; i >= 0; i--) count_now[i] = count_now[i+1] ^ sync2[i];
  end

  assign edges = count_now - count_last;

endmodule
