// Segref bandgap reference, DAC string and test mux as a DC behavioural model.
`include "constants.vams"
`include "disciplines.vams"

`define K_OVER_Q 8.617333262e-5
`define T0 300.15

module segref(VDD, VSS, VREF, VBE1, VBE8, VOUT, TPIN);
    inout VDD, VSS, VREF, VBE1, VBE8, VOUT, TPIN;
    electrical VDD, VSS, VREF, VBE1, VBE8, VOUT, TPIN;
    electrical ptat;                                    // V(ptat) = I R1

    // DIODE GROUPS
    // Per unit, from each group's block at its own unit count.
    parameter real is1 = 1e-17 from (0:inf);            // Q1 unit saturation current at 27 C (A)
    parameter real n1 = 1.0 from (0:inf);               // emission coefficient at 27 C
    parameter real tn1 = 0.0;                           // relative change of n1 (1/K)
    parameter real xti1 = 2.0;
    parameter real eg1 = 1.05;                          // (V)
    parameter real is8 = 1e-17 from (0:inf);            // Q8
    parameter real n8 = 1.0 from (0:inf);
    parameter real tn8 = 0.0;
    parameter real xti8 = 2.0;
    parameter real eg8 = 1.05;
    parameter real iso = 1e-17 from (0:inf);            // output-leg diode
    parameter real no = 1.0 from (0:inf);
    parameter real tno = 0.0;
    parameter real xtio = 2.0;
    parameter real ego = 1.05;
    parameter integer units1 = 32 from [1:inf);
    parameter integer units8 = 256 from [1:inf);
    parameter integer unitso = 16 from [1:inf);

    // RESISTORS
    // One rppd unit (w = 2 um, l = 3.3 um); R1 and R2 are strings of units.
    parameter real runit = 460.0 from (0:inf);          // at 27 C (Ohm)
    parameter real tc1 = 0.0;                           // (1/K)
    parameter real tc2 = 0.0;                           // (1/K^2)
    parameter integer r1_units = 8 from [1:inf);
    parameter integer r2_units = 55 from [1:inf);

    // SETPOINT AND TEST MUX
    (* type = "instance" *) parameter integer code = 63 from [0:63];
    (* type = "instance" *) parameter integer en = 0 from [0:15];             // EN3..EN0: VOUT, VREF, VBE8, VBE1
    parameter real rtest0 = 75e3 from (0:inf);          // VBE1 channel at 27 C (Ohm)
    parameter real tctest0 = 0.0;
    parameter real tc2test0 = 0.0;
    parameter real rtest1 = 75e3 from (0:inf);          // VBE8 channel
    parameter real tctest1 = 0.0;
    parameter real tc2test1 = 0.0;
    parameter real rtest2 = 75e3 from (0:inf);          // VREF channel
    parameter real tctest2 = 0.0;
    parameter real tc2test2 = 0.0;
    parameter real rtest3 = 150.0 from (0:inf);         // VOUT channel, gate only
    parameter real tctest3 = 0.0;
    parameter real tc2test3 = 0.0;

    // V_BE of a group of units at its own current
    analog function real vbe;
        input current, kelvins, count, is, n, tn, xti, eg;
        real current, kelvins, count, is, n, tn, xti, eg;
        real vt, ratio;
        begin
            vt = `K_OVER_Q * kelvins;
            ratio = kelvins / `T0;
            vbe = n * (1.0 + tn * (kelvins - `T0))
                * (vt * ln(current / (count * is)) - xti * vt * ln(ratio) + eg * (1.0 - ratio));
        end
    endfunction

    analog function real quadratic;
        input value, tc1, tc2, dt;
        real value, tc1, tc2, dt;
        begin
            quadratic = value * (1.0 + tc1 * dt + tc2 * dt * dt);
        end
    endfunction

    real kelvins, dt, r1, r2, current, vbe1, vbe8, vbeo, vref, vout;

    analog begin
        kelvins = $temperature;
        dt = kelvins - `T0;
        r1 = r1_units * quadratic(runit, tc1, tc2, dt);
        r2 = r2_units * quadratic(runit, tc1, tc2, dt);

        // CORE
        // The pair holds R1 across V_BE1 - V_BE8, and every leg carries the same I.
        // The clamp keeps ln() finite while the solver starts from V(ptat) = 0; it is
        // far below any working point.
        current = max(V(ptat), 1e-4) / r1;
        vbe1 = vbe(current, kelvins, units1, is1, n1, tn1, xti1, eg1);
        vbe8 = vbe(current, kelvins, units8, is8, n8, tn8, xti8, eg8);
        vbeo = vbe(current, kelvins, unitso, iso, no, tno, xtio, ego);
        I(ptat) <+ (V(ptat) - (vbe1 - vbe8)) * 1e-3;

        // V_REF = V_BE,QO + (R2/R1) (V_BE1 - V_BE8)
        vref = vbeo + r2 / r1 * V(ptat);
        V(VREF, VSS) <+ vref;
        V(VBE1, VSS) <+ vbe1;
        V(VBE8, VSS) <+ vbe8;

        // SETPOINT
        vout = (64 + code) / 128.0 * vref;
        V(VOUT, VSS) <+ vout;

        // TEST CHANNELS
        if (en % 2 == 1)
            I(TPIN, VBE1) <+ V(TPIN, VBE1) / quadratic(rtest0, tctest0, tc2test0, dt);
        if ((en / 2) % 2 == 1)
            I(TPIN, VBE8) <+ V(TPIN, VBE8) / quadratic(rtest1, tctest1, tc2test1, dt);
        if ((en / 4) % 2 == 1)
            I(TPIN, VREF) <+ V(TPIN, VREF) / quadratic(rtest2, tctest2, tc2test2, dt);
        if ((en / 8) % 2 == 1)
            I(TPIN, VOUT) <+ V(TPIN, VOUT) / quadratic(rtest3, tctest3, tc2test3, dt);
    end
endmodule
