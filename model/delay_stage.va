// Delay stage of the behavioural ring: the output slews rail to rail at a rate set by td
`include "disciplines.vams"

// The stage's node capacitance is a plain capacitor of cnode in the netlist, outside the module,
// because ngspice limits the time step by the truncation error of its own capacitors only.
module delay_stage(vdd, vss, in, out, td);
    inout vdd, vss, in, out, td;
    electrical vdd, vss, in, out, td;

    parameter real polarity = -1 from [-1:1];
    parameter real gain = 100 from (0:inf);
    parameter real vclamp = 0.02 from (0:inf);
    parameter real cnode = 1e-15 from (0:inf);
    parameter real resolution = 1e-14 from (0:inf);
    parameter real window = 0 from [0:0.5];
    parameter integer land = 1 from [0:1];

    real swing, switched, rate, level, drive, speed;

    analog begin
        // floored, so the first Newton pass with the supply at zero divides by no zero
        swing = max(V(vdd, vss), 0.1);
        switched = polarity * tanh(gain * (V(in, vss) - swing / 2) / swing);

        // td is the delay from input to output at half swing, read in ns; the output ramps
        // through half the swing in that time
        rate = swing / (2e-9 * max(V(td, vss), 1e-4));

        // the ramp stops softly at each rail
        level = V(out, vss);
        if (switched > 0)
            drive = switched * tanh((swing - level) / vclamp);
        else
            drive = switched * tanh(level / vclamp);

        // The time step may not carry the output past half swing, so the next stage switches on
        // a time point; the ramp is straight, so the step lands within 1 fs of the crossing, a
        // hundred-thousandth of the swing beyond it, where a bridge at half swing has seen it. While
        // the input switches, steps stay at the resolution, because the trapezoidal rule would
        // otherwise start the ramp half a step late. A stage fed by a bridge, whose crossing no
        // stage has landed on, keeps the resolution while its input is within window of half
        // swing. A stage whose edge no bridge or stage reads (land = 0) bounds no step.
        speed = rate * abs(drive);
        if (land == 0)
            speed = 0;
        else if (abs(switched) < 0.999 || abs(V(in, vss) - swing / 2) < window * swing)
            $bound_step(resolution);
        else if (speed > 0 && ((drive > 0 && level < swing * (0.5 + 1e-5)) || (drive < 0 && level > swing * (0.5 - 1e-5))))
            $bound_step(max(abs(level - swing * (0.5 + (drive > 0 ? 1e-5 : -1e-5))) / speed, 1e-15));

        // An operating point sees the settled level instead, because Newton finds no slope on
        // the saturated ramp away from the rail. ngspice's transient operating point is not
        // "static" to OSDI and fails on a free ring, so the benches start transients with uic.
        if (analysis("static"))
            I(out, vss) <+ 1e-3 * (V(out, vss) - swing * (1 + switched) / 2);
        else
            I(out, vss) <+ -cnode * rate * drive;
    end
endmodule
