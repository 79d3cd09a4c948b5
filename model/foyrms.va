// FoyRMS current-mode RMS-to-DC converter, behavioural model
`include "constants.vams"
`include "disciplines.vams"

module foyrms_va(VDD, VSS, IIN, I0, EN, IRMS);
    inout VDD, VSS, IIN, I0, EN, IRMS;
    electrical VDD, VSS, IIN, I0, EN, IRMS;

    // Internal node whose voltage is the filter's output current, in microamperes
    electrical state;

    // squarer/divider, at three bench divisors
    parameter real div1 = 2e-6 from (0:inf);
    parameter real div2 = 10e-6 from (0:inf);
    parameter real div3 = 20e-6 from (0:inf);
    parameter real zero1 = 0, zero2 = 0, zero3 = 0;
    parameter real gain1 = 1 from (0:inf), gain2 = 1 from (0:inf), gain3 = 1 from (0:inf);
    parameter real kneep1 = 8 from (0:inf), kneep2 = 8 from (0:inf), kneep3 = 8 from (0:inf);
    parameter real kneen1 = 8 from (0:inf), kneen2 = 8 from (0:inf), kneen3 = 8 from (0:inf);
    parameter real ceilp1 = 0 from [0:inf), ceilp2 = 0 from [0:inf), ceilp3 = 0 from [0:inf);
    parameter real ceiln1 = 0 from [0:inf), ceiln2 = 0 from [0:inf), ceiln3 = 0 from [0:inf);
    parameter real sharpp1 = 8 from (0:inf), sharpp2 = 8 from (0:inf), sharpp3 = 8 from (0:inf);
    parameter real sharpn1 = 8 from (0:inf), sharpn2 = 8 from (0:inf), sharpn3 = 8 from (0:inf);
    parameter real ic = 0.25e-6 from [0:inf);
    parameter real copy = 10.0 / 11.0 from (0:inf);
    parameter real qfloor = 0.4e-6 from (0:inf);

    // filter
    parameter real fpole = 1.7e3 from (0:inf);
    parameter real gfilt = 1 from (0:inf);
    parameter real ifoff = 0;

    // output and divisor mirror
    parameter real krms = 1 from (0:inf), kdiv2 = 1 from (0:inf), kdiv = 1 from (0:inf);
    parameter real floor1 = 30e-9 from [0:inf), floor2 = 60e-9 from [0:inf);

    // pins
    parameter real rin = 10e3 from (0:inf);  // the pair's sources, about 1/gm
    parameter real vin = 0.8;
    parameter real vt0 = 0.75, vi0 = 1.0 from (0:inf), i0nom = 5e-6 from (0:inf);
    parameter real roff = 10e3 from (0:inf);
    parameter real vsat = 0.15 from (0:inf);
    parameter real iq0 = 60e-6 from [0:inf), iqrms = 1.0 from [0:inf), ileak = 1e-9 from [0:inf);

    // smooth max(x, 0) over a width
    analog function real positive;
        input x, width;
        real x, width;
        begin
            if (x > 0)
                positive = x + width * ln(1 + exp(-x / width));
            else
                positive = width * ln(1 + exp(x / width));
        end
    endfunction

    real en, ov, ipin0, act, tau, ifilt, ifp, idiv, idiv2, idc, iin;
    real w1, w2, w3, zero, gain, knee, ceiling, sharp, u, p, q, quotient, irms, vout, fac;

    analog begin
        // enable and bias
        en = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * V(VDD, VSS)) / 0.05));
        ov = positive(V(I0, VSS) - vt0, 0.02);
        ipin0 = i0nom * pow(ov / (vi0 - vt0), 2);
        act = en * tanh(ipin0 / 1e-6);
        I(I0, VSS) <+ en * ipin0 + (1 - en) * V(I0, VSS) / roff;

        // input pin held near vin while enabled
        I(IIN, VSS) <+ (V(IIN, VSS) - act * vin) / rin;
        iin = (V(IIN, VSS) - act * vin) / rin;

        // filter output, never negative: the current invertor only sources
        ifilt = 1e-6 * V(state);
        ifp = positive(ifilt, 1e-9);

        // mirror: divisor and twice the divisor, each with its floor
        idiv = act * (20 * kdiv * ifp + floor1);
        idiv2 = act * (40 * kdiv2 * ifp + floor2);
        idc = idiv + act * ic + 1e-12;

        // squarer/divider parameters, linear in ln(divisor) between the bench divisors
        if (idiv <= div2) begin
            w2 = ln(max(idiv, div1) / div1) / ln(div2 / div1);
            w1 = 1 - w2;
            w3 = 0;
        end else begin
            w3 = ln(min(idiv, div3) / div2) / ln(div3 / div2);
            w2 = 1 - w3;
            w1 = 0;
        end
        zero = w1 * zero1 + w2 * zero2 + w3 * zero3;
        gain = w1 * gain1 + w2 * gain2 + w3 * gain3;
        if (iin > 0) begin
            knee = w1 * kneep1 + w2 * kneep2 + w3 * kneep3;
            ceiling = w1 * ceilp1 + w2 * ceilp2 + w3 * ceilp3;
            sharp = w1 * sharpp1 + w2 * sharpp2 + w3 * sharpp3;
        end else begin
            knee = w1 * kneen1 + w2 * kneen2 + w3 * kneen3;
            ceiling = w1 * ceiln1 + w2 * ceiln2 + w3 * ceiln3;
            sharp = w1 * sharpn1 + w2 * sharpn2 + w3 * sharpn3;
        end

        // constant-sum square law, compressed towards the clip line and softly capped
        u = iin / idc;
        p = u * u / 8 / sqrt(1 + pow(u / knee, 2));
        q = gain * idc * p;
        q = q / pow(1 + pow(ceiling * q, sharp), 1 / sharp);

        // subtraction of IDIV2 against twice the divisor, and the remainder's keep-alive floor
        quotient = zero + q - copy * (idiv2 - 2 * idiv);
        quotient = act * (positive(quotient + qfloor, 1e-9) - qfloor);

        // single-pole filter on a tenth of the quotient
        tau = 1 / (2 * `M_PI * fpole);
        I(state) <+ V(state) - 1e6 * (gfilt * quotient / 10 + act * ifoff);
        I(state) <+ tau * ddt(V(state));

        // output sinks from its load, with the cascode's compliance
        irms = act * 40 * krms * ifp;
        vout = V(IRMS, VSS);
        if (vout > 0) fac = tanh(vout / vsat);
        else fac = vout / vsat;
        I(IRMS, VSS) <+ irms * fac;

        // supply: the leakage is not fitted, the powerdown bench holds the transistors' figure
        I(VDD, VSS) <+ act * (iq0 + iqrms * irms) + ileak;
    end
endmodule
