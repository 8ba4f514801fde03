`timescale 1ns/1ps

module ticsa_bist_tb;

  localparam int OPERATIONS = 320;  // March C- over 32 words, ten operations each
  localparam int TIMEOUT_CYCLES = 1000;

  typedef enum {NO_FAULT, STUCK_AT, TRANSITION, COUPLING} fault_kind_t;

  // CLOCK AND CONTROLLER PORTS
  logic clk = 1'b0;
  always #2.5 clk = !clk;

  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic done, fail;
  logic [4:0] fail_addr;
  logic [7:0] fail_data, fail_expected;
  logic ce, we;
  logic [4:0] addr;
  logic [7:0] din, dout;

  ticsa_bist bist (
      .clk(clk), .rst_n(rst_n), .start(start), .done(done), .fail(fail),
      .fail_addr(fail_addr), .fail_data(fail_data), .fail_expected(fail_expected),
      .ce(ce), .we(we), .addr(addr), .din(din), .dout(dout));

  // PINS OF THE MACRO
  // The controller's registers switch exactly on the clock edge here, which the model's pin hold check
  // rejects. The flow's hold constraint keeps the routed block's outputs at least the macro's pin hold
  // (0.122 ns at ss) after the edge, so the bench launches them just past that bound. The early_launch
  // case moves them inside the hold time, where the model drives unknown data.
  parameter realtime LAUNCH_NS = 0.13;
  localparam realtime EARLY_LAUNCH_NS = 0.05;
  logic early_launch = 1'b0;
  logic [14:0] launched, launched_early;
  logic ce_pin, we_pin;
  logic [4:0] addr_pin;
  logic [7:0] din_pin;
  assign #(LAUNCH_NS) launched = {ce, we, addr, din};
  assign #(EARLY_LAUNCH_NS) launched_early = {ce, we, addr, din};
  assign {ce_pin, we_pin, addr_pin, din_pin} = early_launch ? launched_early : launched;

  ticsa dut (.CLK(clk), .CE(ce_pin), .WE(we_pin), .A(addr_pin), .DIN(din_pin), .DOUT(dout));

  // FAULT STATE
  fault_kind_t kind = NO_FAULT;
  int   victim_addr = 0;
  int   victim_bit = 0;
  int   aggressor_addr = 0;
  logic level = 1'b0;           // stuck value, unreachable value, or value forced by coupling
  logic aggressor_rises = 1'b0;
  logic victim_last = 1'bx;
  logic aggressor_last = 1'bx;

  // Faults act at the falling edge, after the macro's writes and before its next access.
  always @(negedge clk) begin
    logic now;
    case (kind)
      STUCK_AT: dut.mem[victim_addr][victim_bit] = level;
      TRANSITION: begin
        now = dut.mem[victim_addr][victim_bit];
        if (victim_last === !level && now === level) dut.mem[victim_addr][victim_bit] = !level;
        victim_last = dut.mem[victim_addr][victim_bit];
      end
      COUPLING: begin
        now = dut.mem[aggressor_addr][victim_bit];
        if (aggressor_last === !aggressor_rises && now === aggressor_rises)
          dut.mem[victim_addr][victim_bit] = level;
        aggressor_last = now;
      end
      default: ;
    endcase
  end

  // LAUNCH LOG
  int launches = 0;
  int launch_now = -1;     // operation sampled by the macro at the latest rising edge
  int launch_before = -1;  // and at the edge before
  int fail_launch = -1;
  bit fail_seen = 1'b0;

  always @(posedge clk) begin
    launch_before <= launch_now;
    launch_now <= ce ? launches : -1;
    if (ce) launches <= launches + 1;
  end

  // A failure raised on an edge comes from the read the macro sampled one edge earlier.
  always @(negedge clk) begin
    if (fail && !fail_seen) begin
      fail_seen = 1'b1;
      fail_launch = launch_before;
    end
  end

  // Position of an element's read of one address in the whole sequence.
  function automatic int read_index(int element, int address);
    int position;
    position = (element == 3 || element == 4) ? 31 - address : address;
    case (element)
      1, 2, 3, 4: read_index = 32 + 64 * (element - 1) + 2 * position;
      5: read_index = 288 + position;
      default: read_index = position;
    endcase
  endfunction

  // CASES
  int cases = 0;
  int failures = 0;
  int violations_counted = 0;  // model violations up to the end of the last case

  task automatic miss(string name, string why);
    failures++;
    $display("MISS %s: %s", name, why);
  endtask

  task automatic run_case(string name, fault_kind_t fault, int cell_addr, int cell_bit, logic value,
                          int other_addr, logic rises, int element, bit early);
    int cycles;
    int violations;
    bit expect_pass;
    logic [7:0] expected_word;
    logic [7:0] expected_data;
    int expected_addr;

    @(negedge clk);
    rst_n = 1'b0;
    start = 1'b0;
    early_launch = early;
    kind = fault;
    victim_addr = cell_addr;
    victim_bit = cell_bit;
    level = value;
    aggressor_addr = other_addr;
    aggressor_rises = rises;
    victim_last = 1'bx;
    aggressor_last = 1'bx;
    for (int word = 0; word < 32; word++) dut.mem[word] = 8'hxx;
    if (fault == STUCK_AT) dut.mem[cell_addr][cell_bit] = value;

    // The last case's failure is cleared only once the reset has reached the controller.
    @(negedge clk);
    fail_seen = 1'b0;
    fail_launch = -1;
    rst_n = 1'b1;
    launches = 0;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    cycles = 0;
    while (!done && cycles < TIMEOUT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    cases++;
    violations = dut.violations - violations_counted;
    violations_counted = dut.violations;

    expected_addr = cell_addr;
    expected_word = (element == 2 || element == 4) ? 8'hff : 8'h00;
    expected_data = expected_word;
    expected_data[cell_bit] = value === 1'bx ? 1'bx : !expected_word[cell_bit];
    if (early) expected_data = 'x;
    expect_pass = fault == NO_FAULT && !early;

    if (!done)
      miss(name, $sformatf("done not raised within %0d cycles", TIMEOUT_CYCLES));
    else if (launches != OPERATIONS)
      miss(name, $sformatf("%0d accesses, %0d expected", launches, OPERATIONS));
    else if (!early && violations != 0)
      miss(name, $sformatf("the model counted %0d violations", violations));
    else if (early && violations == 0)
      miss(name, "the model counted no violation");
    else if (expect_pass && fail !== 1'b0)
      miss(name, $sformatf("fail raised at address %0d", fail_addr));
    else if (expect_pass)
      $display("PASS %s", name);
    else if (fail !== 1'b1)
      miss(name, "fail not raised");
    else if (fail_addr !== expected_addr[4:0])
      miss(name, $sformatf("fail address %0d, %0d expected", fail_addr, expected_addr));
    else if (fail_data !== expected_data || fail_expected !== expected_word)
      miss(name, $sformatf("read %h against %h, %h against %h expected",
                           fail_data, fail_expected, expected_data, expected_word));
    else if (fail_launch != read_index(element, expected_addr))
      miss(name, $sformatf("caught by access %0d, %0d expected (element %0d)",
                           fail_launch, read_index(element, expected_addr), element));
    else
      $display("PASS %s: address %0d, element %0d", name, fail_addr, element);
  endtask

  // CASE LIST
  // The cases are listed first and run from one loop. Verilator inlines every call of a task, and a call of
  // run_case for each case made the C++ build the longest step of the bench.
  localparam int MAX_CASES = 32;
  int          listed = 0;
  string       case_name [MAX_CASES];
  fault_kind_t case_fault [MAX_CASES];
  int          case_cell_addr [MAX_CASES];
  int          case_cell_bit [MAX_CASES];
  logic        case_value [MAX_CASES];
  int          case_other_addr [MAX_CASES];
  logic        case_rises [MAX_CASES];
  int          case_element [MAX_CASES];
  bit          case_early [MAX_CASES];

  task automatic add_case(string name, fault_kind_t fault, int cell_addr, int cell_bit, logic value,
                          int other_addr, logic rises, int element, bit early = 1'b0);
    case_name[listed] = name;
    case_fault[listed] = fault;
    case_cell_addr[listed] = cell_addr;
    case_cell_bit[listed] = cell_bit;
    case_value[listed] = value;
    case_other_addr[listed] = other_addr;
    case_rises[listed] = rises;
    case_element[listed] = element;
    case_early[listed] = early;
    listed++;
  endtask

  initial begin
    // The reset reaches the pins before the first edge, so the model never samples them unknown.
    #1 rst_n = 1'b0;

    // name, fault, cell address, bit, value, aggressor address, aggressor rises, first element to catch
    add_case("clean", NO_FAULT, 0, 0, 1'b0, 0, 1'b0, 0);

    add_case("stuck_at_1", STUCK_AT, 5, 2, 1'b1, 0, 1'b0, 1);
    add_case("stuck_at_1_top", STUCK_AT, 31, 1, 1'b1, 0, 1'b0, 1);
    add_case("stuck_at_0", STUCK_AT, 12, 7, 1'b0, 0, 1'b0, 2);
    add_case("stuck_at_0_bottom", STUCK_AT, 0, 0, 1'b0, 0, 1'b0, 2);
    add_case("rising_transition", TRANSITION, 20, 0, 1'b1, 0, 1'b0, 2);
    add_case("falling_transition", TRANSITION, 9, 5, 1'b0, 0, 1'b0, 3);
    add_case("falling_transition_top", TRANSITION, 31, 3, 1'b0, 0, 1'b0, 3);

    // coupling between the same bit of neighbouring words, victim above and below
    add_case("rise_sets_upper", COUPLING, 15, 3, 1'b1, 14, 1'b1, 1);
    add_case("rise_clears_upper", COUPLING, 17, 1, 1'b0, 16, 1'b1, 4);
    add_case("rise_clears_lower", COUPLING, 22, 4, 1'b0, 23, 1'b1, 2);
    add_case("rise_sets_lower", COUPLING, 2, 6, 1'b1, 3, 1'b1, 3);
    add_case("fall_sets_upper", COUPLING, 27, 0, 1'b1, 26, 1'b0, 5);
    add_case("fall_clears_upper", COUPLING, 8, 2, 1'b0, 7, 1'b0, 2);
    add_case("fall_sets_lower", COUPLING, 10, 7, 1'b1, 11, 1'b0, 3);
    add_case("fall_clears_lower", COUPLING, 29, 5, 1'b0, 30, 1'b0, 4);

    // unknown data, in Icarus only because Verilator has no x
`ifndef VERILATOR
    add_case("stuck_at_unknown", STUCK_AT, 6, 4, 1'bx, 0, 1'b0, 1);
    add_case("early_launch", NO_FAULT, 0, 0, 1'b0, 0, 1'b0, 1, 1'b1);
`endif

    // a faulty run must not leave its failure behind
    add_case("clean_again", NO_FAULT, 0, 0, 1'b0, 0, 1'b0, 0);

    for (int index = 0; index < listed; index++)
      run_case(case_name[index], case_fault[index], case_cell_addr[index], case_cell_bit[index], case_value[index],
               case_other_addr[index], case_rises[index], case_element[index], case_early[index]);

    $display("selftest summary: cases=%0d failures=%0d", cases, failures);
    $finish;
  end

endmodule
