// four-phase register port
`timescale 1ns/1ps

module domsaw_regport (
    input  logic       ckl,
    input  logic       rst_n,
    input  logic       req,
    input  logic       we,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic [7:0] rdata_in,
    output logic       access,
    output logic       access_we,
    output logic [2:0] access_addr,
    output logic [7:0] access_wdata,
    output logic       ack,
    output logic [7:0] rdata
);

  logic req_sync;

  domsaw_sync u_req (
      .ckl  (ckl),
      .rst_n(rst_n),
      .d    (req),
      .q    (req_sync)
  );

  // The requester holds address and data while REQ is high, so they are stable once REQ is through
  // its synchroniser.
  assign access       = req_sync && !ack;
  assign access_we    = we;
  assign access_addr  = addr;
  assign access_wdata = wdata;

  always_ff @(posedge ckl or negedge rst_n)
    if (!rst_n) begin
      ack   <= 1'b0;
      rdata <= '0;
    end else if (access) begin
      ack   <= 1'b1;
      rdata <= rdata_in;
    end else if (!req_sync) begin
      ack <= 1'b0;
    end

endmodule
