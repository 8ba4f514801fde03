// Unknown inputs and clock faults against the Ticsa model's checks.
`timescale 1ns/1ps

module ticsa_model_checks_tb;

`include "ticsa_corner.svh"

  localparam real SLOW_NS = 10.0;  // clear of every limit
  localparam real SHORT_NS = 0.05;

  logic       CLK = 1'b0;
  logic       CE = 1'b0;
  logic       WE = 1'b0;
  logic [4:0] A = '0;
  logic [7:0] DIN = '0;
  wire  [7:0] DOUT;

  integer counted = 0;

  ticsa dut (.CLK, .CE, .WE, .A, .DIN, .DOUT);

  // DRIVERS
  // Pins are set in the middle of the low phase, so each access is clear of setup and hold.
  task automatic pins(input logic enable, input logic write, input logic [4:0] address, input logic [7:0] data);
    CE = enable;
    WE = write;
    A = address;
    DIN = data;
  endtask

  task automatic pulse(input real high_ns, input real low_ns);
    CLK = 1'b1;
    #(high_ns);
    CLK = 1'b0;
    #(low_ns);
  endtask

  task automatic access(input logic enable, input logic write, input logic [4:0] address, input logic [7:0] data);
    #(SLOW_NS / 2);
    pins(enable, write, address, data);
    #(SLOW_NS / 2);
    pulse(SLOW_NS / 2, SLOW_NS / 2);
  endtask

  task automatic idle();
    access(1'b0, 1'b0, 5'd0, 8'h00);
  endtask

  task automatic store(input logic [4:0] address, input logic [7:0] data);
    access(1'b1, 1'b1, address, data);
  endtask

  // one line per case: violations counted since the last case, the word under test and DOUT
  task automatic show(input string name, input logic [4:0] address);
    idle();
    $display("case %s violations=%0d word=%b dout=%b", name, dut.violations - counted, dut.mem[address], DOUT);
    counted = dut.violations;
  endtask

  initial begin
    // UNKNOWN AND FLOATING INPUTS
    store(5'd1, 8'h3c);
    idle();
    counted = dut.violations;
    access(1'bz, 1'b0, 5'd1, 8'h00);
    show("ce_floating_read", 5'd1);

    store(5'd1, 8'h3c);
    access(1'bz, 1'b1, 5'd1, 8'h00);
    show("ce_floating_write", 5'd1);

    store(5'd2, 8'h3c);
    access(1'b1, 1'bz, 5'd2, 8'h00);
    show("we_floating", 5'd2);

    store(5'd2, 8'h3c);
    access(1'b1, 1'bx, 5'd2, 8'h00);
    show("we_unknown", 5'd2);

    store(5'd3, 8'h3c);
    access(1'b1, 1'b1, 5'b0001z, 8'h00);
    show("address_floating_write", 5'd3);

    store(5'd3, 8'h3c);
    access(1'b1, 1'b0, 5'bz0011, 8'h00);
    show("address_floating_read", 5'd3);

    store(5'd4, 8'h3c);
    access(1'b1, 1'b1, 5'd4, 8'b1010_z101);
    show("din_floating_write", 5'd4);

    store(5'd4, 8'h3c);
    access(1'b1, 1'b1, 5'd4, 8'bx010_1101);
    show("din_unknown_write", 5'd4);

    store(5'd5, 8'h3c);
    access(1'b1, 1'b0, 5'd5, 8'bzzzz_zzzz);
    show("din_floating_read", 5'd5);

    store(5'd5, 8'h3c);
    access(1'b0, 1'bz, 5'bzzzzz, 8'bzzzz_zzzz);
    show("floating_idle", 5'd5);

    // CLOCK
    // A short cycle or phase spoils the access it starts or cuts, and a cycle or phase at its limit passes.
    store(5'd6, 8'h3c);
    #(SLOW_NS / 2);
    pins(1'b1, 1'b1, 5'd6, 8'hc3);
    #(SLOW_NS / 2);
    CLK = 1'b1;
    #(MIN_CYCLE_NS / 2);
    CLK = 1'b0;
    pins(1'b1, 1'b1, 5'd6, 8'h5a);
    #(MIN_CYCLE_NS / 2 - SHORT_NS);
    pulse(SLOW_NS / 2, SLOW_NS / 2);
    show("cycle_short", 5'd6);

    store(5'd6, 8'h3c);
    #(SLOW_NS / 2);
    pins(1'b1, 1'b1, 5'd6, 8'hc3);
    #(SLOW_NS / 2);
    CLK = 1'b1;
    #(MIN_CYCLE_NS / 2);
    CLK = 1'b0;
    #(MIN_CYCLE_NS / 4);
    pins(1'b1, 1'b0, 5'd6, 8'h00);
    #(MIN_CYCLE_NS - MIN_CYCLE_NS / 2 - MIN_CYCLE_NS / 4);
    pulse(SLOW_NS / 2, SLOW_NS / 2);
    show("cycle_at_limit", 5'd6);

    store(5'd7, 8'h3c);
    #(SLOW_NS / 2);
    pins(1'b1, 1'b1, 5'd7, 8'hc3);
    #(SLOW_NS / 2);
    pulse(MIN_HIGH_NS - SHORT_NS, SLOW_NS);
    show("high_short", 5'd7);

    store(5'd7, 8'h3c);
    #(SLOW_NS / 2);
    pins(1'b1, 1'b1, 5'd7, 8'hc3);
    #(SLOW_NS / 2);
    pulse(MIN_HIGH_NS, SLOW_NS);
    show("high_at_limit", 5'd7);

    store(5'd8, 8'h3c);
    #(SLOW_NS / 2);
    pins(1'b1, 1'b1, 5'd8, 8'hc3);
    #(SLOW_NS / 2);
    CLK = 1'b1;
    #(SLOW_NS);
    CLK = 1'b0;
    #(MIN_LOW_NS - SHORT_NS);
    pulse(SLOW_NS / 2, SLOW_NS / 2);
    show("low_short", 5'd8);

    store(5'd8, 8'h3c);
    #(SLOW_NS / 2);
    pins(1'b1, 1'b1, 5'd8, 8'hc3);
    #(SLOW_NS / 2);
    CLK = 1'b1;
    #(SLOW_NS);
    CLK = 1'b0;
    #(MIN_LOW_NS);
    pulse(SLOW_NS / 2, SLOW_NS / 2);
    show("low_at_limit", 5'd8);

    store(5'd9, 8'h3c);
    #(SLOW_NS / 2);
    pins(1'b1, 1'b1, 5'd9, 8'hc3);
    #(SLOW_NS / 2);
    CLK = 1'bx;
    #(SLOW_NS / 2);
    CLK = 1'b0;
    #(SLOW_NS / 2);
    show("clock_unknown_write", 5'd9);

    store(5'd9, 8'h3c);
    access(1'b1, 1'b0, 5'd9, 8'h00);
    #(SLOW_NS / 2);
    pins(1'b0, 1'b0, 5'd9, 8'h00);
    #(SLOW_NS / 2);
    CLK = 1'bz;
    #(SLOW_NS / 2);
    CLK = 1'b1;
    #(SLOW_NS / 2);
    CLK = 1'b0;
    #(SLOW_NS / 2);
    show("clock_floating_idle", 5'd9);

    // a floating clock cuts a read on its way to DOUT
    store(5'd10, 8'h3c);
    #(SLOW_NS / 2);
    pins(1'b1, 1'b0, 5'd10, 8'h00);
    #(SLOW_NS / 2);
    pulse(MIN_HIGH_NS, SHORT_NS);
    CLK = 1'bz;
    #(SLOW_NS);
    CLK = 1'b0;
    #(SLOW_NS / 2);
    show("clock_floating_in_read", 5'd10);

    $display("checks done");
    $finish;
  end

endmodule
