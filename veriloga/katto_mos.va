// Katto 2006 compact MOSFET

`include "disciplines.vams"

module katto_mos(d, g, s, b);
    inout d, g, s, b;
    electrical d, g, s, b;

    // Constants of the written form in afring/katto.py
    localparam real CHANNEL_SMOOTHING = 2.5;
    localparam real SMOOTH_VDSAT_EXPONENT = 3.0;
    localparam real SATURATION_FLOOR = 1.0;
    localparam real RATIO_VD = 1e-6;
    localparam real BODY_FLOOR = 0.05;
    localparam real BODY_ROUNDING = 0.01;

    // Device type and geometry
    (* desc = "1 for NMOS, -1 for PMOS" *)
    parameter integer type = 1 from [-1:1] exclude 0;
    (* units = "m", desc = "channel width" *)
    parameter real w = 1e-6 from (0:inf);
    (* units = "m", desc = "channel length" *)
    parameter real l = 1e-6 from (0:inf);
    (* units = "F/m^2", desc = "gate oxide capacitance" *)
    parameter real cox = 0.0127 from (0:inf);
    (* units = "1/V", desc = "q/kT of the extraction temperature" *)
    parameter real beta = 38.92174449622701 from (0:inf);

    // Fitted parameters
    (* units = "V", desc = "threshold voltage" *)
    parameter real vt = 0.5;
    (* units = "1/V", desc = "gate-field mobility reduction" *)
    parameter real theta = 0.3;
    (* units = "1/V", desc = "drain-voltage coefficient b of the denominator" *)
    parameter real bv = 0.5;
    (* units = "m^2/Vs", desc = "low-field mobility" *)
    parameter real mu0 = 0.03 from (0:inf);
    (* desc = "saturation output conductance factor" *)
    parameter real delta = 0.1;
    (* desc = "sub-threshold slope factor" *)
    parameter real eta = 1.4 from (0:inf);
    (* desc = "sub-threshold drain coefficient" *)
    parameter real b0 = 1.0;
    (* units = "1/V", desc = "sub-threshold drain slope" *)
    parameter real b1 = 0.0;
    (* desc = "sub-threshold prefactor from the doping" *)
    parameter real a_sub = 2.5 from (0:inf);

    // Body factor
    (* units = "V^0.5", desc = "body factor, 0 for none" *)
    parameter real gamma = 0.0 from [0:inf);
    (* units = "V", desc = "surface potential of the body factor" *)
    parameter real phi = 1.0 from (0:inf);

    // Take ln(1 + exp(x)) without overflow, with ln(1 + t) from its series where t is small
    analog function real softplus;
        input x;
        real x, tail, shifted;
        begin
            if (x > 0) begin
                shifted = x;
                tail = exp(-x);
            end else begin
                shifted = 0;
                tail = exp(x);
            end

            // The compiler folds (1 + t) - 1 to t, so the usual log1p correction is not available.
            // The series to t^8 is exact in double precision below t = 0.01.
            if (tail < 0.01)
                softplus = shifted + tail * (1 - tail * (1.0 / 2 - tail * (1.0 / 3 - tail * (1.0 / 4
                    - tail * (1.0 / 5 - tail * (1.0 / 6 - tail * (1.0 / 7 - tail / 8)))))));
            else
                softplus = shifted + ln(1 + tail);
        end
    endfunction

    analog function real channel_integral;
        input x;
        real x, scale;
        begin
            scale = CHANNEL_SMOOTHING * eta / beta;
            channel_integral = scale * scale / 2 * pow(softplus(x / scale), 2);
        end
    endfunction

    // Above-threshold current of the written form
    analog function real strong_current;
        input vgt, vd;
        real vgt, vd, scale, drive, vdsat, vdeff, numerator, saturation;
        begin
            scale = CHANNEL_SMOOTHING * eta / beta;
            drive = scale * softplus(vgt / scale);
            vdsat = 2 * drive / (1 + sqrt(1 + 2 * bv * drive / (1 + theta * drive)));
            vdeff = vd / pow(1 + pow(vd / vdsat, SMOOTH_VDSAT_EXPONENT), 1 / SMOOTH_VDSAT_EXPONENT);
            numerator = channel_integral(vgt) - channel_integral(vgt - vdeff);
            saturation = 1 + delta * (vd - vdeff) / (drive + SATURATION_FLOOR / beta);
            strong_current = cox * mu0 * w / l * numerator / (1 + theta * drive + bv * vdeff) * saturation;
        end
    endfunction

    // Sub-threshold current, Eq. 14
    analog function real weak_current;
        input vgt, vd;
        real vgt, vd;
        begin
            weak_current = cox * mu0 * w / l * (a_sub / (beta * beta)) * (b0 + b1 * vd) * (1 - exp(-beta * vd))
                * exp(beta / eta * vgt);
        end
    endfunction

    // Potential phi + VSB held smoothly above BODY_FLOOR under forward bias
    analog function real floored;
        input x;
        real x;
        begin
            floored = BODY_FLOOR + 0.5 * ((x - BODY_FLOOR) + sqrt(pow(x - BODY_FLOOR, 2) + 4 * BODY_ROUNDING * BODY_ROUNDING));
        end
    endfunction

    real vgs, vds, vsb;
    real channel_vgs, channel_vds, channel_vsb, direction;
    real vgt, bridge_edge, share, near, ratio, ids;

    analog begin
        // Take the terminal voltages in the device's own sense
        vgs = type * V(g, s);
        vds = type * V(d, s);
        vsb = type * V(s, b);

        // Exchange source and drain for a negative VDS on the real terminals, so the bulk stays on its node
        if (vds < 0) begin
            channel_vgs = vgs - vds;
            channel_vds = -vds;
            channel_vsb = vsb + vds;
            direction = -1;
        end else begin
            channel_vgs = vgs;
            channel_vds = vds;
            channel_vsb = vsb;
            direction = 1;
        end

        // Move the threshold by the body factor
        vgt = channel_vgs - vt - gamma * (sqrt(floored(phi + channel_vsb)) - sqrt(floored(phi)));

        // Join Eq. 14 and the above-threshold current over the bridge, fading the ratio with a smoothstep
        bridge_edge = 2 / beta;
        if (beta * vgt < -2) begin
            ids = weak_current(vgt, channel_vds);
        end else begin
            ids = strong_current(vgt, channel_vds);
            share = min((vgt + bridge_edge) / (2 * bridge_edge), 1);
            if (share < 1) begin
                near = max(channel_vds, RATIO_VD);
                ratio = ln(weak_current(-bridge_edge, near) / strong_current(-bridge_edge, near));
                share = share * share * (3 - 2 * share);
                ids = ids * exp((1 - share) * ratio);
            end
        end

        I(d, s) <+ type * direction * ids;
    end
endmodule
