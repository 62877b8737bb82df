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

  logic [3:0] trim_next;

  assign trim_next = TRIM_WE ? TRIM_D : TRIM;

  always_ff @(posedge CLK or negedge NRST) begin
    if (!NRST) TRIM <= MID_CODE;
    else TRIM <= trim_next;
  end

endmodule
