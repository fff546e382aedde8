// Behavioural model of the dill-tank oscillator, its bank and its divide-by-8.

`include "constants.vams"
`include "disciplines.vams"

module dill_tank_vco(lo_p, lo_n, div8, vddc, vddd, vss, vctrl, en, code3, code2, code1, code0);
    inout lo_p, lo_n, div8;
    inout vddc, vddd, vss, vctrl, en, code3, code2, code1, code0;
    electrical lo_p, lo_n, div8, vddc, vddd, vss, vctrl, en, code3, code2, code1, code0;
    electrical phase;

    // TANK
    parameter real inductance = 5e-9;           // per side
    parameter real series_r = 7.54;             // per side, Q of 10 at 2.4 GHz
    parameter real c_code0 = 776e-15;           // per side at code 0, VCTRL 0.6 V, VDDC 0.6 V, 27 C, unaveraged signal
    parameter real c_bit0 = 16.6e-15;
    parameter real c_bit1 = 33.3e-15;
    parameter real c_bit2 = 67.9e-15;
    parameter real c_bit3 = 139e-15;

    // VARACTOR C-V: STEEP STEP AND SLOW SHOULDER
    parameter real c_control = 78e-15;          // per side
    parameter real control_center = 0.61;
    parameter real control_width = 0.24;
    parameter real c_control2 = 0;
    parameter real control_center2 = 0.8;
    parameter real control_width2 = 0.4;
    parameter real control_swing = 0;           // V at the varactor at 2.4 GHz, growing as frequency squared

    // TEMPERATURE, ABOUT 27 C
    parameter real c_temp0 = 0;                 // F/K at mid control
    parameter real c_temp1 = 0;                 // F/(K V), its change with control

    // LARGE SIGNAL
    // The oscillating tank carries less capacitance than the unaveraged-signal one. The lack grows with each
    // bank unit switched on and with the core rail.
    parameter real c_large0 = 0;                // at code 0 and VDDC 0.6 V
    parameter real c_large_unit = 0;            // for each unit switched on
    parameter real c_large1 = 0;                // F/V of VDDC

    // OUTPUTS
    parameter real amplitude = 0.28;            // per side, peak
    parameter real logic_width = 0.02;          // V, smoothing of the logic thresholds
    parameter real edge_share = 0.02;           // DIV8 edge as a share of its phase

    real b3, b2, b1, b0, on, control, warm, capacitance, w0sq, frequency;
    real bank, middle, unaveraged, swing, level, weight, averaged, weights;
    integer k;

    analog begin
        // CODE AND ENABLE
        b3 = 0.5 * (1 + tanh((V(code3, vss) - 0.5 * V(vddd, vss)) / logic_width));
        b2 = 0.5 * (1 + tanh((V(code2, vss) - 0.5 * V(vddd, vss)) / logic_width));
        b1 = 0.5 * (1 + tanh((V(code1, vss) - 0.5 * V(vddd, vss)) / logic_width));
        b0 = 0.5 * (1 + tanh((V(code0, vss) - 0.5 * V(vddd, vss)) / logic_width));
        on = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vddd, vss)) / logic_width));

        // TANK CAPACITANCE PER SIDE
        control = V(vctrl, vss) - 0.6;
        warm = $temperature - 300.15;
        bank = c_code0 + c_bit3 * b3 + c_bit2 * b2 + c_bit1 * b1 + c_bit0 * b0;
        middle = c_control * tanh((0.6 - control_center) / control_width)
               + c_control2 * tanh((0.6 - control_center2) / control_width2);
        unaveraged = bank + c_control * tanh((V(vctrl, vss) - control_center) / control_width)
              + c_control2 * tanh((V(vctrl, vss) - control_center2) / control_width2) - middle;

        // C-V averaged over the swing with weight sin^2 of the phase, sixteen phases
        swing = control_swing * max(1 / (inductance * unaveraged) - pow(series_r / inductance, 2), 0)
              / pow(2 * `M_PI * 2.4e9, 2);
        averaged = 0;
        weights = 0;
        for (k = 0; k < 16; k = k + 1) begin
            level = V(vctrl, vss) + swing * cos(2 * `M_PI * k / 16);
            weight = pow(sin(2 * `M_PI * k / 16), 2);
            averaged = averaged + weight * (c_control * tanh((level - control_center) / control_width)
                                          + c_control2 * tanh((level - control_center2) / control_width2));
            weights = weights + weight;
        end

        capacitance = bank + averaged / weights - middle
                    + warm * (c_temp0 + c_temp1 * control)
                    - c_large0 - c_large_unit * (b0 + 2 * b1 + 4 * b2 + 8 * b3)
                    - c_large1 * (V(vddc, vss) - 0.6);

        // FREQUENCY OF THE LOSSY TANK
        w0sq = 1 / (inductance * capacitance) - pow(series_r / inductance, 2);
        frequency = sqrt(max(w0sq, 0)) / (2 * `M_PI);

        // PHASE
        // A 1 nF capacitor charged by frequency x 1 nA counts cycles in volts. The 1 fS leak gives the
        // operating point a solution and costs under 1e-11 of the frequency.
        I(phase) <+ 1e-9 * ddt(V(phase)) - 1e-9 * on * frequency + 1e-15 * V(phase);

        // OUTPUTS
        V(lo_p, vss) <+ V(vddc, vss) + on * amplitude * cos(2 * `M_PI * V(phase));
        V(lo_n, vss) <+ V(vddc, vss) - on * amplitude * cos(2 * `M_PI * V(phase));
        V(div8, vss) <+ on * V(vddd, vss) * 0.5 * (1 + tanh(sin(2 * `M_PI * V(phase) / 8) / edge_share));
    end
endmodule
