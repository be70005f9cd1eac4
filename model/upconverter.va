// ----------------------------------------------------------------------------
// upconverter.va   Behavioural model of the up-converter macro
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module upconverter(vdd, vss, en, code5, code4, code3, code2, code1, code0, lo, ifp, ifn, outp, outn);
    inout vdd, vss, en, code5, code4, code3, code2, code1, code0, lo, ifp, ifn, outp, outn;
    electrical vdd, vss, en, code5, code4, code3, code2, code1, code0, lo, ifp, ifn, outp, outn;

    // ------------------------------------------------------------------------
    // Parameters, one set a corner from the block runs
    // ------------------------------------------------------------------------

    // supply and logic pins
    parameter real supply_current_active  = 16e-3  from (0:inf);
    parameter real supply_current_standby = 20e-9  from [0:inf);
    parameter real logic_transition_width = 0.05   from (0:inf);

    // LO input and quad switching
    parameter real lo_input_resistance    = 50     from (0:inf);
    parameter real lo_input_capacitance   = 0      from [0:inf);
    parameter real lo_switching_voltage   = 0.01   from (0:inf);
    parameter real lo_frequency           = 826e6  from (0:inf);
    parameter real lo_nominal_amplitude   = 0.1    from (0:inf);

    // IF input
    parameter real if_input_resistance    = 50     from (0:inf);
    parameter real if_input_capacitance   = 0      from [0:inf);
    parameter real if_common_mode         = 0.9;

    // Gilbert core into the output stage input
    parameter real core_conversion_gain   = 4.7    from (0:inf);
    parameter real switching_fundamental  = 1.2732 from (0:inf);
    parameter real if_linear_range        = 0.3    from (0:inf);
    parameter real if_limiter_smoothness  = 1      from (0:inf);

    // leakage map at the core output, input-referred in-phase axis
    parameter real offset_voltage         = 0;
    parameter real dac_step_voltage       = 0.27e-3;
    parameter real leakage_quadrature     = 0;

    // output stage, differential Thevenin at each pin pair
    parameter real stage_gain             = 0.9    from (0:inf);
    parameter real stage_output_limit     = 0.5    from (0:inf);
    parameter real stage_limiter_smoothness = 1    from (0:inf);
    parameter real output_resistance      = 50     from (0:inf);
    parameter real output_common_mode     = 0.8;

    real supply, threshold, enabled, code;
    real switching, quadrature_reference, if_drive, core_voltage, thevenin;

    // x / (1 + |x / limit|^(2 smoothness))^(1 / (2 smoothness))
    analog function real limited;
        input x, limit, smoothness;
        real x, limit, smoothness;
        limited = x / pow(1 + pow(abs(x / limit), 2 * smoothness), 1 / (2 * smoothness));
    endfunction

    analog begin
        // logic pins against half the supply
        supply    = V(vdd, vss);
        threshold = 0.5 * supply;
        enabled   = 0.5 * (1 + tanh((V(en, vss) - threshold) / logic_transition_width));
        code = - 32 * 0.5 * (1 + tanh((V(code5, vss) - threshold) / logic_transition_width))
               + 16 * 0.5 * (1 + tanh((V(code4, vss) - threshold) / logic_transition_width))
               +  8 * 0.5 * (1 + tanh((V(code3, vss) - threshold) / logic_transition_width))
               +  4 * 0.5 * (1 + tanh((V(code2, vss) - threshold) / logic_transition_width))
               +  2 * 0.5 * (1 + tanh((V(code1, vss) - threshold) / logic_transition_width))
               +  1 * 0.5 * (1 + tanh((V(code0, vss) - threshold) / logic_transition_width));

        // supply current
        I(vdd, vss) <+ supply_current_standby + enabled * (supply_current_active - supply_current_standby);

        // LO termination
        I(lo, vss) <+ V(lo, vss) / lo_input_resistance + lo_input_capacitance * ddt(V(lo, vss));

        // IF termination to its common mode
        I(ifp, vss) <+ (V(ifp, vss) - enabled * if_common_mode) / if_input_resistance
                       + if_input_capacitance * ddt(V(ifp, vss));
        I(ifn, vss) <+ (V(ifn, vss) - enabled * if_common_mode) / if_input_resistance
                       + if_input_capacitance * ddt(V(ifn, vss));

        // quad commutation and its 90 degree reference
        switching = tanh(V(lo, vss) / lo_switching_voltage);
        quadrature_reference = ddt(V(lo, vss)) / (2 * `M_PI * lo_frequency * lo_nominal_amplitude);

        // The factor 2 / switching_fundamental makes the upper sideband of an IF tone
        // core_conversion_gain times the tone, and a DC input leaks at twice that.
        if_drive = V(ifp, ifn) + offset_voltage + code * dac_step_voltage;
        core_voltage = enabled * (2 * core_conversion_gain / switching_fundamental
                                  * limited(if_drive, if_linear_range, if_limiter_smoothness) * switching
                                  + leakage_quadrature * quadrature_reference);

        // output stage and back-termination
        thevenin = enabled * stage_gain * limited(core_voltage, stage_output_limit, stage_limiter_smoothness);
        I(outp, vss) <+ (V(outp, vss) - enabled * output_common_mode - 0.5 * thevenin) / output_resistance;
        I(outn, vss) <+ (V(outn, vss) - enabled * output_common_mode + 0.5 * thevenin) / output_resistance;
    end
endmodule
