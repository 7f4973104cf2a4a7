// reset test: every output known in and after reset
`timescale 1ns/1ps

module reset_tb;

  logic ckl = 1'b0;
  logic rst_n, clk_lost = 1'b0;
  logic early = 1'b0, late = 1'b0, sign_r = 1'b0, sign_f = 1'b0, trip2 = 1'b0, near_flag = 1'b0;
  logic fired_r = 1'b0, fired_f = 1'b0, fired_hi = 1'b0, fired_lo = 1'b0, d1 = 1'b0, stop = 1'b0;
  logic reg_req = 1'b0, reg_we = 1'b0;
  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic reg_ack, lock, arm, az, byp, tripen, rstint, clrflags;
  logic [7:0] reg_rdata;
  logic [3:0] status, offs;
  logic [2:0] band;
  logic tr_sign, tf_sign, or_sign, of_sign;
  logic [6:0] tr_mag, tf_mag;
  logic [5:0] or_mag, of_mag;

  domsaw_ctrl dut (.*);

  integer unknowns = 0;
  integer looks = 0;

  // count unknown output bits
  task automatic look(input string when);
    logic [60:0] outputs;
    integer bad;
    outputs = {reg_ack, reg_rdata, lock, status, arm, az, byp, tripen, rstint, clrflags, offs, band,
               tr_sign, tr_mag, tf_sign, tf_mag, or_sign, or_mag, of_sign, of_mag};
    bad = 0;
    for (int i = 0; i < 61; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) bad++;
    looks++;
    if (bad != 0) begin
      $display("unknown outputs %0s: %0d bits, %b", when, bad, outputs);
      unknowns += bad;
    end
  endtask

  task automatic clock(input integer cycles);
    repeat (cycles) begin
      #1 ckl = 1'b1;
      #1 ckl = 1'b0;
    end
  endtask

  initial begin
    // reset from power-up, before any clock edge
    rst_n = 1'b0;
    #0.5 look("in reset before the first clock edge");
    clock(4);
    look("in reset with the clock running");

    // release, and run with every flag low
    rst_n = 1'b1;
    for (int i = 0; i < 400; i++) begin
      clock(1);
      look($sformatf("cycle %0d after release", i));
    end

    // reset between clock edges, then clock loss
    #0.5 rst_n = 1'b0;
    #0.2 look("reset asserted between edges");
    clock(3);
    rst_n = 1'b1;
    clock(100);
    clk_lost = 1'b1;
    #0.2 look("clock lost");
    clock(3);
    look("clock lost, clock running");
    clk_lost = 1'b0;
    clock(100);
    look("after the clock returns");

    // a register read with every flag low
    reg_addr = 3'd4;
    reg_req = 1'b1;
    clock(6);
    look("register read");
    reg_req = 1'b0;
    clock(6);
    look("register read done");

    $display("reset test: %0d looks at every output", looks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
