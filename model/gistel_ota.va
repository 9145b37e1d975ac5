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
    parameter real cin = 100e-15 from [0:inf);
    parameter real fpole = 100e6 from (0:inf);

    // large signal
    parameter real vswing = 1.4 from (0:inf);
    parameter real sharpness = 2 from [1:inf);
    parameter real itail = 10e-6 from (0:inf);
    parameter real gcm = 1e-3 from (0:inf);
    parameter real iq = 0 from [0:inf);

    // input-referred noise, V/rtHz and Hz
    parameter real vnoise = 20e-9 from [0:inf);
    parameter real fcorner = 10e3 from [0:inf);

    // the output conductance follows its curve up to this share of vswing and then a straight line
    localparam real knee = 0.9999;

    real vid, vod, vcm, drive, ratio, stretch, held, slope;

    analog begin
        vid = V(inp, inn);
        vod = V(outp, outn);
        vcm = 0.5 * (V(outp, vss) + V(outn, vss)) - V(vocm, vss);

        // input capacitance
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));

        // input noise and the non-dominant pole, on a one-ohm node
        I(delayed) <+ V(delayed) - vid;
        I(delayed) <+ ddt(V(delayed)) / (`M_TWO_PI * fpole);
        I(delayed) <+ white_noise(vnoise * vnoise, "white");
        I(delayed) <+ flicker_noise(vnoise * vnoise * fcorner, 1, "flicker");

        // transconductance, limited by the tail current
        drive = 0.5 * itail * tanh(gm * V(delayed) / itail);

        // output resistance, shaped so that the dc transfer is a soft clip at vswing
        // vod = vswing * u / (1 + |u|^sharpness)^(1 / sharpness), u = gm * rout * vid / vswing
        ratio = vod / vswing;
        if (abs(ratio) < knee) begin
            stretch = ratio / pow(1 - pow(abs(ratio), sharpness), 1 / sharpness);
        end else begin
            slope = pow(1 - pow(knee, sharpness), -1 / sharpness - 1);
            stretch = (ratio > 0 ? 1 : -1) * (knee / pow(1 - pow(knee, sharpness), 1 / sharpness)
                      + (abs(ratio) - knee) * slope);
        end
        held = 0.5 * vswing / rout * stretch;

        I(outp, vss) <+ -drive + held + gcm * vcm + ddt(cout * V(outp, vss));
        I(outn, vss) <+ drive - held + gcm * vcm + ddt(cout * V(outn, vss));

        // supply current
        I(vdd, vss) <+ iq;
    end
endmodule
