// FoyRMS current-mode RMS-to-DC converter, behavioural model
`include "constants.vams"
`include "disciplines.vams"

module foyrms_va(VDD, VSS, IIN, I0, EN, CREST, CAVG, IRMS);
    inout VDD, VSS, IIN, I0, EN, CREST, CAVG, IRMS;
    electrical VDD, VSS, IIN, I0, EN, CREST, CAVG, IRMS;
    electrical gate;  // the output mirror's gate line IF
    electrical sense;  // the squarer's input current, rsense volts an ampere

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
    // crest mode: two copies of a remainder diode of twelve units
    parameter real crestcopy = 2 * 11.0 / 12.0 from (0:inf);

    // input pin, at the same three divisors
    parameter real vin1 = 0.8, vin2 = 0.8, vin3 = 0.8;
    parameter real rin1 = 10e3 from (0:inf), rin2 = 10e3 from (0:inf), rin3 = 10e3 from (0:inf);
    parameter real cin1 = 0 from [0:inf), cin2 = 0 from [0:inf), cin3 = 0 from [0:inf);
    parameter real fin1 = 1e9 from (0:inf), fin2 = 1e9 from (0:inf), fin3 = 1e9 from (0:inf);
    localparam real rsense = 10e3;

    // filter: CAVG sits behind rfilt, vfilt below VDD, with cfilt to VSS
    parameter real rfilt = 650e3 from (0:inf);
    parameter real cfilt = 145e-12 from (0:inf);
    parameter real vfilt = 0.9;
    parameter real gfilt = 1 from (0:inf);
    parameter real ifoff = 0;

    // output and divisor mirror: reference unit's law, gate capacitance, ratios and floors
    parameter real ispec = 30e-9 from (0:inf), vmir = 0.6, sgate = 0.1 from (0:inf);
    parameter real cgate = 10e-12 from [0:inf), cgatec = 6e-12 from [0:inf);
    parameter real krms = 1 from (0:inf), kdiv2 = 1 from (0:inf), kdiv = 1 from (0:inf);
    parameter real floor1 = 30e-9 from [0:inf), floor2 = 60e-9 from [0:inf);
    parameter real krmsc = 1 from (0:inf), kdiv2c = 1 from (0:inf), kdivc = 1 from (0:inf);
    parameter real floor1c = 30e-9 from [0:inf), floor2c = 60e-9 from [0:inf);

    // pins and supply
    parameter real vt0 = 0.75, vi0 = 1.0 from (0:inf), i0nom = 5e-6 from (0:inf);
    parameter real roff = 10e3 from (0:inf);
    parameter real rinoff = 1e3 from (0:inf);
    parameter real vsat = 0.15 from (0:inf);
    parameter real iq0 = 60e-6 from [0:inf), iqrms = 1.0 from [0:inf);
    parameter real iq0c = 60e-6 from [0:inf), iqrmsc = 1.0 from [0:inf);
    parameter real ileak = 1e-9;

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

    real en, cr, ov, ipin0, act, vx, ir, ifilt, ifp, imir, idiv, idiv2, idc, iin, vin, rin, cin, tin, isense;
    real kr, kd, kd2, fl1, fl2, iq, iqr;
    real w1, w2, w3, zero, gain, knee, ceiling, sharp, u, p, q, qf, quotient, draw, irms, vout, fac;

    analog begin
        // enable, crest mode and bias
        en = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * V(VDD, VSS)) / 0.05));
        cr = en * 0.5 * (1 + tanh((V(CREST, VSS) - 0.5 * V(VDD, VSS)) / 0.05));
        ov = positive(V(I0, VSS) - vt0, 0.02);
        ipin0 = i0nom * pow(ov / (vi0 - vt0), 2);
        act = en * tanh(ipin0 / 1e-6);
        I(I0, VSS) <+ en * ipin0 + (1 - en) * V(I0, VSS) / roff;

        // filter: the draw leaves CAVG and rfilt brings it back from vfilt below VDD
        // The output is never negative, because the current invertor only sources.
        vx = V(VDD, VSS) - act * vfilt;
        ir = (vx - V(CAVG, VSS)) / rfilt;
        ifilt = gfilt * ir + act * ifoff;
        ifp = positive(ifilt, 1e-9);

        // mirror gate line, charged by the filter's output against the reference unit
        // The leak keeps the line defined while the filter gives nothing.
        imir = ispec * pow(positive(V(gate, VSS) - vmir, sgate) / sgate, 2);
        I(gate, VSS) <+ imir - ifp + 1e-12 * V(gate, VSS);
        I(gate, VSS) <+ (cgate + cr * cgatec) * ddt(V(gate, VSS));

        // mirror ratios of the mode in use
        kr = (1 - cr) * krms + cr * krmsc;
        kd = (1 - cr) * kdiv + cr * kdivc;
        kd2 = (1 - cr) * kdiv2 + cr * kdiv2c;
        fl1 = (1 - cr) * floor1 + cr * floor1c;
        fl2 = (1 - cr) * floor2 + cr * floor2c;

        // divisor and twice the divisor, Irms/2 or Irms in crest mode, each with its floor
        idiv = act * (20 * (1 + cr) * kd * imir + fl1);
        idiv2 = act * (40 * (1 + cr) * kd2 * imir + fl2);
        idc = idiv + act * ic + 1e-12;

        // squarer/divider and pin parameters, linear in ln(divisor) between the bench divisors
        if (idiv <= div2) begin
            w2 = ln(max(idiv, div1) / div1) / ln(div2 / div1);
            w1 = 1 - w2;
            w3 = 0;
        end else begin
            w3 = ln(min(idiv, div3) / div2) / ln(div3 / div2);
            w2 = 1 - w3;
            w1 = 0;
        end
        vin = w1 * vin1 + w2 * vin2 + w3 * vin3;
        rin = w1 * rin1 + w2 * rin2 + w3 * rin3;
        cin = w1 * cin1 + w2 * cin2 + w3 * cin3;
        zero = w1 * zero1 + w2 * zero2 + w3 * zero3;
        gain = w1 * gain1 + w2 * gain2 + w3 * gain3;

        // The input pole goes by its time constant, so a divisor without one (fin at 1 GHz)
        // does not pull its neighbours' poles up.
        tin = (w1 / fin1 + w2 / fin2 + w3 / fin3) / (2 * `M_PI);

        // input pin, held near vin while enabled and shunted to VSS while off, with its capacitance
        iin = (V(IIN, VSS) - act * vin) / rin;
        I(IIN, VSS) <+ act * iin + (1 - act) * V(IIN, VSS) / rinoff;
        I(IIN, VSS) <+ cin * ddt(V(IIN, VSS));

        // input path: the squarer sees the pin's current through one pole
        I(sense, VSS) <+ (V(sense, VSS) + tin * ddt(V(sense, VSS))) / rsense - iin;
        isense = V(sense, VSS) / rsense;

        if (isense > 0) begin
            knee = w1 * kneep1 + w2 * kneep2 + w3 * kneep3;
            ceiling = w1 * ceilp1 + w2 * ceilp2 + w3 * ceilp3;
            sharp = w1 * sharpp1 + w2 * sharpp2 + w3 * sharpp3;
        end else begin
            knee = w1 * kneen1 + w2 * kneen2 + w3 * kneen3;
            ceiling = w1 * ceiln1 + w2 * ceiln2 + w3 * ceiln3;
            sharp = w1 * sharpn1 + w2 * sharpn2 + w3 * sharpn3;
        end

        // constant-sum square law, compressed towards the clip line and softly capped
        u = isense / idc;
        p = u * u / 8 / sqrt(1 + pow(u / knee, 2));
        q = gain * idc * p;
        q = q / pow(1 + pow(ceiling * q, sharp), 1 / sharp);

        // subtraction of IDIV2 against twice the divisor, and the remainder's keep-alive floor
        quotient = zero + q - copy * (idiv2 - 2 * idiv);
        qf = qfloor * (1 + cr / 11);
        quotient = act * (positive(quotient + qf, 1e-9) - qf);

        // draw from CAVG: a tenth of the quotient, and in crest mode two copies of a twelve-unit diode
        draw = (1 + cr * (crestcopy - 1)) * quotient / 10;
        I(CAVG, VSS) <+ draw - ir;
        I(CAVG, VSS) <+ cfilt * ddt(V(CAVG, VSS));

        // output sinks from its load, with the cascode's compliance
        irms = act * 40 * kr * imir;
        vout = V(IRMS, VSS);
        if (vout > 0) fac = tanh(vout / vsat);
        else fac = vout / vsat;
        I(IRMS, VSS) <+ irms * fac;

        // supply
        iq = (1 - cr) * iq0 + cr * iq0c;
        iqr = (1 - cr) * iqrms + cr * iqrmsc;
        I(VDD, VSS) <+ act * (iq + iqr * irms) + (1 - act) * ileak;
    end
endmodule
