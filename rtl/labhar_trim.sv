// The trim register holds the LDO's 4-bit divider tap on VRAIL. An asserted NRST
// sets it to mid code (1000) at once, whatever the clock does. After release, a
// rising CLK edge with TRIM_WE high loads TRIM_D, and otherwise every flop loads
// its own output. A release near an edge therefore finds 1000 on both the reset
// and the data side of each flop, so a missed recovery time cannot change the code.
module labhar_trim (
  input  logic       CLK,
  input  logic       NRST,
  input  logic       TRIM_WE,
  input  logic [3:0] TRIM_D,
  output logic [3:0] TRIM
);

  localparam logic [3:0] MID_CODE = 4'b1000;

  // The MCU leaves TRIM_WE and TRIM_D undefined while it is held in reset, so
  // both are gated with NRST and the data side sees 0. Synthesis folds the
  // data gate into the enable, which already implies NRST. CLK is not gated,
  // because the asynchronous reset holds every flop and a gated clock would
  // put an edge on the release itself.
  logic       write_enable;
  logic [3:0] write_data;
  logic [3:0] trim_next;

  assign write_enable = TRIM_WE & NRST;
  assign write_data = TRIM_D & {4{NRST}};
  assign trim_next = write_enable ? write_data : TRIM;

  always_ff @(posedge CLK or negedge NRST) begin
    if (!NRST) TRIM <= MID_CODE;
    else TRIM <= trim_next;
  end

endmodule
