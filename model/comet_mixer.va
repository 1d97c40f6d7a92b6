`include "constants.vams"
`include "disciplines.vams"

module comet_mixer(rf, lop, lon, if_out);
    inout rf, lop, lon, if_out;
    electrical rf, lop, lon, if_out;
    electrical collector;  // differential IF voltage ahead of the amplifier's limit, on a 1 ohm node

    // PORTS
    parameter real rin = 50 from (0:inf);       // RF input resistance, giving the pin the chain's share of the source at 5.8 GHz, ohm
    parameter real rlo = 50 from (0:inf);       // each LO port to ground, likewise at 5.7 GHz, ohm
    parameter real rout = 1 from (0:inf);       // IF output, stiff: the fitted transimpedance already carries the load

    // INPUT STAGE
    parameter real gm = 0.02;                   // differential RF current over the rf pin voltage, A/V
    parameter real g3 = 0;                      // third-order term, A/V^3
    parameter real isat = 1 from (0:inf);       // limit of the differential RF current, A
    parameter real nin = 2 from (0:inf);        // sharpness of that limit: 1 is soft, 10 nearly a clip

    // QUAD
    parameter real vsw = 0.05 from (0:inf);     // switching voltage, referred to the LO ports, V

    // IF PATH
    parameter real zt = 1000;                   // transimpedance, quad collectors to if_out at DC, V/A
    parameter real fp = 1e9 from (0:inf);       // IF pole, Hz
    parameter real vsat = 1 from (0:inf);       // output limit of the IF amplifier, V
    parameter real nout = 2 from (0:inf);       // sharpness of that limit
    parameter real vout = 1.3;                  // IF output level, V

    real vrf, ilinear, irf, iif, vif;

    analog begin
        // PORTS
        I(rf) <+ V(rf)/rin;
        I(lop) <+ V(lop)/rlo;
        I(lon) <+ V(lon)/rlo;

        // INPUT STAGE
        vrf = V(rf);
        ilinear = gm*vrf + g3*vrf*vrf*vrf;
        irf = ilinear/pow(1 + pow(ilinear*ilinear/(isat*isat), nin), 0.5/nin);

        // QUAD
        iif = irf*tanh(V(lop, lon)/vsw);

        // IF PATH
        I(collector) <+ V(collector) + ddt(V(collector))/(`M_TWO_PI*fp) - zt*iif;
        vif = V(collector)/pow(1 + pow(V(collector)*V(collector)/(vsat*vsat), nout), 0.5/nout);
        I(if_out) <+ (V(if_out) - vout - vif)/rout;
    end
endmodule
