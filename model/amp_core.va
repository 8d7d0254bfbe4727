// Behavioural model of amp_core: a saturating transconductance around its bias point
`include "disciplines.vams"

module amp_core_model(XI, XO, EN, VDDA, VSS);
    inout XI, XO, EN, VDDA, VSS;
    electrical XI, XO, EN, VDDA, VSS;

    // small signal at code 011, fitted from an AC run of the transistors
    parameter real gm = 400e-9 from (0:inf);
    parameter real gout = 10e-9 from [0:inf);
    parameter real gin = 0 from [0:inf);
    parameter real rfb = 1e10 from (0:inf);
    parameter real cin = 1e-12 from [0:inf);
    parameter real cout = 0.3e-12 from [0:inf);
    parameter real cfb = 0.1e-12 from [0:inf);
    parameter real vq = 0.2;

    // large signal, fitted from the fundamental of the output current
    parameter real isat = 10e-9 from (0:inf);

    // EN: share of the drive kept by the keeper, and the pin's switching level
    parameter real keep = 0.06 from [0:1];
    parameter real ven = 0.6;
    parameter real ven_width = 0.05 from (0:inf);

    // VDDA supply current with EN high and low
    parameter real ion = 9e-9 from [0:inf);
    parameter real ioff = 0.3e-9 from [0:inf);

    real enabled, drive, vin;

    analog begin
        enabled = 0.5 * (1 + tanh((V(EN, VSS) - ven) / ven_width));
        drive = enabled * (1 - keep) + keep;
        vin = V(XI, VSS) - vq;

        // i = -Isat tanh(gm v / Isat) (en (1 - k) + k), into XO
        I(VSS, XO) <+ -isat * tanh(gm * vin / isat) * drive;
        I(XO, VSS) <+ gout * drive * (V(XO, VSS) - vq);

        // feedback pseudo-resistor and input loss
        I(XO, XI) <+ V(XO, XI) / rfb;
        I(XI, VSS) <+ gin * vin;

        I(XI, VSS) <+ cin * ddt(V(XI, VSS));
        I(XO, VSS) <+ cout * ddt(V(XO, VSS));
        I(XI, XO) <+ cfb * ddt(V(XI, XO));

        I(VDDA, VSS) <+ ioff + (ion - ioff) * enabled;
    end
endmodule
