// Write and read testbench that times the Ticsa model's access.
`timescale 1ns/1ps

module ticsa_model_tb #(
    parameter real PERIOD_NS = 5.0
);

  logic       CLK = 1'b0;
  logic       CE = 1'b0;
  logic       WE = 1'b0;
  logic [4:0] A = '0;
  logic [7:0] DIN = '0;
  logic [7:0] DOUT;

  realtime edge_time = 0.0, first_move = 0.0, last_move = 0.0;
  real     access_ns = 0.0, dout_hold_ns = 1.0e6;
  integer  read_errors = 0;

  ticsa dut (.CLK, .CE, .WE, .A, .DIN, .DOUT);

  always #(PERIOD_NS / 2) CLK = ~CLK;

  always @(DOUT) begin
    if (first_move < edge_time) first_move = $realtime;
    last_move = $realtime;
  end

  // inputs change on the falling edge, clear of setup and hold
  task automatic write_word(input logic [4:0] address, input logic [7:0] data);
    @(negedge CLK);
    CE = 1'b1;
    WE = 1'b1;
    A = address;
    DIN = data;
    @(posedge CLK);
  endtask

  task automatic read_word(input logic [4:0] address, input logic [7:0] expected);
    @(negedge CLK);
    CE = 1'b1;
    WE = 1'b0;
    A = address;
    DIN = ~DIN;
    @(posedge CLK);
    edge_time = $realtime;
    @(negedge CLK);
    CE = 1'b0;
    @(posedge CLK);
    if (DOUT !== expected) begin
      read_errors = read_errors + 1;
      $display("word %0d read %h, expected %h", address, DOUT, expected);
    end
    if (last_move - edge_time > access_ns) access_ns = last_move - edge_time;
    if (first_move - edge_time < dout_hold_ns) dout_hold_ns = first_move - edge_time;
  endtask

  initial begin
    write_word(5'd30, 8'hff);
    write_word(5'd31, 8'h00);
    read_word(5'd30, 8'hff);
    read_word(5'd31, 8'h00);
    read_word(5'd30, 8'hff);
    @(negedge CLK);
    $display("access_ns = %0.6f", access_ns);
    $display("dout_hold_ns = %0.6f", dout_hold_ns);
    $display("split_mv = %0.6f", dut.SPLIT_MV);
    $display("read_errors = %0d", read_errors);
    $display("violations = %0d", dut.violations);
    $display("energy_pj = %0.6f", dut.energy_pj);
    $finish;
  end

endmodule
