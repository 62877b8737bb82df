// Real-number model of the LABHAR chain (volts, microamps, picofarads, nanoseconds).
// We step two nodes, VRECT on the rectifier's output capacitance and VSTORE on the
// storage capacitor, with the block currents that the model bench fitted at this corner.
// The pump moves charge only while the enable comparator lets the ring run, from a table
// over VRECT and VSTORE, and the LDO, the bias, the reset comparator, the enable's own
// divider and the MCU draw from VSTORE.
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
  output int  ring_starts,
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
  real ratio [0:PUMP_RATIOS-1];
  real out_ua [0:PUMP_LEVELS*PUMP_RATIOS-1];
  real in_ua [0:PUMP_LEVELS*PUMP_RATIOS-1];
  real side_v [0:SIDE_LEVELS-1];
  real side_i [0:SIDE_LEVELS-1];
  reg started;

  // v00 at (k, j), v01 at (k, j + 1), v10 at (k + 1, j) and v11 at (k + 1, j + 1)
  function automatic real bilinear(input real v00, input real v01, input real v10, input real v11,
                                   input real share, input real part);
    real low, high;
    low = v00 + part * (v01 - v00);
    high = v10 + part * (v11 - v10);
    return low + share * (high - low);
  endfunction

  initial begin
    for (int k = 0; k < PUMP_LEVELS; k++) level_v[k] = pump_vrect_v(k);
    for (int j = 0; j < PUMP_RATIOS; j++) ratio[j] = pump_ratio(j);
    for (int k = 0; k < PUMP_LEVELS * PUMP_RATIOS; k++) begin
      out_ua[k] = pump_iout_ua(k);
      in_ua[k] = pump_iin_ua(k);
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
    ring_starts = 0;
  end

  always #(STEP_NS) begin
    int k, j, base;
    real level, store_ratio, share, part;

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
    else if (!ring && vrect > RING_START_RATIO * vstore && vrect >= RING_MIN_V) begin
      ring = 1'b1;
      ring_starts++;
    end

    // Pump, bilinear in VRECT and VSTORE / VRECT between the characterised points.
    // Outside the grid both are clamped to its edges, so no figure is extrapolated.
    if (ring) begin
      level = vrect < level_v[0] ? level_v[0] : vrect;
      if (level > level_v[PUMP_LEVELS - 1]) level = level_v[PUMP_LEVELS - 1];
      k = 0;
      while (k < PUMP_LEVELS - 2 && level > level_v[k + 1]) k++;
      share = (level - level_v[k]) / (level_v[k + 1] - level_v[k]);
      store_ratio = vstore / level;
      if (store_ratio < ratio[0]) store_ratio = ratio[0];
      if (store_ratio > ratio[PUMP_RATIOS - 1]) store_ratio = ratio[PUMP_RATIOS - 1];
      j = 0;
      while (j < PUMP_RATIOS - 2 && store_ratio > ratio[j + 1]) j++;
      part = (store_ratio - ratio[j]) / (ratio[j + 1] - ratio[j]);
      base = k * PUMP_RATIOS + j;
      iout_ua = bilinear(out_ua[base], out_ua[base + 1], out_ua[base + PUMP_RATIOS],
                         out_ua[base + PUMP_RATIOS + 1], share, part);
      iin_ua = bilinear(in_ua[base], in_ua[base + 1], in_ua[base + PUMP_RATIOS],
                        in_ua[base + PUMP_RATIOS + 1], share, part);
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

    // node updates, with the enable's storage divider always on VSTORE
    istore_ua = iout_ua - DIVIDER_G_US * vstore - ildo_ua - iside_ua;
    charge_pc += 1e-3 * STEP_NS * istore_ua;
    vrect_vns += STEP_NS * vrect;
    if (ring) ring_ns += STEP_NS;
    vrect += 1e-3 * STEP_NS * (irect_ua - ilimit_ua - iin_ua) / RECT_C_PF;
    if (vrect < 0.0) vrect = 0.0;
    if (hold) vstore = vhold;
    else vstore += 1e-6 * STEP_NS * istore_ua / C_STORE_NF;
  end

endmodule
