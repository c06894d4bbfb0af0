// Katto 2006 compact MOSFET

`include "disciplines.vams"

module katto_mos(d, g, s, b);
    inout d, g, s, b;
    electrical d, g, s, b;

    // Constants of the written form in afring/device/katto.py
    localparam real CHANNEL_SMOOTHING = 2.5;
    localparam real SMOOTH_VDSAT_EXPONENT = 3.0;
    localparam real SATURATION_FLOOR = 1.0;
    localparam real RATIO_VD = 1e-6;
    localparam real BODY_FLOOR = 0.05;
    localparam real BODY_ROUNDING = 0.01;

    // Constants of the charge model in afring/device/charge.py
    localparam real ABS_ROUNDING = 0.01;
    localparam real PINCH_ROUNDING = 1e-3;
    localparam real ACCUMULATION_ROUNDING = 0.01;
    localparam real JUNCTION_ROUNDING = 0.01;
    localparam real CHARGE_FLOOR = 1e-12;
    localparam real SURFACE_POTENTIAL = 0.9;
    localparam real SATURATION_EXPONENT = 2.0;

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

    // Charge model of the device type
    (* units = "V", desc = "step 1 threshold magnitude of the geometry for the charge" *)
    parameter real qvt = 0.5;
    (* units = "m", desc = "length taken off L for the channel charge" *)
    parameter real dl = 5e-8;
    (* units = "V", desc = "threshold of the charge against qvt" *)
    parameter real dvt = 0.0;
    (* desc = "slope factor of the linearised charge" *)
    parameter real n = 1.3 from (0:inf);
    (* units = "V", desc = "width of the transition from depletion to inversion" *)
    parameter real onset = 0.05 from (0:inf);
    (* units = "V", desc = "voltage scale of the inversion-layer capacitance" *)
    parameter real centroid = 0.05 from (0:inf);
    (* desc = "charge threshold shift per volt of |VD - VS|" *)
    parameter real dibl = 0.05;
    (* units = "V^0.5", desc = "body factor of the depletion charge" *)
    parameter real qgamma = 0.3 from (0:inf);
    (* units = "V/m", desc = "velocity-saturation field" *)
    parameter real esat = 2e7 from (0:inf);
    (* units = "F/m", desc = "fixed overlap capacitance per width" *)
    parameter real cov = 4e-10;
    (* units = "F/m", desc = "bias-dependent overlap capacitance per width" *)
    parameter real cov_bias = 1e-10;
    (* units = "V", desc = "centre of the overlap transition" *)
    parameter real vov = 0.0;
    (* units = "V", desc = "width of the overlap transition" *)
    parameter real wov = 0.3 from (0:inf);
    (* units = "F/m", desc = "outer fringe capacitance per width of a single finger" *)
    parameter real cfr = 1e-10;
    (* units = "F/m^2", desc = "bottom junction capacitance at zero bias" *)
    parameter real cjb = 1e-3 from [0:inf);
    (* units = "V", desc = "junction built-in potential, bottom and sidewall" *)
    parameter real vj = 0.7 from (0:inf);
    (* desc = "bottom junction grading" *)
    parameter real mjb = 0.35 from (0:1);
    (* units = "F/m", desc = "sidewall junction capacitance at zero bias" *)
    parameter real cjs = 5e-11 from [0:inf);
    (* desc = "sidewall junction grading" *)
    parameter real mjs = 0.35 from (0:1);

    // Diffusions and fingers of each instance
    (* type = "instance", units = "m^2", desc = "drain area" *)
    parameter real ad = 0.0 from [0:inf);
    (* type = "instance", units = "m^2", desc = "source area" *)
    parameter real as = 0.0 from [0:inf);
    (* type = "instance", units = "m", desc = "drain perimeter" *)
    parameter real pd = 0.0 from [0:inf);
    (* type = "instance", units = "m", desc = "source perimeter" *)
    parameter real ps = 0.0 from [0:inf);
    (* type = "instance", desc = "number of gate fingers" *)
    parameter integer ng = 1 from [1:inf);

    // Take ln(1 + exp(x)) without overflow, with ln(1 + t) from its series where t is small
    analog function real softplus;
        input x;
        real x, tail, shifted;
        begin
            // Above x = 37 the tail is below half an ulp of x, so skip the exponential.
            if (x > 37) begin
                softplus = x;
            end else begin
                if (x > 0) begin
                    shifted = x;
                    tail = exp(-x);
                end else begin
                    shifted = 0;
                    tail = exp(x);
                end

                // The compiler folds (1 + t) - 1 to t, so the usual log1p correction is not available.
                // Each series is exact in double precision below its bound of t.
                if (tail < 1e-8)
                    softplus = shifted + tail * (1 - tail / 2);
                else if (tail < 1e-4)
                    softplus = shifted + tail * (1 - tail * (1.0 / 2 - tail * (1.0 / 3 - tail / 4)));
                else if (tail < 0.01)
                    softplus = shifted + tail * (1 - tail * (1.0 / 2 - tail * (1.0 / 3 - tail * (1.0 / 4
                        - tail * (1.0 / 5 - tail * (1.0 / 6 - tail * (1.0 / 7 - tail / 8)))))));
                else
                    softplus = shifted + ln(1 + tail);
            end
        end
    endfunction

    // Above-threshold current of the written form
    analog function real strong_current;
        input vgt, vd;
        real vgt, vd, scale, drive, vdsat, ratio, vdeff, remaining, numerator, saturation;
        begin
            scale = CHANNEL_SMOOTHING * eta / beta;
            drive = scale * softplus(vgt / scale);
            vdsat = 2 * drive / (1 + sqrt(1 + 2 * bv * drive / (1 + theta * drive)));

            // Take the power by exp and ln, which cost less than pow(), with the cube written out for the exponent 3
            ratio = vd / vdsat;
            vdeff = vd * exp(-ln(1 + ratio * ratio * ratio) / SMOOTH_VDSAT_EXPONENT);

            // Take the channel integral (scale softplus(x / scale))^2 / 2 at both ends
            remaining = scale * softplus((vgt - vdeff) / scale);
            numerator = (drive * drive - remaining * remaining) / 2;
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

    analog function real smooth_abs;
        input x;
        real x;
        begin
            smooth_abs = sqrt(x * x + ABS_ROUNDING * ABS_ROUNDING) - ABS_ROUNDING;
        end
    endfunction

    // Pinch-off charge in volts at the channel voltage v over the bulk
    analog function real pinch;
        input v, vgb, threshold;
        real v, vgb, threshold;
        begin
            pinch = onset * softplus((vgb - threshold - n * v) * (1 / onset)) + CHARGE_FLOOR;
        end
    endfunction

    // Inversion charge r - t ln(1 + r/t) after the drop across the inversion-layer capacitance
    analog function real centroid_charge;
        input r, t;
        real r, t, x;
        begin
            // Take the series below r/t = 0.01, where the difference cancels; to x^10 it is exact in double precision there.
            x = r * (1 / t);
            if (x < 0.01)
                centroid_charge = t * x * x * (1.0 / 2 - x * (1.0 / 3 - x * (1.0 / 4 - x * (1.0 / 5 - x * (1.0 / 6
                    - x * (1.0 / 7 - x * (1.0 / 8 - x * (1.0 / 9 - x / 10))))))));
            else
                centroid_charge = r - t * ln(1 + x);
        end
    endfunction

    // Depletion charge in volts above flat band, and the accumulation charge below it
    analog function real depletion_charge;
        input y, factor;
        real y, factor, positive;
        begin
            positive = ACCUMULATION_ROUNDING * softplus(y * (1 / ACCUMULATION_ROUNDING));
            depletion_charge = factor * factor / 2 * (sqrt(1 + positive * (4 / (factor * factor))) - 1)
                + (y - positive);
        end
    endfunction

    // Gate charge of one overlap per metre of width, with the outer fringe shared by the fingers
    analog function real overlap_charge;
        input v, fingers;
        real v;
        integer fingers;
        begin
            overlap_charge = (cov + cfr / fingers) * v
                + cov_bias * 0.5 * ((v - vov) + sqrt((v - vov) * (v - vov) + 4 * wov * wov));
        end
    endfunction

    // Graded junction charge of a diffusion at the reverse bias v, held finite in forward bias
    analog function real junction_charge;
        input v, area, perimeter;
        real v, area, perimeter, logarithm;
        begin
            logarithm = ln(JUNCTION_ROUNDING * softplus((vj + v) * (1 / JUNCTION_ROUNDING)) * (1 / vj));
            junction_charge = area * cjb * vj / (1 - mjb) * (exp((1 - mjb) * logarithm) - 1)
                + perimeter * cjs * vj / (1 - mjs) * (exp((1 - mjs) * logarithm) - 1);
        end
    endfunction

    real vgs, vds, vsb;
    real channel_vgs, channel_vds, channel_vsb, direction;
    real vgt, bridge_edge, share, near, ratio, ids;
    real gate_bulk, drain_bulk, source_bulk, leff, channel_capacitance, threshold;
    real difference, span, separation, lower, low_pinch, high_pinch, velocity, saturation_voltage, limited;
    real drain_side, low_charge, high_charge, qs, qd, reciprocal, inversion, drain_share;
    real flat_band, gate_drive, depletion, gate_source, gate_drain, gate_charge, drain_charge, source_charge;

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

        // Take the voltages over the bulk in the device's own sense, without the exchange of source and drain
        gate_bulk = type * V(g, b);
        drain_bulk = type * V(d, b);
        source_bulk = type * V(s, b);

        // Take the lower channel end at the lower of VD and VS, and the upper end the limited span above it
        leff = l - dl;
        channel_capacitance = cox * w * leff;
        difference = drain_bulk - source_bulk;
        span = smooth_abs(difference);
        threshold = qvt + dvt - dibl * span;
        separation = sqrt(difference * difference + PINCH_ROUNDING * PINCH_ROUNDING);
        lower = 0.5 * (drain_bulk + source_bulk - separation);
        low_pinch = pinch(lower, gate_bulk, threshold);
        velocity = esat * leff;
        saturation_voltage = low_pinch * velocity / (low_pinch + n * velocity);

        // The limit is written out for SATURATION_EXPONENT = 2, because pow() takes a localparam exponent at run time.
        limited = span / sqrt(1 + (span / saturation_voltage) * (span / saturation_voltage));
        high_pinch = pinch(lower + separation - span + limited, gate_bulk, threshold);

        // Give the lower end to the source when VD > VS, and to the drain otherwise
        low_charge = centroid_charge(low_pinch, centroid) + CHARGE_FLOOR;
        high_charge = centroid_charge(high_pinch, centroid) + CHARGE_FLOOR;
        drain_side = 0.5 * (1 + difference / (span + ABS_ROUNDING));
        qs = high_charge + drain_side * (low_charge - high_charge);
        qd = low_charge + high_charge - qs;

        // Take the inversion charge and its drain share
        reciprocal = 1 / (2 * onset + qs + qd);
        inversion = (qs * (2 * (qs + qd) + 3 * onset) + qd * (2 * qd + 3 * onset)) * reciprocal * (1.0 / 3);
        drain_share = (qs * (qs * (8 * qs + 16 * qd + 25 * onset) + qd * (24 * qd + 50 * onset) + 20 * onset * onset)
            + qd * (qd * (12 * qd + 45 * onset) + 40 * onset * onset)) * reciprocal * reciprocal * (1.0 / 30);

        // Take the depletion charge at the mean inversion charge
        flat_band = qvt + dvt - SURFACE_POTENTIAL - qgamma * sqrt(SURFACE_POTENTIAL);
        gate_drive = gate_bulk - flat_band;
        depletion = depletion_charge(gate_drive - inversion, qgamma);

        // Add the overlaps and the junctions
        gate_source = w * overlap_charge(gate_bulk - source_bulk, ng);
        gate_drain = w * overlap_charge(gate_bulk - drain_bulk, ng);
        gate_charge = channel_capacitance * (depletion + inversion) + gate_source + gate_drain;
        drain_charge = -channel_capacitance * drain_share - gate_drain + junction_charge(drain_bulk, ad, pd);
        source_charge = -channel_capacitance * (inversion - drain_share) - gate_source + junction_charge(source_bulk, as, ps);

        // Put each charge between its terminal and the bulk, which then takes the rest and keeps the sum at zero.
        // ddt() must stay outside every bias-dependent if, because the compiler does not handle it there.
        I(g, b) <+ ddt(type * gate_charge);
        I(d, b) <+ ddt(type * drain_charge);
        I(s, b) <+ ddt(type * source_charge);
    end
endmodule
