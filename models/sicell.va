`include "disciplines.vams"

module sicell(iin, iout, ibias, phi1, vdd, vss);
inout iin, iout, ibias, phi1, vdd, vss;
electrical iin, iout, ibias, phi1, vdd, vss;
electrical memory;

// fitted at tt by benches/model.py --fit
parameter real offset = -1.54652e-8;
parameter real gain_error = 4.4025e-3;
parameter real hd2 = -58.719;
parameter real full_scale = 10e-6 from (0:inf);

// input and bias pin at tt
parameter real input_voltage = 0.5466;
parameter real input_resistance = 2.95e3 from (0:inf);
parameter real bias_knee = 0.670;
parameter real bias_resistance = 1e3 from (0:inf);

// The bias pin's current comes from vdd as well, so the cell draws 190.2 uA at the benches' 20 uA bias.
parameter real supply_current = 170.2e-6;

// memory node
parameter real memory_scale = 1e5 from (0:inf);
parameter real hold_capacitance = 1e-12 from (0:inf);
parameter real track_conductance = 0.1 from (0:inf);
parameter real switch_width = 0.01 from (0:inf);

real taken, held, gain, square, closed;

analog begin
    // input
    taken = (V(iin, vss) - input_voltage) / input_resistance;
    I(iin, vss) <+ taken;

    // OpenVAF compiles @(cross()) but runs its body at every step, so the hold is a
    // capacitor that a switch on phi1 connects to the input. The switch turns at vdd/2
    // within a few mV, and the memory is scaled to volts so that vntol does not blur it.
    // Where ngspice steps over a clock edge in one step, gear carries the last tracking
    // slope into the hold, which moved held values by up to 3 nA in the fft bench.
    closed = 0.5 * (1 + tanh((V(phi1, vss) - V(vdd, vss) / 2) / switch_width));
    I(memory, vss) <+ ddt(hold_capacitance * V(memory, vss));
    I(memory, vss) <+ closed * track_conductance * (V(memory, vss) - memory_scale * taken);
    held = V(memory, vss) / memory_scale;

    // We keep the square-law term positive, which is the sign of the transistor cell's HD2 at tt.
    gain = 1 + gain_error;
    square = 2 * gain * pow(10, hd2 / 20) / full_scale;

    // output, sink positive
    I(iout, vss) <+ offset + gain * held + square * held * held;

    // bias pin and supply
    I(vdd, ibias) <+ (V(vdd, ibias) - bias_knee) / bias_resistance;
    I(vdd, vss) <+ supply_current;
end
endmodule
