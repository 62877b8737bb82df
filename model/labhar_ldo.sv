// LABHAR LDO, real-number model (volts, microamps)
module labhar_ldo #(
  // rail at code 8
  parameter real RAIL_MID_V = 1.2,
  // one trim step, as STEP_FRACTION in labhar.trim
  parameter real STEP = 0.005,
  // The OTA can pull the pass gate only to about its cascode drains (0.65 V), and
  // the pass device needs 0.85 V of VSG at 31 uA at ss_cold, so the rail drops out
  // once VSTORE falls below about 1.5 V.
  parameter real DROPOUT_V = 0.3,
  // 1 uA divider, 90 nA OTA tail and the 0.65 tail copy of the slew sense branch
  parameter real IQ_UA = 1.15
) (
  input  real vstore,
  input  real iload_ua,
  input  wire [3:0] trim,
  output real vrail,
  output real istore_ua
);

  real vrail_set;
  real vrail_max;

  // Each code above 8 leaves one more unit in the divider's top leg and lifts
  // the rail by about one step. The chain model runs code 8 only, where this
  // form gives RAIL_MID_V exactly.
  assign vrail_set = RAIL_MID_V / (1.0 - STEP * ($itor(trim) - 8.0));

  // dropout
  assign vrail_max = (vstore > DROPOUT_V) ? vstore - DROPOUT_V : 0.0;
  assign vrail = (vrail_set < vrail_max) ? vrail_set : vrail_max;

  assign istore_ua = iload_ua + IQ_UA;

endmodule
