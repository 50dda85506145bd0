// Behavioural DCO for the loop model
`include "disciplines.vams"
`include "constants.vams"

module dco_phase(vreg, vss, en, bias, range2, range1, range0, band3, band2, band1, band0,
                 fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0, out);
    inout vreg, vss, out;
    input en, bias, range2, range1, range0, band3, band2, band1, band0;
    input fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    electrical vreg, vss, out, en, bias, range2, range1, range0, band3, band2, band1, band0;
    electrical fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    electrical cycles;

    // tuning law: the period is linear in the band capacitance and in each fine bit's own measured
    // weight, and each range code scales the frequency by its own measured factor
    parameter real t_base = 1.8e-9;
    parameter real t_band = -68e-12;
    parameter real t_fine0 = -0.93e-12;
    parameter real t_fine1 = -1.86e-12;
    parameter real t_fine2 = -3.72e-12;
    parameter real t_fine3 = -7.44e-12;
    parameter real t_fine4 = -14.88e-12;
    parameter real t_fine5 = -29.76e-12;
    parameter real t_fine6 = -59.52e-12;
    parameter real t_fine7 = -119.04e-12;
    parameter real range_factor0 = 1;
    parameter real range_factor1 = 1;
    parameter real range_factor2 = 1;
    parameter real range_factor3 = 1;
    parameter real range_factor4 = 1;
    parameter real range_factor5 = 1;
    parameter real range_factor6 = 1;
    parameter real range_factor7 = 1;
    parameter real k_vreg = 0;
    parameter real vreg_ref = 1.5;
    parameter real i_per_hz = 1.4e-12;
    parameter real f_edge = 0.75e9;
    parameter real vdd = 1.8;
    parameter real t_edge = 25e-12;

    real vth, range, band, fine, period, factor, f, run, arg;

    analog begin
        vth = vdd / 2;
        range = 4 * (V(range2) > vth) + 2 * (V(range1) > vth) + (V(range0) > vth);
        band = 8 * (V(band3) > vth) + 4 * (V(band2) > vth) + 2 * (V(band1) > vth) + (V(band0) > vth);
        fine = t_fine7 * (V(fine7) > vth) + t_fine6 * (V(fine6) > vth) + t_fine5 * (V(fine5) > vth)
             + t_fine4 * (V(fine4) > vth) + t_fine3 * (V(fine3) > vth) + t_fine2 * (V(fine2) > vth)
             + t_fine1 * (V(fine1) > vth) + t_fine0 * (V(fine0) > vth);
        period = t_base + t_band * band + fine;
        factor = range < 0.5 ? range_factor0 : range < 1.5 ? range_factor1 : range < 2.5 ? range_factor2
               : range < 3.5 ? range_factor3 : range < 4.5 ? range_factor4 : range < 5.5 ? range_factor5
               : range < 6.5 ? range_factor6 : range_factor7;

        // The ring runs on its starving current (bias, 0 to 1) and on a regulator that is up.
        run = 0.5 * (1 + tanh((V(en, vss) - vth) / 0.05)) * 0.5 * (1 + tanh((V(vreg, vss) - 0.7 * vreg_ref) / 0.02));
        f = run * V(bias, vss) * (factor / period + k_vreg * (V(vreg, vss) - vreg_ref));

        // Phase in cycles, integrated from the frequency. It only grows, and since its equation is
        // linear it is exact after the first Newton step even where reltol of the count is loose.
        // The leak gives the operating point a solution, at a cost of 1e-12 Hz for every cycle run.
        I(cycles) <+ ddt(1e-9 * V(cycles)) - 1e-9 * f + 1e-21 * V(cycles);

        I(vreg, vss) <+ i_per_hz * f;

        // limiter into a resistive output, a quarter cycle back so that a stopped ring sits low
        // rather than on the divider's threshold
        arg = sin(`M_TWO_PI * (V(cycles) - 0.25)) / (`M_TWO_PI * f_edge * t_edge);
        I(out, vss) <+ (V(out, vss) - 0.5 * vdd * (1 + tanh(arg))) / 200;
    end
endmodule
