// =============================================================================
// ketld.va : behavioural model of the KETLD driver lane
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module ketld_model(VCC, VEE, INP, INN, OUTP, OUTN, IREF, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, SW1, SW0);
    inout VCC, VEE, INP, INN, OUTP, OUTN, IREF, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, SW1, SW0;
    electrical VCC, VEE, INP, INN, OUTP, OUTN, IREF, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, SW1, SW0;

    // path signals, held as voltages on unit conductances
    electrical TCM, UT1, DT1, UT, DT, UB1, UB, DB, YC;

    // supply ends of the output loads, below the shunt-peaking coils
    electrical LP, LN;
    branch (VCC, LP) coil_p;
    branch (VCC, LN) coil_n;

    // input terminations
    parameter real r_in    = 50      from (0:inf);
    parameter real r_cm    = 1e3     from (0:inf);
    parameter real r_iref  = 5e3     from (0:inf);

    // transconductor path: emitter-peaking zero, two pole pairs (time constant, quality)
    parameter real tz      = 8e-12   from [0:inf);
    parameter real t1      = 4e-12   from (0:inf);
    parameter real q1      = 0.6     from (0:inf);
    parameter real t2      = 2e-12   from (0:inf);
    parameter real q2      = 0.6     from (0:inf);

    // transconductor path at swing settings 1 to 3, its gain over setting 0
    // and its zero
    parameter real g1      = 1       from (0:inf);
    parameter real g2      = 1       from (0:inf);
    parameter real g3      = 1       from (0:inf);
    parameter real tz1     = 8e-12   from [0:inf);
    parameter real tz2     = 8e-12   from [0:inf);
    parameter real tz3     = 8e-12   from [0:inf);

    // base-drive path: its pole at B3, a zero and a pole pair above; its gain
    // follows the pair's tail, n0 fixed units and one unit a code step
    parameter real tb      = 80e-12  from (0:inf);
    parameter real tzb     = 35e-12  from [0:inf);
    parameter real tb2     = 6e-12   from (0:inf);
    parameter real qb      = 0.6     from (0:inf);
    parameter real n0      = 5       from [0:inf);

    // static odd transfer: the transconductor's own terms, and the terms that
    // the base drive scales (V of differential output per V^k at the pins)
    parameter real a1      = 4.3;
    parameter real a3      = -2.0;
    parameter real a5      = 0;
    parameter real a7      = 0;
    parameter real b1      = 0;
    parameter real b3      = 0;
    parameter real b5      = 0;
    parameter real b7      = 0;

    // cubic term on the curvature of the core's input (V s^2 / V^3)
    parameter real a3d     = 0;

    // core pole, output load with its coil (r_l holds the coil's loss) and
    // quiescent currents
    parameter real tc      = 3e-12   from (0:inf);
    parameter real r_l     = 50      from (0:inf);
    parameter real l_o     = 160e-12 from [0:inf);
    parameter real c_o     = 70e-15  from [0:inf);
    parameter real i_o     = 16e-3   from [0:inf);
    parameter real i_q     = 30e-3   from [0:inf);
    parameter real v_logic = 0.05    from (0:inf);

    real vin, ut, curvature, vb, y, code, half, sw1, sw0, gain, tzs;

    analog begin
        // trim code from the pins, each bit a smooth threshold at VCC/2
        half = V(VCC, VEE) / 2;
        code = 16 * 0.5 * (1 + tanh((V(TRIM4, VEE) - half) / v_logic))
             +  8 * 0.5 * (1 + tanh((V(TRIM3, VEE) - half) / v_logic))
             +  4 * 0.5 * (1 + tanh((V(TRIM2, VEE) - half) / v_logic))
             +  2 * 0.5 * (1 + tanh((V(TRIM1, VEE) - half) / v_logic))
             +      0.5 * (1 + tanh((V(TRIM0, VEE) - half) / v_logic));
        I(TRIM4, VEE) <+ 1e-9 * V(TRIM4, VEE);
        I(TRIM3, VEE) <+ 1e-9 * V(TRIM3, VEE);
        I(TRIM2, VEE) <+ 1e-9 * V(TRIM2, VEE);
        I(TRIM1, VEE) <+ 1e-9 * V(TRIM1, VEE);
        I(TRIM0, VEE) <+ 1e-9 * V(TRIM0, VEE);

        // swing setting from its two pins, read like the trim bits
        sw1 = 0.5 * (1 + tanh((V(SW1, VEE) - half) / v_logic));
        sw0 = 0.5 * (1 + tanh((V(SW0, VEE) - half) / v_logic));
        I(SW1, VEE) <+ 1e-9 * V(SW1, VEE);
        I(SW0, VEE) <+ 1e-9 * V(SW0, VEE);

        // Gain and zero are blended bilinearly over the smooth bits, so they
        // move continuously with the pins and are exact at the four settings.
        gain = (1 - sw1) * (1 - sw0) + (1 - sw1) * sw0 * g1 + sw1 * (1 - sw0) * g2 + sw1 * sw0 * g3;
        tzs  = (1 - sw1) * (1 - sw0) * tz + (1 - sw1) * sw0 * tz1 + sw1 * (1 - sw0) * tz2 + sw1 * sw0 * tz3;

        // terminations to a common node tied to VCC; IREF is a plain load
        I(INP, TCM)   <+ V(INP, TCM) / r_in;
        I(INN, TCM)   <+ V(INN, TCM) / r_in;
        I(VCC, TCM)   <+ V(VCC, TCM) / r_cm;
        I(IREF, VEE)  <+ V(IREF, VEE) / r_iref;
        vin = V(INP, INN);

        // transconductor path to the core's inputs, at the setting's gain and zero
        // UT = gain vin (1 + s tzs) / ((1 + s t1 / q1 + (s t1)^2) (1 + s t2 / q2 + (s t2)^2))
        // Keep tzs inside ddt. As a factor outside it, the transient stalled on
        // femtosecond steps with some fitted parameter sets.
        I(UT1) <+ ddt(t1 * V(UT1)) - V(DT1);
        I(DT1) <+ ddt(t1 * V(DT1)) + V(DT1) / q1 + V(UT1) - gain * vin;
        I(UT)  <+ ddt(t2 * V(UT)) - V(DT);
        I(DT)  <+ ddt(t2 * V(DT)) + V(DT) / q2 + V(UT) - V(UT1) - ddt(tzs * V(UT1));

        // base-drive path to B3
        // UB = vin (1 + s tzb) / ((1 + s tb) (1 + s tb2 / qb + (s tb2)^2))
        I(UB1) <+ V(UB1) - vin;
        I(UB1) <+ ddt(tb * V(UB1));
        I(UB)  <+ ddt(tb2 * V(UB)) - V(DB);
        I(DB)  <+ ddt(tb2 * V(DB)) + V(DB) / qb + V(UB) - V(UB1) - ddt(tzb * V(UB1));

        // odd transfer; the base drive, in units of its level at code 16, scales
        // the transconductor's odd terms
        // The curvature term carries the compression of full-swing edges that
        // the static terms miss. It grows with the square of frequency, so the
        // 1 GHz tone hardly sees it.
        ut = V(UT);
        curvature = (V(UT1) + tzs * V(DT1) / t1 - V(UT) - V(DT) / q2) / (t2 * t2);
        vb = (n0 + code) / (n0 + 16) * V(UB);
        y  = a1 * ut + a3 * pow(ut, 3) + a5 * pow(ut, 5) + a7 * pow(ut, 7)
           + vb * (b1 + b3 * pow(ut, 2) + b5 * pow(ut, 4) + b7 * pow(ut, 6))
           + a3d * ut * ut * curvature;

        // core pole on the output current, written as the voltage it makes in r_l
        I(YC) <+ V(YC) - y;
        I(YC) <+ ddt(tc * V(YC));

        // loads from VCC through the coils
        V(coil_p)    <+ l_o * ddt(I(coil_p));
        V(coil_n)    <+ l_o * ddt(I(coil_n));
        I(LP, OUTP)  <+ V(LP, OUTP) / r_l;
        I(LN, OUTN)  <+ V(LN, OUTN) / r_l;

        // output pair: quiescent current and the signal current into the loads
        I(OUTP, VEE) <+ i_o - V(YC) / (2 * r_l) + ddt(c_o * V(OUTP, VEE));
        I(OUTN, VEE) <+ i_o + V(YC) / (2 * r_l) + ddt(c_o * V(OUTN, VEE));

        // rest of the lane's supply current
        I(VCC, VEE) <+ i_q;
    end
endmodule
