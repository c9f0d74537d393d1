// Wurtrim core, behavioural model: the two-stage Miller OTA with its offset-trim DAC.
// Same ports as the subcircuit wurtrim_core. Every parameter is fitted per corner by the model bench
// (python3 -m wurtrim.model) from simulations of the blocks' transistors.
// Continuous-time only, as OpenVAF requires: no cross, timer, transition, idtmod or absdelay.
// vbp and vbt are the bias block's references; the model draws nothing from them.
//
// Signal path: vd = inp - inn + vos(code)
//              x1: first stage into the Miller capacitor, gain a0, pole at gbw/a0, slew-limited
//              x2, x3: the second stage's pole pair (natural frequency f2, quality q2)
//              y = x2 + (1/wz) dx2/dt: the nulling resistor's zero
//              out: y behind the output resistance

`include "disciplines.vams"
`include "constants.vams"

module wurtrim_core_va(vdd, vss, inp, inn, out, vbp, vbt, trim5, trim4, trim3, trim2, trim1, trim0);
    inout vdd, vss, inp, inn, out, vbp, vbt, trim5, trim4, trim3, trim2, trim1, trim0;
    electrical vdd, vss, inp, inn, out, vbp, vbt, trim5, trim4, trim3, trim2, trim1, trim0;
    // internal states, as voltages: x1 the Miller node, x2 the pole pair's output, x3 its rate over w2
    electrical x1, x2, x3;

    parameter real a0 = 4000 from (0:inf);              // DC gain behind rout, V/V
    parameter real gbw = 40e6 from (0:inf);             // gain-bandwidth product, Hz
    parameter real f2 = 100e6 from (0:inf);             // second pole pair, natural frequency, Hz
    parameter real q2 = 1 from (0:inf);                 // second pole pair, quality factor
    parameter real fz = 60e6 from (0:inf);              // zero of the nulling resistor, Hz
    parameter real sr_rise = 50e6 from (0:inf);         // slew limit of a rising output, V/s
    parameter real sr_fall = 50e6 from (0:inf);         // slew limit of a falling output, V/s
    parameter real cinp = 0.5e-12 from [0:inf);         // capacitance at inp, F
    parameter real cinn = 0.5e-12 from [0:inf);         // capacitance at inn, F
    parameter real rout = 400 from (0:inf);             // output resistance at the loop's crossover, Ohm
    parameter real vos0 = 0;                            // input offset at code 0, V
    parameter real lsb_lower = 0.6e-3 from [0:inf);     // offset step of one magnitude LSB with sign 0, V
    parameter real lsb_raise = 0.6e-3 from [0:inf);     // offset step of one magnitude LSB with sign 1, V
    parameter real iq = 0.45e-3 from [0:inf);           // supply current, A
    parameter real vlogic = 0.05 from (0:inf);          // width of a trim pin's threshold, V
    parameter real cnorm = 1e-12 from (0:inf);          // scale of the internal states' currents, F

    real half, sign, magnitude, vos, vd, drive, rate, y;

    analog begin
        // trim pins: static levels from the fuses, read against half the supply
        half = 0.5 * V(vdd, vss);
        sign = 0.5 * (1 + tanh((V(trim5, vss) - half) / vlogic));
        magnitude = 16 * 0.5 * (1 + tanh((V(trim4, vss) - half) / vlogic))
                  + 8 * 0.5 * (1 + tanh((V(trim3, vss) - half) / vlogic))
                  + 4 * 0.5 * (1 + tanh((V(trim2, vss) - half) / vlogic))
                  + 2 * 0.5 * (1 + tanh((V(trim1, vss) - half) / vlogic))
                  + 1 * 0.5 * (1 + tanh((V(trim0, vss) - half) / vlogic));

        // offset against the code: sign 0 lowers the output, sign 1 raises it
        vos = vos0 + magnitude * (sign * lsb_raise - (1 - sign) * lsb_lower);

        // input capacitances
        I(inp, vss) <+ cinp * ddt(V(inp, vss));
        I(inn, vss) <+ cinn * ddt(V(inn, vss));

        // first stage into the Miller node: gain a0, dominant pole at gbw/a0
        vd = V(inp, inn) + vos;
        drive = `M_TWO_PI * gbw / a0 * (a0 * vd - V(x1, vss));

        // slew limits, one for each direction, reached smoothly
        rate = drive > 0 ? sr_rise * tanh(drive / sr_rise) : sr_fall * tanh(drive / sr_fall);
        I(x1, vss) <+ cnorm * ddt(V(x1, vss)) - cnorm * rate;

        // second stage: the pole pair, d(x2)/dt = w2 x3 and d(x3)/dt = w2 (x1 - x2 - x3/q2)
        I(x2, vss) <+ cnorm * ddt(V(x2, vss)) - cnorm * `M_TWO_PI * f2 * V(x3, vss);
        I(x3, vss) <+ cnorm * ddt(V(x3, vss)) - cnorm * `M_TWO_PI * f2 * (V(x1, vss) - V(x2, vss) - V(x3, vss) / q2);

        // the nulling resistor's zero, (1 + s/wz) on x2, written without a derivative
        y = V(x2, vss) + f2 / fz * V(x3, vss);

        // output resistance
        I(out, vss) <+ (V(out, vss) - y) / rout;

        // supply current
        I(vdd, vss) <+ iq;
    end
endmodule
