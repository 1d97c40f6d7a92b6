`include "constants.vams"
`include "disciplines.vams"

module comet_mixer(rf, lop, lon, if_out);
    inout rf, lop, lon, if_out;
    electrical rf, lop, lon, if_out;
    electrical collector;  // differential IF voltage ahead of the amplifier's limit, on a 1 ohm node
    electrical power, envelope;  // RF power v^2 through two poles, V^2 on 1 ohm nodes

    // PORTS
    parameter real rin = 50 from (0:inf);       // RF input resistance, giving the pin the chain's share of the source at 5.8 GHz, ohm
    parameter real rlo = 50 from (0:inf);       // each LO port to ground, likewise at 5.7 GHz, ohm
    parameter real rout = 1 from (0:inf);       // IF output, stiff: the fitted transimpedance already carries the load

    // INPUT STAGE
    parameter real gm = 0.02;                   // differential RF current over the rf pin voltage, A/V
    parameter real g3 = 0;                      // third-order term, A/V^3
    parameter real g5 = 0;                      // fifth-order term, A/V^5
    parameter real ge = 0;                      // envelope term, per rate of change of the envelope, A s/V^3
    parameter real gq = 0;                      // charge term, d(gq v^3)/dt, A s/V^3
    parameter real fenv = 1e8 from (0:inf);     // corner of each envelope pole, Hz
    parameter real isat = 0 from [0:inf);       // limit of the differential RF current, A; 0 leaves it unlimited
    parameter real nin = 2 from (0:inf);        // sharpness of that limit: 1 is soft, 10 nearly a clip

    // QUAD
    parameter real vsw = 0.05 from (0:inf);     // switching voltage, referred to the LO ports, V

    // IF PATH
    parameter real zt = 1000;                   // transimpedance, quad collectors to if_out at DC, V/A
    parameter real fp = 1e9 from (0:inf);       // IF pole, Hz
    parameter real vsat = 1 from (0:inf);       // output limit of the IF amplifier, V
    parameter real nout = 2 from (0:inf);       // sharpness of that limit
    parameter real vout = 1.3;                  // IF output level, V

    real vrf, slope, ilinear, irf, iif, vif;

    analog begin
        // PORTS
        I(rf) <+ V(rf)/rin;
        I(lop) <+ V(lop)/rlo;
        I(lon) <+ V(lon)/rlo;

        // INPUT STAGE
        // The envelope term follows only a changing envelope, such as the beat of two tones, so it
        // adds third-order products without compressing a single tone. The charge term puts both
        // products in quadrature with one sign, where the envelope term gives them opposite signs.
        vrf = V(rf);
        I(power) <+ V(power) + ddt(V(power))/(`M_TWO_PI*fenv) - vrf*vrf;
        I(envelope) <+ V(envelope) + ddt(V(envelope))/(`M_TWO_PI*fenv) - V(power);
        slope = ddt(V(envelope));
        ilinear = gm*vrf + g3*vrf*vrf*vrf + g5*vrf*vrf*vrf*vrf*vrf + ge*vrf*slope + ddt(gq*vrf*vrf*vrf);
        if (isat > 0)
            irf = ilinear/pow(1 + pow(ilinear*ilinear/(isat*isat), nin), 0.5/nin);
        else
            irf = ilinear;

        // QUAD
        iif = irf*tanh(V(lop, lon)/vsw);

        // IF PATH
        I(collector) <+ V(collector) + ddt(V(collector))/(`M_TWO_PI*fp) - zt*iif;
        vif = V(collector)/pow(1 + pow(V(collector)*V(collector)/(vsat*vsat), nout), 0.5/nout);
        I(if_out) <+ (V(if_out) - vout - vif)/rout;
    end
endmodule
