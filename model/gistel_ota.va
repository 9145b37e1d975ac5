`include "constants.vams"
`include "disciplines.vams"

module gistel_ota(inp, inn, outp, outn, vocm, vdd, vss);
    inout inp, inn, outp, outn, vocm, vdd, vss;
    electrical inp, inn, outp, outn, vocm, vdd, vss;
    electrical delayed;

    // small signal, per side of the pair
    parameter real gm = 100e-6 from (0:inf);
    parameter real rout = 30e6 from (0:inf);
    parameter real cout = 50e-15 from [0:inf);
    parameter real fpole = 100e6 from (0:inf);

    // input capacitance: each input to vss, inp's excess over inn, and between the inputs
    parameter real cin = 100e-15 from [0:inf);
    parameter real cskew = 0;
    parameter real cind = 0 from [0:inf);

    // output conductance against the differential output, as a share of its value at rest
    parameter real vslope = 0.03 from (0:inf);
    parameter real vedgep = 0.6 from (0:inf);
    parameter real vedgen = 0.6 from (0:inf);
    parameter real loss1 = 0;
    parameter real loss2 = 0;
    parameter real loss3 = 0;
    parameter real loss4 = 0;

    // output capacitance added by the differential output, each side
    parameter real cswing1 = 0;
    parameter real cswing2 = 0;
    parameter real cswing3 = 0;
    parameter real cswing4 = 0;
    parameter real cswing5 = 0;
    parameter real cswing6 = 0;
    parameter real cswing7 = 0;
    parameter real cswing8 = 0;

    // output common mode from vocm against the differential output, as the cmfb holds and rectifies it
    parameter real shift0 = 0;
    parameter real shift1 = 0;
    parameter real shift2 = 0;
    parameter real shift3 = 0;
    parameter real shift4 = 0;
    parameter real shift5 = 0;
    parameter real shift6 = 0;

    // beyond this differential output the polynomials keep the value they reach at it
    parameter real vfit = 0.6 from (0:inf);

    // large signal
    parameter real itail = 10e-6 from (0:inf);
    parameter real gcm = 1e-3 from (0:inf);
    parameter real iq = 0 from [0:inf);

    // input-referred noise, V/rtHz and Hz
    parameter real vnoise = 20e-9 from [0:inf);
    parameter real fcorner = 10e3 from [0:inf);

    // an edge term grows as a straight line once it has cut the gain by 80 dB, to keep newton steps finite
    localparam real edgemax = ln(1e4);

    // integral of exp(x), with exp(x) continued as a straight line above edgemax
    analog function real rising;
        input x;
        real x, over;
        begin
            over = max(x - edgemax, 0);
            rising = exp(min(x, edgemax)) * (1 + over + 0.5 * over * over);
        end
    endfunction

    real vid, vod, vcm, drive, inside, rest, polynomial, slope, held, charge, added, shift;

    analog begin
        vid = V(inp, inn);
        vod = V(outp, outn);
        inside = min(max(vod, -vfit), vfit);

        // common mode held at vocm plus the transistors' shift(v) = shift0 + shift1 v + ... + shift6 v^6
        shift = shift0 + inside * (shift1 + inside * (shift2 + inside * (shift3 + inside * (shift4
                + inside * (shift5 + inside * shift6)))));
        vcm = 0.5 * (V(outp, vss) + V(outn, vss)) - V(vocm, vss) - shift;

        // input capacitance
        I(inp, vss) <+ ddt((cin + 0.5 * cskew) * V(inp, vss));
        I(inn, vss) <+ ddt((cin - 0.5 * cskew) * V(inn, vss));
        I(inp, inn) <+ ddt(cind * V(inp, inn));

        // input noise and the non-dominant pole, on a one-ohm node
        I(delayed) <+ V(delayed) - vid;
        I(delayed) <+ ddt(V(delayed)) / (`M_TWO_PI * fpole);
        I(delayed) <+ white_noise(vnoise * vnoise, "white");
        I(delayed) <+ flicker_noise(vnoise * vnoise * fcorner, 1, "flicker");

        // transconductance, limited by the tail current
        drive = 0.5 * itail * tanh(gm * V(delayed) / itail);

        // output conductance g(v) = (1 / rout) * loss(v), so the incremental gain is gm * rout / loss(vod)
        // loss(v) = 1 + loss1 v + loss2 v^2 + loss3 v^3 + loss4 v^4
        //           + exp((v - vedgep) / vslope) - exp(-vedgep / vslope)
        //           + exp(-(v + vedgen) / vslope) - exp(-vedgen / vslope)
        // held is the integral of g from rest to vod, shared by the two sides
        polynomial = inside * inside * (loss1 / 2 + inside * (loss2 / 3 + inside * (loss3 / 4 + inside * loss4 / 5)));
        slope = inside * (loss1 + inside * (loss2 + inside * (loss3 + inside * loss4)));
        rest = exp(-vedgep / vslope) + exp(-vedgen / vslope);
        held = 0.5 / rout * (vod * (1 - rest) + polynomial + slope * (vod - inside)
               + vslope * (rising((vod - vedgep) / vslope) - rising(-vedgep / vslope))
               - vslope * (rising(-(vod + vedgen) / vslope) - rising(-vedgen / vslope)));

        // output capacitance c(v) = cout + cswing1 v + ... + cswing8 v^8 on each side
        // charge is half the integral of the added part, as a floating capacitor between the outputs
        charge = inside * inside * (cswing1 / 2 + inside * (cswing2 / 3 + inside * (cswing3 / 4 + inside * (cswing4 / 5
                 + inside * (cswing5 / 6 + inside * (cswing6 / 7 + inside * (cswing7 / 8 + inside * cswing8 / 9)))))));
        added = inside * (cswing1 + inside * (cswing2 + inside * (cswing3 + inside * (cswing4 + inside * (cswing5
                + inside * (cswing6 + inside * (cswing7 + inside * cswing8)))))));
        charge = 0.5 * (charge + added * (vod - inside));

        I(outp, vss) <+ -drive + held + gcm * vcm + ddt(cout * V(outp, vss) + charge);
        I(outn, vss) <+ drive - held + gcm * vcm + ddt(cout * V(outn, vss) - charge);

        // supply current
        I(vdd, vss) <+ iq;
    end
endmodule
