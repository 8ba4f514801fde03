// Timed behavioural model of the Ticsa 32 x 8 SRAM macro.
`timescale 1ns/1ps

// The model updates its state in order within each event, so its clocked processes assign with '='.
/* verilator lint_off BLKSEQ */

module ticsa (
    input  logic       CLK,
    input  logic       CE,
    input  logic       WE,
    input  logic [4:0] A,
    input  logic [7:0] DIN,
    output logic [7:0] DOUT
);

  // CIRCUIT FIGURES
`ifdef TICSA_CORNER
`include "ticsa_corner.svh"
`else
  // ss, 1.08 V, -40 C, from the model bench at ss in CI (2026-12-25)
  localparam real T_CONTROL_NS    = 1.0952;
  localparam real T_WORDLINE_NS   = 0.1961;
  localparam real T_WINDOW_NS     = 1.1966;
  localparam real T_OPEN_NS       = 0.4395;
  localparam real T_SENSE_NS      = 0.1111;
  localparam real T_OUTPUT_NS     = 0.2720;
  localparam real I_CELL_UA       = 29.034;
  localparam real C_BITLINE_FF    = 55.451;
  localparam real READ_ENERGY_PJ  = 2.2391;
  localparam real WRITE_ENERGY_PJ = 1.9605;
  localparam real LEAKAGE_UA      = 0.0536;
  localparam real SETUP_NS        = 0.1022;
  localparam real HOLD_NS         = 0.1219;
  localparam real V_REFERENCE_MV  = 41.095;
  localparam real MIN_CYCLE_NS    = 4.3643;
  localparam real MIN_HIGH_NS     = 0.4197;
  localparam real MIN_LOW_NS      = 0.6108;
  localparam real VDD_V           = 1.08;
`endif

  // EQUATIONS
  localparam real ACCESS_NS = T_CONTROL_NS + T_WORDLINE_NS + T_WINDOW_NS + T_SENSE_NS + T_OUTPUT_NS;
  // the output latch stays closed until SAE rises
  localparam real DOUT_HOLD_NS = T_CONTROL_NS + T_WORDLINE_NS + T_WINDOW_NS;
  // The bitlines move only while the wordline is open. WLEN falls at the SAE tap, and SAE follows through the
  // dummy wordline and ISO, so the split takes the open time (the charge a cell draws over the wordline pulse,
  // over I_CELL_UA) in place of the window to SAE. uA times ns over fF gives volts. The reference line of the
  // pair also falls while the wordline is open, by V_REFERENCE_MV, and that comes off the split.
  localparam real SPLIT_MV = I_CELL_UA * T_OPEN_NS / C_BITLINE_FF * 1000.0 - V_REFERENCE_MV;
  // The 100 mV of the bitline split row. With the latch offset near 6 mV sigma, a smaller split is no longer
  // covered by any measurement, so the read is taken as failed.
  localparam real SPLIT_NEEDED_MV = 100.0;

  logic [7:0] mem [0:31];
  integer     violations;
  real        energy_pj;

  // SAMPLED CYCLE
  realtime    edge_time, fall_time, charged_until;
  realtime    moved_ce, moved_we, moved_a, moved_din;
  logic       ce_sampled, we_sampled;
  logic [4:0] a_sampled;
  logic [7:0] din_sampled;
  integer     cycle_count;
  logic       read_spoiled, reading_before;
  logic       clock_before, clock_unknown;

  initial begin
    violations = 0;
    energy_pj = 0.0;
    edge_time = -1.0e6;
    fall_time = -1.0e6;
    charged_until = 0.0;
    moved_ce = -1.0e6;
    moved_we = -1.0e6;
    moved_a = -1.0e6;
    moved_din = -1.0e6;
    cycle_count = 0;
    read_spoiled = 1'b0;
    reading_before = 1'b0;
    clock_before = CLK;
    clock_unknown = 1'b0;
    ce_sampled = 1'b0;
    we_sampled = 1'b0;
    a_sampled = '0;
    din_sampled = '0;
    DOUT = 'x;
  end

  function automatic logic known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  // a floating (z) bit is taken as unknown (x)
  function automatic logic [7:0] sampled(input logic [7:0] value);
    logic [7:0] word;
    for (int bit_index = 0; bit_index < 8; bit_index++) word[bit_index] = known(value[bit_index]) ? value[bit_index] : 1'bx;
    return word;
  endfunction

  function automatic logic might_write(input logic enable, input logic write);
    return enable !== 1'b0 && write !== 1'b0;
  endfunction

  function automatic logic might_read(input logic enable, input logic write);
    return enable !== 1'b0 && write !== 1'b1;
  endfunction

  task automatic report(input string cause);
    violations = violations + 1;
    $display("ticsa: %0.3f ns: %s", $realtime, cause);
  endtask

  task automatic spoil_words(input logic [4:0] address);
    if (^address === 1'bx) begin
      for (int word = 0; word < 32; word++) mem[word] = 'x;
    end else begin
      mem[address] = 'x;
    end
  endtask

  // DOUT holds, turns unknown as SAE fires, and takes the word at the access time. Every cycle runs this, so
  // that a late move of CE can still spoil an idle cycle; a newer edge cancels it.
  task automatic finish_cycle(input integer number, input logic [4:0] address, input logic reading, input logic good);
    logic [7:0] word;
    #(DOUT_HOLD_NS);
    if (number != cycle_count || !(reading || read_spoiled)) return;
    DOUT = 'x;
    word = good ? mem[address] : 'x;
    #(ACCESS_NS - DOUT_HOLD_NS);
    if (number == cycle_count) DOUT = read_spoiled ? 'x : word;
  endtask

  // Times are kept to the picosecond, so a span at its limit may come out a hair below it in real arithmetic.
  function automatic logic shorter(input realtime span, input real limit);
    return span < limit - 0.0005;
  endfunction

  // a read whose word has not reached DOUT yet
  function automatic logic in_flight();
    return reading_before && $realtime - edge_time < ACCESS_NS;
  endfunction

  // CLOCK EDGE
  task automatic start_access();
    logic reading, good, clock_good;
    energy_pj = energy_pj + LEAKAGE_UA * VDD_V * ($realtime - charged_until) * 1.0e-3;
    charged_until = $realtime;

    // The chain, the precharge and the sense nodes must have recovered from the last access, and the one-shot
    // needs its low phase to arm. Otherwise the edge may be lost or may read and write through lines that are
    // still moving.
    clock_good = 1'b1;
    if (shorter($realtime - edge_time, MIN_CYCLE_NS)) begin
      clock_good = 1'b0;
      report($sformatf("clock cycle of %0.3f ns, below the %0.3f ns the macro needs", $realtime - edge_time,
                       MIN_CYCLE_NS));
    end
    if (shorter($realtime - fall_time, MIN_LOW_NS)) begin
      clock_good = 1'b0;
      report($sformatf("clock low for %0.3f ns, below the %0.3f ns the one-shot needs", $realtime - fall_time,
                       MIN_LOW_NS));
    end
    if (!clock_good && in_flight()) DOUT = 'x;

    edge_time = $realtime;
    read_spoiled = 1'b0;
    ce_sampled = known(CE) ? CE : 1'bx;
    we_sampled = known(WE) ? WE : 1'bx;
    a_sampled = ^A === 1'bx ? 'x : A;
    din_sampled = sampled(DIN);

    // unknown inputs, counted only where they matter
    if (!known(CE)) report("unknown CE");
    if (ce_sampled !== 1'b0 && !known(WE)) report("unknown WE");
    if (ce_sampled !== 1'b0 && ^A === 1'bx) report("unknown address");

    // setup
    if ($realtime - moved_ce < SETUP_NS) begin
      ce_sampled = 1'bx;
      report("CE moved inside its setup time");
    end
    if (ce_sampled !== 1'b0 && $realtime - moved_we < SETUP_NS) begin
      we_sampled = 1'bx;
      report("WE moved inside its setup time");
    end
    if (ce_sampled !== 1'b0 && $realtime - moved_a < SETUP_NS) begin
      a_sampled = 'x;
      report("A moved inside its setup time");
    end
    if (might_write(ce_sampled, we_sampled) && $realtime - moved_din < SETUP_NS) begin
      din_sampled = 'x;
      report("DIN moved inside its setup time");
    end else if (might_write(ce_sampled, we_sampled) && ^DIN === 1'bx) begin
      report("unknown DIN");
    end

    // write
    if (might_write(ce_sampled, we_sampled)) begin
      if (clock_good && ce_sampled === 1'b1 && we_sampled === 1'b1 && ^a_sampled !== 1'bx) mem[a_sampled] = din_sampled;
      else spoil_words(a_sampled);
      energy_pj = energy_pj + WRITE_ENERGY_PJ;
    end

    // read
    reading = might_read(ce_sampled, we_sampled);
    good = ce_sampled === 1'b1 && we_sampled === 1'b0 && ^a_sampled !== 1'bx;
    if (good && SPLIT_MV < SPLIT_NEEDED_MV) begin
      good = 1'b0;
      report($sformatf("bitline split %0.1f mV below the %0.1f mV the sense amplifier needs", SPLIT_MV,
                       SPLIT_NEEDED_MV));
    end
    // a read on lines that have not recovered may also flip the cells it opens
    if (reading && !clock_good) begin
      good = 1'b0;
      spoil_words(a_sampled);
    end
    if (reading && we_sampled === 1'b0) energy_pj = energy_pj + READ_ENERGY_PJ;
    reading_before = reading;
    cycle_count = cycle_count + 1;
    fork
      finish_cycle(cycle_count, a_sampled, reading, good);
    join_none
  endtask

  // Whatever the cycle sampled at the last edge may write or read is spoiled.
  task automatic spoil_cycle();
    if (might_write(ce_sampled, we_sampled)) spoil_words(a_sampled);
    if (might_read(ce_sampled, we_sampled)) read_spoiled = 1'b1;
  endtask

  // An unknown clock may or may not be an edge, so the access that the pins would start is spoiled, and so is
  // any read still on its way to DOUT.
  task automatic unknown_clock();
    logic enable, write;
    report("unknown CLK");
    enable = known(CE) ? CE : 1'bx;
    write = known(WE) ? WE : 1'bx;
    if (might_write(enable, write)) spoil_words(^A === 1'bx ? 'x : A);
    if (might_read(enable, write) || in_flight()) DOUT = 'x;
    reading_before = might_read(enable, write);
    cycle_count = cycle_count + 1;
  endtask

  always @(CLK) begin
    if (!known(CLK)) begin
      if (!clock_unknown) unknown_clock();
      clock_unknown = 1'b1;
    end else if (CLK === 1'b1 && clock_before !== 1'b1) begin
      // A rise out of an unknown level that has not been reported yet, as in a clock left undriven, counts as
      // unknown. At time zero it is the clock's first value.
      if (clock_before !== 1'b0 && !clock_unknown && $realtime > 0) unknown_clock();
      else if (clock_before === 1'b0) start_access();
      clock_unknown = 1'b0;
    end else if (CLK === 1'b0 && clock_before === 1'b1) begin
      if (shorter($realtime - edge_time, MIN_HIGH_NS)) begin
        report($sformatf("clock high for %0.3f ns, below the %0.3f ns the one-shot needs", $realtime - edge_time,
                         MIN_HIGH_NS));
        spoil_cycle();
      end
      fall_time = $realtime;
    end else begin
      clock_unknown = 1'b0;
    end
    clock_before = CLK;
  end

  // HOLD
  task automatic late_move(input string name);
    logic ce_now, we_now;
    logic [4:0] a_now;
    ce_now = name == "CE" ? 1'bx : ce_sampled;
    we_now = name == "WE" ? 1'bx : we_sampled;
    a_now = name == "A" ? 5'bx : a_sampled;
    if (ce_now === 1'b0 || (name == "DIN" && !might_write(ce_now, we_now))) return;
    report({name, " moved inside its hold time"});
    if (might_write(ce_now, we_now)) spoil_words(a_now);
    if (might_read(ce_now, we_now)) read_spoiled = 1'b1;
  endtask

  always @(CE) begin
    if ($realtime - edge_time < HOLD_NS) late_move("CE");
    moved_ce = $realtime;
  end

  always @(WE) begin
    if ($realtime - edge_time < HOLD_NS) late_move("WE");
    moved_we = $realtime;
  end

  always @(A) begin
    if ($realtime - edge_time < HOLD_NS) late_move("A");
    moved_a = $realtime;
  end

  always @(DIN) begin
    if ($realtime - edge_time < HOLD_NS) late_move("DIN");
    moved_din = $realtime;
  end

endmodule
