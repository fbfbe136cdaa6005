// ----------------------------------------------------------------------------
// liatrio.va  behavioural model of the x3 LO macro
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module liatrio(VDD, VDDD, VSS, VREF, IREF, VCTRL, EN, BAND2, BAND1, BAND0,
               LO_P, LO_N, W0);

inout VDD, VDDD, VSS, VREF, IREF, VCTRL, EN, BAND2, BAND1, BAND0;
inout LO_P, LO_N, W0;
electrical VDD, VDDD, VSS, VREF, IREF, VCTRL, EN, BAND2, BAND1, BAND0;
electrical LO_P, LO_N, W0;

// phase in cycles of W0, envelope from 0 to 1
electrical phase, envelope;

// ---------------------------------------------------------------- parameters
// logic inputs
parameter real logic_width            =  20e-3    from (0:inf);  // V
parameter real supply_minimum         =  1.0;                    // V

// tuning current
parameter real converter_gain         =  58.4e-6;                // A/V
parameter real converter_threshold    =  0.312;                  // V
parameter real converter_knee         =  0.0589   from (0:inf);  // V
parameter real limit_current          =  22.1e-6  from (0:inf);  // A
parameter real limit_order            =  4.16     from (0:inf);
parameter real offset_current         =  18.54e-6;               // A
parameter real current_line           =  0;                      // 1/V
parameter real supply_reference       =  1.2;                    // V

// core supply
parameter real core_reference_voltage =  0.9;                    // V
parameter real core_line              =  0.0064;                 // V/V

// ring and band bank
parameter real band_weight1           =  2.0;
parameter real band_weight2           =  4.0;
parameter real band_unit              =  0.183;
parameter real ring_frequency0        =  839e6;                  // Hz
parameter real ring_slope             =  18.0e12;                // Hz/A
parameter real ring_curvature         = -0.037e18;               // Hz/A^2
parameter real core_gain              =  1.5;                    // 1/V
parameter real core_fit_voltage       =  0.9;                    // V

// tank pulling
parameter real pull                   =  119e6;                  // Hz
parameter real pull_slope             = -0.011e6;                // 1/A
parameter real tank_frequency         =  916e6    from (0:inf);  // Hz
parameter real tank_q                 =  3.0;

// start-up
parameter real startup_time           =  40e-9    from (0:inf);  // s

// x3 amplitude
parameter real amplitude_peak         =  0.30;                   // V
parameter real amplitude_slope        =  0;                      // 1/A
parameter real amplitude_current      =  30e-6;                  // A
parameter real amplitude_q            =  2.0;
parameter real amplitude_frequency    =  950e6    from (0:inf);  // Hz

// spurs
(* type = "instance" *)
parameter real imbalance              =  0;                      // fF
parameter real imbalance_reference    =  2        from (0:inf);  // fF
parameter real spur2_dbc              = -40;                     // dBc
parameter real spur4_dbc              = -45;                     // dBc

// outputs
parameter real lo_common              =  0.85;                   // V
parameter real output_resistance      =  10       from (0:inf);  // ohm
parameter real w0_sharpness           =  10       from (0:inf);

// pin loads
parameter real iref_resistance        =  60e3     from (0:inf);  // ohm
parameter real supply_current         =  1.75e-3;                // A
parameter real digital_current        =  0.24e-3;                // A
parameter real standby_current        =  1e-6;                   // A

// ---------------------------------------------------------------- functions
// ln(1 + exp(x)) in a form that cannot overflow
analog function real softplus;
    input x;
    real x;
    softplus = max(x, 0) + ln(1 + exp(-abs(x)));
endfunction

analog function real logic_level;
    input voltage, threshold, width;
    real voltage, threshold, width;
    logic_level = 0.5 * (1 + tanh((voltage - threshold) / width));
endfunction

// ---------------------------------------------------------------- equations
real supply, enable, powered, bit0, bit1, bit2;
real control, drive, converter;
real band, free_frequency;
real pull_strength, detuning, residual, slope;
real w0_frequency;
real differential, square;

// operating-point outputs, read in ngspice as @instance[name]
(* desc = "tuning current",            units = "A"  *) real tuning_current;
(* desc = "core supply",               units = "V"  *) real core_voltage;
(* desc = "x3 frequency",              units = "Hz" *) real lo_frequency;
(* desc = "x3 differential amplitude", units = "V"  *) real amplitude;
(* desc = "spur at 2 f0 over x3",      units = ""   *) real spur2;
(* desc = "spur at 4 f0 over x3",      units = ""   *) real spur4;
integer step;

analog begin
    // logic levels
    supply  = V(VDD, VSS);
    enable  = logic_level(V(EN, VSS), supply / 2, logic_width);
    bit0    = logic_level(V(BAND0, VSS), supply / 2, logic_width);
    bit1    = logic_level(V(BAND1, VSS), supply / 2, logic_width);
    bit2    = logic_level(V(BAND2, VSS), supply / 2, logic_width);
    powered = logic_level(supply, supply_minimum, logic_width);

    // tuning current
    control   = V(VCTRL, VSS);
    drive     = converter_gain * converter_knee
                * softplus((control - converter_threshold) / converter_knee);
    converter = drive / pow(1 + pow(drive / limit_current, limit_order),
                            1 / limit_order);
    tuning_current = (offset_current + converter)
                     * (1 + current_line * (supply - supply_reference));

    // core supply
    core_voltage = core_reference_voltage
                   + core_line * (supply - supply_reference);

    // band capacitance
    band = bit0 + band_weight1 * bit1 + band_weight2 * bit2;

    // free-running x3 frequency
    free_frequency = (ring_frequency0 + ring_slope * tuning_current
                      + ring_curvature * tuning_current * tuning_current)
                     / (1 + band_unit * band)
                     * (1 + core_gain * (core_voltage - core_fit_voltage));

    // tank pulling
    // Newton from the free-running frequency. The slope is held above 0.2 so
    // that a fit with a steep tank cannot throw a step past the root.
    pull_strength = pull * (1 + pull_slope * tuning_current);
    lo_frequency  = free_frequency;
    for (step = 0; step < 8; step = step + 1) begin
        detuning = 2 * tank_q * (lo_frequency - tank_frequency) / tank_frequency;
        residual = lo_frequency - free_frequency
                   + pull_strength * detuning / (1 + detuning * detuning);
        slope    = 1 + pull_strength * (2 * tank_q / tank_frequency)
                   * (1 - detuning * detuning)
                   / ((1 + detuning * detuning) * (1 + detuning * detuning));
        slope    = max(slope, 0.2);
        lo_frequency = lo_frequency - residual / slope;
    end
    w0_frequency = lo_frequency / 3;

    // phase
    // The operating point holds the phase at zero, because the integrator has
    // no DC solution. ngspice leaves analysis("static") false during the
    // operating point of a transient, so time zero is tested as well.
    if (analysis("static") || $abstime <= 0)
        I(phase) <+ V(phase);
    else
        I(phase) <+ ddt(V(phase)) - w0_frequency;

    // start-up and enable
    I(envelope) <+ startup_time * ddt(V(envelope)) + V(envelope)
                   - enable * powered;

    // x3 amplitude
    amplitude = amplitude_peak
                * (1 + amplitude_slope * (tuning_current - amplitude_current))
                / sqrt(1 + pow(2 * amplitude_q
                               * (lo_frequency - amplitude_frequency)
                               / amplitude_frequency, 2));

    // spurs
    spur2 = pow(10, spur2_dbc / 20) * imbalance / imbalance_reference;
    spur4 = pow(10, spur4_dbc / 20) * imbalance / imbalance_reference;

    // outputs
    differential = V(envelope) * amplitude
                   * (sin(2 * `M_PI * 3 * V(phase))
                      + spur2 * sin(2 * `M_PI * 2 * V(phase))
                      + spur4 * sin(2 * `M_PI * 4 * V(phase)));
    square = V(envelope) * V(VDDD, VSS) / 2
             * (1 + tanh(w0_sharpness * sin(2 * `M_PI * V(phase))));

    I(LO_P, VSS) <+ (V(LO_P, VSS) - (lo_common + differential / 2)) / output_resistance;
    I(LO_N, VSS) <+ (V(LO_N, VSS) - (lo_common - differential / 2)) / output_resistance;
    I(W0, VSS)   <+ (V(W0, VSS) - square) / output_resistance;

    // pin loads
    I(IREF, VSS) <+ V(IREF, VSS) / iref_resistance;
    I(VDD, VSS)  <+ supply_current * V(envelope) + standby_current;
    I(VDDD, VSS) <+ digital_current * V(envelope) + standby_current;
end

endmodule
