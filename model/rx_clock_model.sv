// Clock path at the slicer pins: even slicers on the rising edge of CLK, odd ones on its falling edge.
module rx_clock_model
  import rx_analog_pkg::*;
(
  input  real tau_ps_i,                        // CLK rising edge after the symbol start at the transmitter
  output real even_ps_o,                       // sampling instant of an even symbol after its start
  output real odd_ps_o                         // the same for an odd symbol
);

  real ui_ps = 62.5;
  real duty_pct = 50.0;
  real insertion_ps;                           // 8 GHz source edge to CLK at the pins

  // LOADING
  task automatic load(model_params_t params);
    ui_ps = params.ui_ps;
    duty_pct = params.clock_duty_pct;
    insertion_ps = params.clock_insertion_ps;
    if (!(duty_pct >= 40.0 && duty_pct <= 60.0)) $fatal(1, "clock_duty_pct %g lies outside 40 to 60", duty_pct);
    if (!(insertion_ps > 0.0) || !is_finite(insertion_ps))
      $fatal(1, "clock_insertion_ps must be positive, not %g", insertion_ps);
  endtask

  // SAMPLING INSTANTS
  function automatic real odd_phase_ps(real tau_ps);
    return tau_ps + (duty_pct / 100.0 - 0.5) * 2.0 * ui_ps;
  endfunction

  assign even_ps_o = tau_ps_i;
  assign odd_ps_o = odd_phase_ps(tau_ps_i);

endmodule
