// March C- self-test controller for the Ticsa 32 x 8 SRAM macro.
module ticsa_bist (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic       done,
    output logic       fail,
    output logic [4:0] fail_addr,      // address of the first failing read
    output logic [7:0] fail_data,      // word read there
    output logic [7:0] fail_expected,  // word expected there
    output logic       ce,
    output logic       we,
    output logic [4:0] addr,
    output logic [7:0] din,
    input  logic [7:0] dout
);

  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  // SEQUENCER STATE
  logic       running;
  logic [2:0] element;
  logic [4:0] address;
  logic       second;  // second operation of a two-operation element
  logic       start_seen;

  // CURRENT OPERATION
  logic op_write;
  logic op_value;
  logic op_last_in_element;
  logic element_down;
  logic next_down;

  always_comb begin
    op_write = 1'b0;
    op_value = 1'b0;
    op_last_in_element = 1'b1;
    case (element)
      3'd0: begin op_write = 1'b1; op_value = 1'b0; end
      3'd1: begin op_write = second; op_value = second;  op_last_in_element = second; end
      3'd2: begin op_write = second; op_value = !second; op_last_in_element = second; end
      3'd3: begin op_write = second; op_value = second;  op_last_in_element = second; end
      3'd4: begin op_write = second; op_value = !second; op_last_in_element = second; end
      default: begin op_write = 1'b0; op_value = 1'b0; end
    endcase
  end

  assign element_down = (element == 3'd3) || (element == 3'd4);
  assign next_down = (element == 3'd2) || (element == 3'd3);

  logic end_of_element;
  logic end_of_test;
  assign end_of_element = op_last_in_element && (address == (element_down ? 5'd0 : 5'd31));
  assign end_of_test = end_of_element && (element == LAST_ELEMENT);

  // READ PIPELINE
  // Stage one holds the operation issued to the macro's registers, stage two
  // the one whose data the macro is driving, so DOUT is compared one edge
  // after the macro samples the read.
  logic       check_issued, check_pending;
  logic       last_issued, last_pending;
  logic       expect_issued, expect_pending;
  logic [4:0] addr_pending;

  logic [7:0] expected_word;
  logic       mismatch;
  assign expected_word = {8{expect_pending}};
  // The compare is a case inequality, so a DOUT bit that is x or z in simulation fails the read.
  // Synthesis sees an ordinary compare.
  assign mismatch = check_pending && (dout !== expected_word);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      start_seen <= 1'b0;
      element <= 3'd0;
      address <= 5'd0;
      second <= 1'b0;
      ce <= 1'b0;
      we <= 1'b0;
      addr <= 5'd0;
      din <= 8'h00;
      check_issued <= 1'b0;
      check_pending <= 1'b0;
      last_issued <= 1'b0;
      last_pending <= 1'b0;
      expect_issued <= 1'b0;
      expect_pending <= 1'b0;
      addr_pending <= 5'd0;
      done <= 1'b0;
      fail <= 1'b0;
      fail_addr <= 5'd0;
      fail_data <= 8'h00;
      fail_expected <= 8'h00;
    end else begin
      // MACRO INPUTS
      ce <= running;
      we <= running && op_write;
      din <= {8{running && op_value}};
      if (running) addr <= address;

      check_issued <= running && !op_write;
      expect_issued <= op_value;
      last_issued <= running && end_of_test;
      check_pending <= check_issued;
      expect_pending <= expect_issued;
      last_pending <= last_issued;
      addr_pending <= addr;

      // SEQUENCE
      // A test starts on a rising edge of start, so a start held high runs it once.
      start_seen <= start;
      if (start && !start_seen && !running && !last_issued && !last_pending) begin
        running <= 1'b1;
        element <= 3'd0;
        address <= 5'd0;
        second <= 1'b0;
        done <= 1'b0;
        fail <= 1'b0;
      end else if (running) begin
        if (end_of_test) begin
          running <= 1'b0;
        end else if (end_of_element) begin
          element <= element + 3'd1;
          address <= next_down ? 5'd31 : 5'd0;
          second <= 1'b0;
        end else if (op_last_in_element) begin
          address <= element_down ? address - 5'd1 : address + 5'd1;
          second <= 1'b0;
        end else begin
          second <= 1'b1;
        end
      end

      // COMPARE
      if (last_pending) done <= 1'b1;
      if (mismatch && !fail) begin
        fail <= 1'b1;
        fail_addr <= addr_pending;
        fail_data <= dout;
        fail_expected <= expected_word;
      end
    end
  end

endmodule
