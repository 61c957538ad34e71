`include "constants.vams"
`include "disciplines.vams"

`define STEP(x) (1 / (1 + limexp(-(x))))

// POWER SWITCH
// polarity is +1 for the NMOS and -1 for the PMOS, whose source is VBAT. The
// body diode runs from the bulk (the source) to the drain, exponential below
// its knee and resistive above it.
module belcoil_switch(d, g, s);
    inout d, g, s;
    electrical d, g, s;

    parameter real polarity = 1 from [-1:1] exclude (-1:1);
    parameter real ron = 0.4 from (0:inf);        // on-resistance at vdrive
    parameter real vt = 0.84 from (0:inf);        // threshold magnitude
    parameter real vdrive = 3.7 from (0:inf);     // gate drive at which ron holds
    parameter real width = 0.05 from (0:inf);     // softplus width
    parameter real theta = 0.4 from [0:inf);      // mobility degradation (1/V)
    parameter real isat = 2.29e-9 from (0:inf);   // body diode at tnom
    parameter real nbody = 1.62 from (0:inf);
    parameter real rbody = 2.25 from (0:inf);
    parameter real xti = 3.0;
    parameter real eg = 1.11;
    parameter real tnom = 25.0;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    real full, overdrive, conductance, ratio, slope, knee;

    analog begin
        // channel
        full = width * softplus((vdrive - vt) / width);
        overdrive = width * softplus((polarity * V(g, s) - vt) / width);
        conductance = (1 + theta * full) / (ron * full) * overdrive / (1 + theta * overdrive);
        I(d, s) <+ conductance * V(d, s);

        // body diode
        ratio = $temperature / (tnom + `P_CELSIUS0);
        slope = nbody * $vt;
        knee = slope * ln(slope / (rbody * isat * pow(ratio, xti / nbody) * exp((ratio - 1) * eg / slope)));
        I(s, d) <+ polarity * slope / rbody * softplus((polarity * V(s, d) - knee) / slope);
    end
endmodule

// ACTIVE DIODE CONTROL
// The comparator's latches are three state nodes. The command lags toward 1
// once the drain is below GND while the leg is armed, and stays there while
// the drain is below -vos. It lags toward 0 once the drain is above -vos and
// the minimum on-time has passed. The leg is armed by its drain at the battery
// and disarmed by the minimum on-time, which stands for the hard-off latch.
module belcoil_adiode(ac, gate, vbat, gnd);
    inout ac, gate, vbat, gnd;
    electrical ac, gate, vbat, gnd;
    electrical command, minon, armed;

    parameter real ton = 13e-9 from (0:inf);      // drain below GND to gate through VBAT/2
    parameter real toff = 5.7e-9 from (0:inf);    // drain above -vos to gate through VBAT/2
    parameter real vos = 0.0126 from [0:inf);     // reverse-current-control offset
    parameter real qgn = 33e-12 from [0:inf);     // gate charge from VBAT per turn-on
    parameter real cac = 27e-12 from [0:inf);     // AC node capacitance
    parameter real vdrive = 3.7 from (0:inf);     // gate swing at which qgn holds
    parameter real tminon = 10e-9 from (0:inf);   // minimum on-time
    parameter real rdrive = 30 from (0:inf);      // driver resistance into the gate
    parameter real tarm = 1e-9 from (0:inf);      // arming time constant
    parameter real vsharp = 1e-3 from (0:inf);    // comparator input width
    parameter real vlevel = 0.05 from (0:inf);    // width of the half-VBAT detectors
    parameter real xsharp = 0.01 from (0:inf);    // width of the state thresholds
    parameter real vbend = 0.01 from (0:inf);     // width of the driver's handover

    // The state nodes carry 1 pF so that their rows scale like the circuit's,
    // and a 1 ms leak toward the plain decision gives them an operating point.
    parameter real cstate = 1e-12 from (0:inf);
    parameter real tleak = 1e-3 from (0:inf);

    real cgate, tau_on, tau_off, tau_minon, tgate;
    real conducting, released, high, raised, on, done, arm, hold, set, reset, error, bend;

    analog begin
        // lag time constants, less the gate's own half swing
        cgate = qgn / vdrive;
        tgate = `M_LN2 * rdrive * cgate;
        tau_on = max(ton - tgate, 0.1 * ton) / `M_LN2;
        tau_off = max(toff - tgate, 0.1 * toff) / `M_LN2;
        tau_minon = tminon / `M_LN2;

        // comparator
        conducting = `STEP(-V(ac, gnd) / vsharp);
        released = `STEP((V(ac, gnd) + vos) / vsharp);
        high = `STEP((V(ac, gnd) - V(vbat, gnd) / 2) / vlevel);
        raised = `STEP((V(gate, gnd) - V(vbat, gnd) / 2) / vlevel);

        // latch levels
        on = `STEP((V(command, gnd) - 0.5) / xsharp);
        done = `STEP((V(minon, gnd) - 0.5) / xsharp);
        arm = V(armed, gnd);

        // arming
        I(armed, gnd) <+ cstate * ((done * arm - high * (1 - arm)) / tarm + (arm - high) / tleak);
        I(armed, gnd) <+ ddt(cstate * arm);

        // minimum on-time
        I(minon, gnd) <+ cstate * (V(minon, gnd) - on) / tau_minon;
        I(minon, gnd) <+ ddt(cstate * V(minon, gnd));

        // gate command
        // The hard-off term follows the gate itself rather than the command, so
        // that an .ic on the gate picks one operating point.
        hold = on * (1 - released);
        set = arm * conducting + hold - arm * conducting * hold;
        reset = released * (1 - on + on * done) + (1 - raised) * (1 - arm);
        I(command, gnd) <+ cstate * (reset * V(command, gnd) / tau_off - set * (1 - V(command, gnd)) / tau_on);
        I(command, gnd) <+ cstate * (V(command, gnd) - conducting) / tleak;
        I(command, gnd) <+ ddt(cstate * V(command, gnd));

        // driver and gate
        // The gate is pulled toward on * VBAT from VBAT when below it and into
        // GND when above, so that the driver has no crowbar current and draws
        // exactly qgn per turn-on.
        error = on * V(vbat, gnd) - V(gate, gnd);
        bend = sqrt(error * error + vbend * vbend) - vbend;
        I(vbat, gate) <+ 0.5 * (bend + error) / rdrive;
        I(gate, gnd) <+ 0.5 * (bend - error) / rdrive;
        I(gate, gnd) <+ ddt(cgate * V(gate, gnd));

        // node capacitance
        I(ac, gnd) <+ ddt(cac * V(ac, gnd));
    end
endmodule

// BIAS
module belcoil_bias(vbat, gnd);
    inout vbat, gnd;
    electrical vbat, gnd;

    parameter real ibias = 105e-6 from [0:inf);   // receive mode, no switching

    analog begin
        I(vbat, gnd) <+ ibias;
    end
endmodule
