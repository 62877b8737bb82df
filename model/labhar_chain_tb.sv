// Chain model runs: +mode=hold (net charging current at +vhold) or +mode=charge (from 0 V)
`timescale 1ns/1ps

module labhar_chain_tb;

  // The MCU is held in reset with its clocks stopped until NRST rises, so it
  // draws only its leakage then. We take 2 uA, the figure of the charge testbench.
  localparam real MCU_RUN_UA = 10.0;
  localparam real MCU_RESET_UA = 2.0;
  localparam real HOLD_SETTLE_US = 20.0;
  localparam real HOLD_AVERAGE_US = 50.0;
  localparam real CHARGE_LIMIT_US = 20000.0;
  localparam real TRACE_US = 10.0;

  reg hold;
  reg start_released;
  real vhold;
  real vstore, vrect, vrail, istore_ua;
  wire nrst, ring;

  labhar_chain chain (
    .hold(hold),
    .vhold(vhold),
    .start_released(start_released),
    .mcu_run_ua(MCU_RUN_UA),
    .mcu_reset_ua(MCU_RESET_UA),
    .vstore(vstore),
    .vrect(vrect),
    .vrail(vrail),
    .istore_ua(istore_ua),
    .nrst(nrst),
    .ring(ring)
  );

  string mode;
  real charge_start, vrect_start, ring_start;
  integer trace;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "charge";
    if (!$value$plusargs("vhold=%f", vhold)) vhold = 2.0;
    hold = (mode == "hold");
    start_released = hold;

    if (mode == "hold") begin
      #(HOLD_SETTLE_US * 1e3);
      charge_start = chain.charge_pc;
      vrect_start = chain.vrect_vns;
      ring_start = chain.ring_ns;
      #(HOLD_AVERAGE_US * 1e3);
      if (nrst !== 1'b1) $fatal(1, "the reset asserted while the storage node was held");
      $display("vrect_v = %.5f", (chain.vrect_vns - vrect_start) / (HOLD_AVERAGE_US * 1e3));
      $display("ring_duty = %.4f", (chain.ring_ns - ring_start) / (HOLD_AVERAGE_US * 1e3));
      $display("i_store_ua = %.5f", (chain.charge_pc - charge_start) / HOLD_AVERAGE_US);
      $finish;
    end else if (mode == "charge") begin
      trace = $fopen("charge.csv", "w");
      $fdisplay(trace, "t_us,vstore_v,vrect_v,vrail_v,nrst,ring");
      fork
        forever begin
          $fdisplay(trace, "%.3f,%.5f,%.5f,%.5f,%0d,%0d", $realtime / 1e3, vstore, vrect, vrail,
                    nrst, ring);
          #(TRACE_US * 1e3);
        end
        begin
          fork
            @(posedge nrst);
            #(CHARGE_LIMIT_US * 1e3);
          join_any
          $fdisplay(trace, "%.3f,%.5f,%.5f,%.5f,%0d,%0d", $realtime / 1e3, vstore, vrect, vrail,
                    nrst, ring);
          $fclose(trace);
          $display("released = %0d", nrst);
          $display("vstore_v = %.5f", vstore);
          $display("t_end_us = %.3f", $realtime / 1e3);
          if (nrst) $display("t_release_us = %.3f", $realtime / 1e3);
          $finish;
        end
      join
    end else begin
      $fatal(1, "unknown mode %s", mode);
    end
  end

endmodule
