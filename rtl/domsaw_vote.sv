// SIGN samples of one edge and their vote
`timescale 1ns/1ps

module domsaw_vote #(
    parameter int AGREE    = 3,
    parameter int MAJORITY = 8
) (
    input  logic       ckl,
    input  logic       rst_n,
    input  logic       drop,
    input  logic       push,
    input  logic       sign,
    output logic [1:0] agreed,
    output logic [1:0] majority,
    output logic [1:0] unanimous,
    output logic       full
);

  localparam logic [1:0] NONE = 2'd0, UP = 2'd1, DOWN = 2'd2;
  localparam int COUNT_BITS = $clog2(MAJORITY + 1);
  localparam logic [COUNT_BITS-1:0] FULL = COUNT_BITS'(MAJORITY);

  logic [MAJORITY-1:0] bits;
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] late;

  // newest sample in bit 0
  always_ff @(posedge ckl or negedge rst_n)
    if (!rst_n) begin
      bits  <= '0;
      count <= '0;
    end else if (drop) begin
      bits  <= '0;
      count <= '0;
    end else if (push) begin
      bits  <= {bits[MAJORITY-2:0], sign};
      count <= (count == FULL) ? count : count + 1'b1;
    end

  assign full = count == FULL;

  // SIGN high means the leaf edge is late, so the code steps down
  always_comb begin
    late = COUNT_BITS'($countones(bits));
    agreed = NONE;
    if (count >= COUNT_BITS'(AGREE)) begin
      if (&bits[AGREE-1:0]) agreed = DOWN;
      else if (~|bits[AGREE-1:0]) agreed = UP;
    end
    majority  = NONE;
    unanimous = NONE;
    if (count == FULL) begin
      if ({late, 1'b0} > {1'b0, FULL}) majority = DOWN;
      else if ({late, 1'b0} < {1'b0, FULL}) majority = UP;
      if (&bits) unanimous = DOWN;
      else if (~|bits) unanimous = UP;
    end
  end

endmodule
