// Behavioural DCO for the loop model
`include "disciplines.vams"
`include "constants.vams"

module dco_model(vreg, vss, band3, band2, band1, band0,
                 fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0, out);
    inout vreg, vss, out;
    input band3, band2, band1, band0, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    electrical vreg, vss, out, band3, band2, band1, band0;
    electrical fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    electrical x, y;

    // tuning fitted to the dco bench: f = f_ref + k_band (band - band_ref) + k_fine (fine - fine_ref)
    parameter real f_ref = 0.75e9;
    parameter real band_ref = 8;
    parameter real fine_ref = 128;
    parameter real k_band = 30e6;
    parameter real k_fine = 0.5e6;
    parameter real k_vreg = 0;
    parameter real vreg_ref = 1.5;
    parameter real vdd = 1.8;
    parameter real vth = 0.9;
    parameter real r_out = 200;
    parameter real t_edge = 30e-12;

    real band, fine, f, w, r2, steer;

    analog begin
        band = 8 * (V(band3) > vth) + 4 * (V(band2) > vth) + 2 * (V(band1) > vth) + (V(band0) > vth);
        fine = 128 * (V(fine7) > vth) + 64 * (V(fine6) > vth) + 32 * (V(fine5) > vth) + 16 * (V(fine4) > vth)
             + 8 * (V(fine3) > vth) + 4 * (V(fine2) > vth) + 2 * (V(fine1) > vth) + (V(fine0) > vth);
        f = f_ref + k_band * (band - band_ref) + k_fine * (fine - fine_ref) + k_vreg * (V(vreg, vss) - vreg_ref);
        w = `M_TWO_PI * f;

        // quadrature pair with amplitude control, so no state grows without bound
        r2 = V(x) * V(x) + V(y) * V(y);
        steer = 0.2 * w * (1 - r2);
        I(x) <+ 1e-9 * ddt(V(x));
        I(x) <+ 1e-9 * (w * V(y) - steer * V(x));
        I(y) <+ 1e-9 * ddt(V(y));
        I(y) <+ 1e-9 * (-w * V(x) - steer * V(y));

        // start-up kick, decays in a few cycles
        I(x) <+ -1e-9 * 1e9 * exp(-$abstime / 100e-12);

        // limiter into a resistive output
        I(out, vss) <+ (V(out, vss) - 0.5 * vdd * (1 + tanh(V(x) * 0.5 / (f * t_edge)))) / r_out;
    end
endmodule
