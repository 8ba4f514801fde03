`timescale 1ns/1ps

module ticsa_bist_reset_tb;

  logic clk = 1'b0;
  always #2.5 clk = !clk;

  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic done, fail;
  logic [4:0] fail_addr;
  logic [7:0] fail_data, fail_expected;
  logic ce, we;
  logic [4:0] addr;
  logic [7:0] din;
  logic [7:0] dout = 8'hxx;  // the macro's output is unknown until its first read

  ticsa_bist bist (
      .clk(clk), .rst_n(rst_n), .start(start), .done(done), .fail(fail),
      .fail_addr(fail_addr), .fail_data(fail_data), .fail_expected(fail_expected),
      .ce(ce), .we(we), .addr(addr), .din(din), .dout(dout));

  localparam int WIDTH = 38;
  logic [WIDTH-1:0] outputs;
  assign outputs = {done, fail, fail_addr, fail_data, fail_expected, ce, we, addr, din};

  logic [WIDTH-1:0] unknown = '0;  // bits seen as x or z at any check
  int checks = 0;

  task automatic check_outputs();
    for (int bit_index = 0; bit_index < WIDTH; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
    checks++;
  endtask

  initial begin
    int count;

    // The reset is asynchronous, so the outputs are checked before the first clock edge too.
    #1 rst_n = 1'b0;
    #0.5 check_outputs();
    repeat (4) begin
      @(negedge clk);
      check_outputs();
    end

    @(negedge clk);
    rst_n = 1'b1;
    repeat (10) begin
      @(negedge clk);
      check_outputs();
    end

    count = 0;
    for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
      if (unknown[bit_index]) begin
        count++;
        $display("UNKNOWN output bit %0d", bit_index);
      end
    end
    $display("reset summary: checks=%0d unknown_outputs=%0d", checks, count);
    $finish;
  end

endmodule
