// Delay stage of the behavioural ring: the output slews rail to rail at a rate set by td
`include "disciplines.vams"

// The stage's node capacitance is a plain capacitor of cnode in the netlist, outside the module.
// The model deck integrates with backward Euler (maxord=1), which is exact for the constant
// current of a ramp as long as the current switches just after a time point. Every stage
// therefore lands a time point on its own output crossing, and the stage it drives switches a
// little past that point.
module delay_stage(vdd, vss, in, out, td);
    inout vdd, vss, in, out, td;
    electrical vdd, vss, in, out, td;

    parameter real polarity = -1 from [-1:1];
    parameter real gain = 1e6 from (0:inf);
    parameter real vclamp = 0.02 from (0:inf);
    parameter real cnode = 1e-15 from (0:inf);
    parameter real resolution = 1e-13 from (0:inf);
    parameter real ramp = 0 from [0:inf);
    parameter integer land = 1 from [0:1];

    real swing, half, awaiting, centre, switched, rate, level, drive, speed, distance;

    analog begin
        // floored, so the first Newton pass with the supply at zero divides by no zero
        swing = max(V(vdd, vss), 0.1);
        half = swing / 2;
        level = V(out, vss);

        // Hysteresis of 3e-5 of the swing. The input switches the stage just past the point
        // where the driving stage landed (1.5e-5 past half), so the switch falls inside the
        // next step and never inside the landing step. awaiting is +1 while the stage waits
        // for a rising input.
        awaiting = -polarity * tanh((level - half) / (0.01 * swing));
        centre = half + 3e-5 * swing * awaiting;
        switched = polarity * tanh(gain * (V(in, vss) - centre) / swing);

        // td is the delay from input to output at half swing, read in ns; the output ramps
        // through half the swing in that time
        rate = swing / (2e-9 * max(V(td, vss), 1e-4));

        // the ramp stops softly at each rail
        if (switched > 0)
            drive = switched * tanh((swing - level) / vclamp);
        else
            drive = switched * tanh(level / vclamp);
        speed = rate * abs(drive);

        // own crossing: the step ends 1.5e-5 of the swing past half, where a bridge has seen it
        if (land == 1 && speed > 0) begin
            if (drive > 0 && level < swing * (0.5 + 1e-5))
                $bound_step(max((swing * (0.5 + 1.5e-5) - level) / speed, resolution));
            else if (drive < 0 && level > swing * (0.5 - 1e-5))
                $bound_step(max((level - swing * (0.5 - 1.5e-5)) / speed, resolution));
        end

        // An input from a bridge ramps rail to rail in ramp seconds. The step ends 1e-4 of the
        // swing short of the centre, far enough that the stage has not started to switch.
        if (ramp > 0) begin
            distance = (centre - V(in, vss)) * awaiting;
            if (distance > 1e-4 * swing && V(in, vss) > 1e-3 * swing && V(in, vss) < 0.999 * swing)
                $bound_step(max((distance - 1e-4 * swing) * ramp / swing, resolution));
        end

        // An operating point sees the settled level instead, because Newton finds no slope on
        // the saturated ramp away from the rail. ngspice's transient operating point is not
        // "static" to OSDI and fails on a free ring, so the benches start transients with uic.
        if (analysis("static"))
            I(out, vss) <+ 1e-3 * (level - swing * (1 + switched) / 2);
        else
            I(out, vss) <+ -cnode * rate * drive;
    end
endmodule
