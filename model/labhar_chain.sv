// Real-number model of the LABHAR chain (volts, microamps, picofarads, nanoseconds).
// We step two nodes, VRECT on the rectifier's output capacitance and VSTORE on the
// storage capacitor, with the block currents that the model bench fitted at this corner.
// The pump moves charge only while the enable comparator lets the ring run, and the LDO,
// the bias, the reset comparator and the MCU draw from VSTORE.
`timescale 1ns/1ps

module labhar_chain #(
  parameter real C_STORE_NF = 10.0,
  parameter real STEP_NS = 1.0
) (
  input  wire hold,
  input  real vhold,
  input  wire start_released,
  input  real mcu_run_ua,
  input  real mcu_reset_ua,
  output real vstore,
  output real vrect,
  output real vrail,
  output real istore_ua,
  output real charge_pc,
  output real vrect_vns,
  output real ring_ns,
  output reg  nrst,
  output reg  ring
);

  `include "labhar_chain_params.svh"

  real irect_ua, ilimit_ua, iout_ua, iin_ua, iside_ua, iload_ua, ildo_ua;

  labhar_ldo #(
    .RAIL_MID_V(RAIL_MID_V),
    .DROPOUT_V(LDO_DROPOUT_V),
    .IQ_UA(LDO_IQ_UA)
  ) ldo (
    .vstore(vstore),
    .iload_ua(iload_ua),
    .trim(4'b1000),
    .vrail(vrail),
    .istore_ua(ildo_ua)
  );

  real level_v [0:PUMP_LEVELS-1];
  real voc_v [0:PUMP_LEVELS-1];
  real rout_kohm [0:PUMP_LEVELS-1];
  real gain [0:PUMP_LEVELS-1];
  real iq_ua [0:PUMP_LEVELS-1];
  real side_v [0:SIDE_LEVELS-1];
  real side_i [0:SIDE_LEVELS-1];
  reg started;

  initial begin
    for (int k = 0; k < PUMP_LEVELS; k++) begin
      level_v[k] = pump_vrect_v(k);
      voc_v[k] = pump_voc_v(k);
      rout_kohm[k] = pump_rout_kohm(k);
      gain[k] = pump_gain(k);
      iq_ua[k] = pump_iq_ua(k);
    end
    for (int k = 0; k < SIDE_LEVELS; k++) begin
      side_v[k] = side_vstore_v(k);
      side_i[k] = side_ua(k);
    end
    started = 1'b0;
    vrect = 0.0;
    vstore = 0.0;
    ring = 1'b0;
    nrst = 1'b0;
    iload_ua = 0.0;
    istore_ua = 0.0;
    charge_pc = 0.0;
    vrect_vns = 0.0;
    ring_ns = 0.0;
  end

  always #(STEP_NS) begin
    int k;
    real share, voc, rout, pump_gain, iq;

    // state at the first step, once the testbench has set its inputs
    if (!started) begin
      started = 1'b1;
      nrst = start_released;
      vstore = hold ? vhold : 0.0;
    end

    // rectifier and limiter
    irect_ua = 1e3 * (RECT_VTH_V - vrect) / RECT_RTH_KOHM;
    ilimit_ua = vrect > LIMIT_KNEE_V ? 1e3 * (vrect - LIMIT_KNEE_V) / LIMIT_R_KOHM : 0.0;

    // enable comparator with hysteresis, and the ring's own minimum supply
    if (ring && (vrect < RING_STOP_RATIO * vstore || vrect < RING_MIN_V)) ring = 1'b0;
    else if (!ring && vrect > RING_START_RATIO * vstore && vrect >= RING_MIN_V) ring = 1'b1;

    // pump, linear in VRECT between the levels and held at the end levels
    if (ring) begin
      k = 0;
      while (k < PUMP_LEVELS - 2 && vrect > level_v[k + 1]) k++;
      share = (vrect - level_v[k]) / (level_v[k + 1] - level_v[k]);
      if (share < 0.0) share = 0.0;
      if (share > 1.0) share = 1.0;
      voc = voc_v[k] + share * (voc_v[k + 1] - voc_v[k]);
      rout = rout_kohm[k] + share * (rout_kohm[k + 1] - rout_kohm[k]);
      pump_gain = gain[k] + share * (gain[k + 1] - gain[k]);
      iq = iq_ua[k] + share * (iq_ua[k + 1] - iq_ua[k]);
      iout_ua = 1e3 * (voc - vstore) / rout;
      iin_ua = pump_gain * iout_ua + iq;
      if (iin_ua < 0.0) iin_ua = 0.0;
    end else begin
      iout_ua = -PUMP_OFF_G_US * vstore;
      iin_ua = PUMP_OFF_IN_UA;
    end

    // reset comparator
    if (nrst && vstore < RESET_FALL_V) nrst = 1'b0;
    else if (!nrst && vstore >= RESET_RISE_V) nrst = 1'b1;

    // MCU on the rail, fading below 0.1 V as in the testbenches
    iload_ua = (nrst ? mcu_run_ua : mcu_reset_ua) * $tanh(vrail / 0.05);

    // bias and reset comparator, zero at 0 V
    if (vstore <= side_v[0]) iside_ua = vstore > 0.0 ? side_i[0] * vstore / side_v[0] : 0.0;
    else begin
      k = 0;
      while (k < SIDE_LEVELS - 2 && vstore > side_v[k + 1]) k++;
      iside_ua = side_i[k] + (vstore - side_v[k]) / (side_v[k + 1] - side_v[k])
                 * (side_i[k + 1] - side_i[k]);
    end

    // node updates
    istore_ua = iout_ua - ildo_ua - iside_ua;
    charge_pc += 1e-3 * STEP_NS * istore_ua;
    vrect_vns += STEP_NS * vrect;
    if (ring) ring_ns += STEP_NS;
    vrect += 1e-3 * STEP_NS * (irect_ua - ilimit_ua - iin_ua) / RECT_C_PF;
    if (vrect < 0.0) vrect = 0.0;
    if (hold) vstore = vhold;
    else vstore += 1e-6 * STEP_NS * istore_ua / C_STORE_NF;
  end

endmodule
