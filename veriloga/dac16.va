// dac16 behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Internal state nodes swing from 0 V to 1 V across 1 pF
`define STATE_C 1e-12
`define D_SMOOTH 0.01
`define LATE_SMOOTH 0.01
`define LEAK 1e-12

// Delay, settle and steer one element. OpenVAF implements absdelay() for DC
// only and does not support transition(), so each edge is delayed by an RC
// node whose time constant puts its half swing one delay after the D threshold.
`define ELEMENT(k, d) \
    level = 0.5 * (1 + tanh((V(d, VSS) - half) / `D_SMOOTH)); \
    delay = level > V(late[k]) ? rise_delay : fall_delay; \
    I(late[k]) <+ `STATE_C * ((V(late[k]) - level) * `M_LN2 / delay + ddt(V(late[k]))); \
    target = 0.5 * (1 + tanh((V(late[k]) - 0.5) / `LATE_SMOOTH)); \
    I(steer[k]) <+ `STATE_C * ((V(steer[k]) - target) / tau + ddt(V(steer[k]))); \
    on = on + V(steer[k]);

module dac16(D0, D1, D2, D3, D4, D5, D6, D7, D8, D9, D10, D11, D12, D13, D14, D15, IREF, OUTP, OUTN, VDD, VSS);
    inout D0, D1, D2, D3, D4, D5, D6, D7, D8, D9, D10, D11, D12, D13, D14, D15;
    inout IREF, OUTP, OUTN, VDD, VSS;
    electrical D0, D1, D2, D3, D4, D5, D6, D7, D8, D9, D10, D11, D12, D13, D14, D15;
    electrical IREF, OUTP, OUTN, VDD, VSS;
    electrical [0:15] late, steer;

    (* desc = "edge delay from D at VDD / 2, mean of both edges", units = "s" *)
    parameter real td = 0.226749n from (0:inf);
    (* desc = "first-order settling time constant of each element", units = "s" *)
    parameter real tau = 0.590778n from (0:inf);
    (* desc = "charge of one unit pulse over the unit current times its length", units = "C" *)
    parameter real qdiff = 0.480314f;
    (* desc = "output conductance of one element", units = "S" *)
    parameter real gout = 4.42746n from [0:inf);
    (* desc = "output voltage at which one element copies IREF exactly", units = "V" *)
    parameter real vmatch = 1.31819;
    (* desc = "IREF voltage at the nominal unit current", units = "V" *)
    parameter real vref = 1.46911 from (0:inf);
    (* desc = "square-law overdrive of the IREF input", units = "V" *)
    parameter real vov = 0.69 from (0:inf);
    (* desc = "nominal unit current", units = "A" *)
    parameter real inom = 10u from (0:inf);

    real half, level, delay, target, on, rise_delay, fall_delay, overdrive, unit;

    analog begin
        // Split the charge difference over both edges
        rise_delay = td - qdiff / (2 * inom);
        fall_delay = td + qdiff / (2 * inom);
        if (rise_delay <= 0 || fall_delay <= 0) begin
            $strobe("dac16: td %g s is too short for qdiff %g C", td, qdiff);
            $finish(1);
        end

        // Mirror IREF through a square-law diode
        overdrive = (V(IREF, VSS) - vref) / vov + 1;
        if (overdrive > 0)
            overdrive = overdrive + 0.05 * ln(1 + exp(-overdrive / 0.05));
        else
            overdrive = 0.05 * ln(1 + exp(overdrive / 0.05));
        unit = inom * overdrive * overdrive;
        I(IREF, VSS) <+ unit + `LEAK * V(IREF, VSS);

        // Steer every element
        half = 0.5 * V(VDD, VSS);
        on = 0;
        `ELEMENT(0, D0)
        `ELEMENT(1, D1)
        `ELEMENT(2, D2)
        `ELEMENT(3, D3)
        `ELEMENT(4, D4)
        `ELEMENT(5, D5)
        `ELEMENT(6, D6)
        `ELEMENT(7, D7)
        `ELEMENT(8, D8)
        `ELEMENT(9, D9)
        `ELEMENT(10, D10)
        `ELEMENT(11, D11)
        `ELEMENT(12, D12)
        `ELEMENT(13, D13)
        `ELEMENT(14, D14)
        `ELEMENT(15, D15)

        // Sink the steered units
        I(OUTP, VSS) <+ on * (unit + gout * (V(OUTP, VSS) - vmatch));
        I(OUTN, VSS) <+ (16 - on) * (unit + gout * (V(OUTN, VSS) - vmatch));
    end
endmodule
