// ======================================================================
// snola_lna.va   SNOLA behavioural model: two tuned stages
// ======================================================================
//
// Differential in, differential out. The input is a matched resistive
// port. Each stage is a transconductance that compresses as a tanh into
// a parallel R, L and C, and adds a white noise current at its node:
//
//   stage 1:  i1 = isat1 tanh(gm1 V(inp,inn) / isat1)  into node n1
//   stage 2:  i2 = isat2 tanh(gm2 V(n1) / isat2)       into V(outp,outn)
//
// Each inductor current is carried by an internal node j as V(j) / rj,
// so that v = L di/dt is the current law at j, with ddt as the only
// time operator. OpenVAF is continuous-time only: nothing here uses
// cross, timer, transition, idtmod or absdelay.
//
// The parameters are fitted at each corner by meas/model.py from runs
// of the amplifier with its extracted core.

`include "disciplines.vams"
`include "constants.vams"

module snola_lna(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical n1, j1, j2;

    parameter real rin   = 100.0   from (0:inf);   // input port, differential (ohm)
    parameter real gm1   = 50e-3   from (0:inf);   // stage 1 transconductance (S)
    parameter real isat1 = 10e-3   from (0:inf);   // stage 1 compression current (A)
    parameter real r1    = 100.0   from (0:inf);   // node 1 loss (ohm)
    parameter real l1    = 50e-12  from (0:inf);   // node 1 inductance (H)
    parameter real c1    = 25e-15  from (0:inf);   // node 1 capacitance (F)
    parameter real in1   = 10e-12  from [0:inf);   // stage 1 noise current (A/sqrt(Hz))
    parameter real gm2   = 50e-3   from (0:inf);   // stage 2 transconductance (S)
    parameter real isat2 = 10e-3   from (0:inf);   // stage 2 compression current (A)
    parameter real r2    = 100.0   from (0:inf);   // output node loss, differential (ohm)
    parameter real l2    = 50e-12  from (0:inf);   // output node inductance (H)
    parameter real c2    = 25e-15  from (0:inf);   // output node capacitance (F)
    parameter real in2   = 10e-12  from [0:inf);   // stage 2 noise current (A/sqrt(Hz))
    parameter real rj    = 1e3     from (0:inf);   // scale of the inductor-current nodes (ohm)

    analog begin
        // input port
        I(inp, inn) <+ V(inp, inn) / rin;

        // stage 1 into node 1
        I(n1) <+ -isat1 * tanh(gm1 * V(inp, inn) / isat1);
        I(n1) <+ V(n1) / r1 + c1 * ddt(V(n1)) + V(j1) / rj;
        I(j1) <+ (l1 * ddt(V(j1) / rj) - V(n1)) / rj;
        I(n1) <+ white_noise(in1 * in1, "stage1");

        // stage 2 into the output node
        I(outp, outn) <+ -isat2 * tanh(gm2 * V(n1) / isat2);
        I(outp, outn) <+ V(outp, outn) / r2 + c2 * ddt(V(outp, outn)) + V(j2) / rj;
        I(j2) <+ (l2 * ddt(V(j2) / rj) - V(outp, outn)) / rj;
        I(outp, outn) <+ white_noise(in2 * in2, "stage2");
    end
endmodule
