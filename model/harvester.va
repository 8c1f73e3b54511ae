// UHF harvester: the store seen from outside, for any load and any external capacitor

`include "constants.vams"
`include "disciplines.vams"

// Defaults are the model bench's fit at tt (doc/notes/model.md), so that a bare instance is the
// typical harvester at -10 dBm and 953 MHz.
module harvester(store, pg, gnd);
    inout store, pg, gnd;
    electrical store, pg, gnd;
    electrical state;

    // operating point
    parameter real pav_dbm = -10.0;
    parameter real freq = 953e6 from (0:inf);

    // rectifier: three Dickson stages behind the L-match
    parameter real stages = 3 from [1:inf);
    parameter real gain = 84.15 from (0:inf);          // V peak at the rectifier per sqrt(W) available
    parameter real f0 = 904.4e6 from (0:inf);
    parameter real q = 3.347 from [0:inf);
    parameter real vd = 0.3084;                        // forward drop of one diode at 1 mW
    parameter real vdslope = 0.02618 from [0:inf);     // its rise per neper of power
    parameter real rpump = 96.13e3 from [0:inf);       // output resistance of the pump at f0
    parameter real rdiode = 82.0 from [0:inf);         // output resistance of the diodes at 1 mW
    parameter real kdiode = 1.83 from [0:inf);
    parameter real vknee = 0.02 from (0:inf);

    // housekeeping: divider, bias, limiter's OTA and power-good
    parameter real ghk = 0.5956e-6 from [0:inf);       // the divider and the branches' slope
    parameter real ihk = 0.2874e-6 from [0:inf);       // bias branches, once on
    parameter real von = 0.335;
    parameter real vhk = 0.1 from (0:inf);

    // limiter
    parameter real vclamp = 1.2286;
    parameter real gclamp = 0.1758 from [0:inf);
    parameter real vsoft = 1.128e-3 from (0:inf);

    // power-good
    parameter real vrise = 1.1127;
    parameter real vfall = 0.8869;
    parameter real vwidth = 0.005 from (0:inf);
    parameter real tpg = 50e-9 from (0:inf);
    parameter real rpg = 1e3 from (0:inf);

    // on-chip storage
    parameter real cstore = 200e-12 from [0:inf);

    real pav, match, vpeak, drop, voc, rout, v, irect, ihouse, ishunt, threshold, target;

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

    analog begin
        v = V(store, gnd);

        // open-circuit level and output resistance
        pav = 1e-3 * pow(10, pav_dbm / 10);
        match = 1 / sqrt(1 + q * q * pow(freq / f0 - f0 / freq, 2));
        vpeak = gain * match * sqrt(pav);
        drop = max(vd + vdslope * ln(pav / 1e-3), 0);
        voc = 2 * stages * (vpeak - drop);
        rout = rpump * f0 / freq + rdiode * pow(1e-3 / pav, kdiode);

        // the current falls to zero at the light-load level voc
        irect = vknee / rout * softplus((voc - v) / vknee);

        ihouse = ghk * v + ihk * 0.5 * (1 + tanh((v - von) / vhk));
        ishunt = gclamp * vsoft * softplus((v - vclamp) / vsoft);

        I(store, gnd) <+ ihouse + ishunt - irect + cstore * ddt(v);

        // power-good with hysteresis: state holds 0 or 1 and moves the threshold
        threshold = vrise - (vrise - vfall) * V(state, gnd);
        target = 0.5 * (1 + tanh((v - threshold) / vwidth));
        I(state, gnd) <+ V(state, gnd) - target + tpg * ddt(V(state, gnd));
        I(pg, gnd) <+ (V(pg, gnd) - v * V(state, gnd)) / rpg;
    end
endmodule
