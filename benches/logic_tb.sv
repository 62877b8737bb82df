// Self-checking bench of the trim register driving the LDO model
`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD_NS = 10.0;
  localparam real RAIL_MID_V = 1.2;
  localparam real STEP = 0.005;
  localparam real RAIL_TOLERANCE_V = 1e-6;
  localparam logic [3:0] MID_CODE = 4'b1000;

  logic       clk;
  logic       nrst;
  logic       trim_we;
  logic [3:0] trim_d;
  wire  [3:0] trim;

  real vrail;
  real istore_ua;

  integer failures = 0;
  integer checks = 0;
  logic reset_seen = 1'b0;

  labhar_trim dut (
    .CLK(clk), .NRST(nrst), .TRIM_WE(trim_we), .TRIM_D(trim_d), .TRIM(trim)
  );

  labhar_ldo ldo (
    .vstore(2.5), .iload_ua(10.0), .trim(trim), .vrail(vrail), .istore_ua(istore_ua)
  );

  // checks
  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ps: %s", $time, what);
  endtask

  task automatic expect_code(input logic [3:0] code, input string what);
    real expected_v;
    checks++;
    if (trim !== code) begin
      fail($sformatf("%s: TRIM is %b, expected %b", what, trim, code));
      return;
    end
    expected_v = RAIL_MID_V / (1.0 - STEP * ($itor(code) - 8.0));
    if (vrail < expected_v - RAIL_TOLERANCE_V || vrail > expected_v + RAIL_TOLERANCE_V)
      fail($sformatf("%s: rail %.6f V at code %0d, expected %.6f V", what, vrail, code, expected_v));
  endtask

  // Once reset has been asserted, TRIM must never be unknown again.
  always @(trim)
    if (reset_seen && $isunknown(trim)) fail($sformatf("TRIM unknown (%b)", trim));

  // clock
  task automatic clock_cycles(input integer count);
    repeat (count) begin
      #(PERIOD_NS / 2) clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
    end
  endtask

  // One write: data and enable set half a period ahead of the rising edge.
  task automatic write_code(input logic [3:0] code);
    trim_d = code;
    trim_we = 1'b1;
    clock_cycles(1);
    trim_we = 1'b0;
    trim_d = ~code;
    expect_code(code, $sformatf("write of %b", code));
  endtask

  task automatic rail_step(input logic [3:0] low, input logic [3:0] high);
    real low_v;
    write_code(low);
    low_v = vrail;
    write_code(high);
    checks++;
    if (vrail / low_v < 1.0 + 0.9 * STEP * (high - low) || vrail / low_v > 1.0 + 1.2 * STEP * (high - low))
      fail($sformatf("rail moved from %.6f to %.6f V for codes %0d to %0d", low_v, vrail, low, high));
  endtask

  // In reset the gated write inputs must be 0 and every flop's D input
  // defined. The routed netlist keeps no RTL names inside the register, so
  // the gate run reads the flops' D pins, listed by logic.py as FLOP_INPUTS.
`ifdef GATE_LEVEL
`include "flop_inputs.svh"
`endif
  task automatic expect_gated(input string what);
    checks++;
`ifdef GATE_LEVEL
    if ((^`FLOP_INPUTS) === 1'bx)
      fail($sformatf("%s: flop D inputs are %b", what, `FLOP_INPUTS));
`else
    if (dut.write_enable !== 1'b0 || dut.write_data !== 4'b0000 || $isunknown(dut.trim_next))
      fail($sformatf("%s: gated enable is %b, data %b, next code %b", what, dut.write_enable,
                     dut.write_data, dut.trim_next));
`endif
    expect_code(MID_CODE, what);
  endtask

  // MCU in reset with its outputs at level (z or x), clock included
  task automatic inputs_in_reset(input logic level);
    trim_we = level;
    trim_d = {4{level}};
    clk = level;
    #(PERIOD_NS) expect_gated($sformatf("inputs at %b in reset", level));
    trim_we = 1'b1;
    trim_d = 4'b0111;
    #(PERIOD_NS / 2) trim_we = level;
    trim_d = {4{level}};
    #(PERIOD_NS / 2) expect_gated($sformatf("inputs from a write to %b in reset", level));
  endtask

  // Release NRST offset_ps from a rising edge (negative: ahead of it) with TRIM_WE low.
  task automatic release_near_edge(input integer offset_ps);
    nrst = 1'b0;
    trim_we = 1'b0;
    trim_d = 4'b0101;
    clk = 1'b0;
    #(PERIOD_NS / 2);
    fork
      begin
        #(PERIOD_NS / 2) clk = 1'b1;
        #(PERIOD_NS / 2) clk = 1'b0;
      end
      begin
        #(PERIOD_NS / 2 + offset_ps / 1000.0) nrst = 1'b1;
      end
    join
    expect_code(MID_CODE, $sformatf("release %0d ps from the edge", offset_ps));
    clock_cycles(3);
    expect_code(MID_CODE, $sformatf("three edges after a release %0d ps from the edge", offset_ps));
  endtask

  // release offsets from the rising edge in ps
  integer offset_values[7] = '{-200, -20, -1, 0, 1, 20, 200};

  initial begin
    // power-up, every input unknown
    clk = 1'bx;
    nrst = 1'bx;
    trim_we = 1'bx;
    trim_d = 4'bx;
    #(PERIOD_NS);

    // reset with the clock running and the other inputs still unknown
    nrst = 1'b0;
    #1 reset_seen = 1'b1;
    expect_code(MID_CODE, "reset from power-up");
    clk = 1'b0;
    clock_cycles(3);
    expect_code(MID_CODE, "reset held against unknown data");
    checks++;
    if (vrail != RAIL_MID_V) fail($sformatf("mid-code rail is %.6f V", vrail));

    // release clear of the clock
    trim_we = 1'b0;
    trim_d = 4'b0011;
    #(PERIOD_NS / 4) nrst = 1'b1;
    clock_cycles(4);
    expect_code(MID_CODE, "after release with TRIM_WE low");

    // writes, low then high and high then low
    rail_step(4'd3, 4'd12);
    write_code(4'd15);
    write_code(4'd0);
    rail_step(4'd7, 4'd9);
    write_code(4'd10);
    write_code(4'd5);
    for (integer code = 0; code < 16; code++) write_code(code[3:0]);

    // writes with TRIM_WE low
    write_code(4'd6);
    for (integer cycle = 0; cycle < 8; cycle++) begin
      trim_d = 4'(cycle * 5 + 1);
      clock_cycles(1);
    end
    expect_code(4'd6, "TRIM_D changes with TRIM_WE low");

    // reset in the middle of use, between edges
    write_code(4'd13);
    #(PERIOD_NS / 4) nrst = 1'b0;
    #1 expect_code(MID_CODE, "asynchronous reset between edges");
    trim_d = 4'd2;
    trim_we = 1'b1;
    clock_cycles(2);
    expect_code(MID_CODE, "reset held against a write");
    trim_we = 1'b0;
    #(PERIOD_NS / 4) nrst = 1'b1;
    clock_cycles(2);
    expect_code(MID_CODE, "after the second release");
    write_code(4'd11);

    // MCU in reset with floating then unknown outputs, clock running then
    // stopped, and a release once it drives TRIM_WE low
    write_code(4'd4);
    #(PERIOD_NS / 4) nrst = 1'b0;
    inputs_in_reset(1'bz);
    inputs_in_reset(1'bx);
    trim_we = 1'bx;
    trim_d = 4'bz;
    clk = 1'b0;
    clock_cycles(3);
    expect_gated("unknown inputs with the clock running in reset");
    trim_we = 1'b0;
    trim_d = 4'b0110;
    clock_cycles(1);
    #(PERIOD_NS / 4) nrst = 1'b1;
    clock_cycles(3);
    expect_code(MID_CODE, "release with TRIM_WE low after floating inputs");
    write_code(4'd9);

    // release near a rising edge, within the flop's recovery and removal window
    foreach (offset_values[i]) release_near_edge(offset_values[i]);
    write_code(4'd1);
    expect_code(4'd1, "write after the releases near an edge");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("logic bench done");
    $finish;
  end

endmodule
