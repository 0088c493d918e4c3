// LAKRO OTA macromodel

`include "constants.vams"
`include "disciplines.vams"

module lakro_ota(inp, inn, outp, outn, vcm);
    inout inp, inn, outp, outn, vcm;
    electrical inp, inn, outp, outn, vcm;
    electrical x;

    parameter real a0 = 3000 from (0:inf);
    parameter real fu = 200e6 from (0:inf);
    parameter real vswing = 1.0 from (0:inf);
    parameter real a3 = 0;

    real vd, vout;

    analog begin
        vd = V(inp, inn);

        // Dominant pole at fu / a0, with the state x as the voltage of a 1 ohm node
        I(x) <+ V(x) - a0 * (vd + a3 * vd * vd * vd);
        I(x) <+ a0 / (`M_TWO_PI * fu) * ddt(V(x));

        // Output limit, split about vcm
        vout = vswing * tanh(V(x) / vswing);
        V(outp, vcm) <+ vout / 2;
        V(outn, vcm) <+ -vout / 2;
    end
endmodule
