// Behavioural view of the current-mode full-wave rectifier, for hand-over to the blocks it feeds.

`include "constants.vams"
`include "disciplines.vams"

// Figures and where they come from
//   ibias_nominal         sizing record, [bias] ibias_na
//   rin_length, rin_width sizing record, device RIN (xhigh_po), with the kit's combined xhigh_po
//                         model: 2000 ohm/sq, L - 0.0592 um, W - 0.056 um less 0.0672 (0.69 - W) um
//                         of current crowding, and a head of 188.2 / (W - 0.056 + 1.41) ohm at
//                         each end, 24.86 kOhm in all (the extracted cell reads 24.65 kOhm)
//   vsg_rest, diode_slope, rest_current, quiescent_current, x_rest
//                         operating point of the extracted cell with IBIAS at 28, 40 and 52 nA,
//                         from the quiescent deck of the run below with v(ibias) and v(xdut.x)
//                         printed; scaled with the reference, the rest current, supply current
//                         and level of X stay within 5% of the cell at 28 and 52 nA
//   hold_resistance       X of the extracted cell moved by 57 uV with 4.05 uA driven into VIN
//   trip_current, gain_positive, gain_negative, knee_current
//                         least-squares fit to the seven transfer.error_pct figures and the 10 mV
//                         and 100 mV halves.asymmetry_pct figures of that run, within 0.7 points
//   handover_width, compliance
//                         chosen for smooth Newton steps, far below the 80 nA peak of the 2 mV
//                         tone and the least IOUT of the benches (0.3 V)
// The run: signoff sim signoff/rectifier.toml transfer halves quiescent --corner tt --at temp=27
// --at vdd=1.2 --samples 0 -j 2, on the layout of the sizing record above (tt, 27 C, 1.2 V).
// The fitted trip offset is 2.3% of the rest current, where the design note expects 1 to 2%
// from MN2X (Rectifier circuit, Operation).

module rectifier_model(vdd, vss, vin, ibias, iout, x);
    inout vdd, vss, vin, ibias, iout, x;
    electrical vdd, vss, vin, ibias, iout, x;

    // BIAS
    parameter real ibias_nominal = 40e-9 from (0:inf);
    parameter real vsg_rest = 0.5006 from (0:inf);           // VDD less IBIAS at 40 nA
    parameter real diode_slope = 2.64 from (0:inf);          // 68.2 mV an e-fold at 27 C
    parameter real quiescent_current = 407.2e-9 from (0:inf); // from VDD, the reference included
    parameter real rest_current = 65.42e-9 from (0:inf);
    parameter real x_rest = 0.1379 from (0:inf);

    // INPUT
    parameter real sheet_resistance = 2000 from (0:inf);
    parameter real rin_length = 3.4 from (0:inf);            // um
    parameter real rin_width = 0.35 from (0:inf);            // um
    parameter real hold_resistance = 14 from (0:inf);        // of the loop at X

    // RECTIFIER
    parameter real trip_current = 1.54e-9 from [0:inf);
    parameter real gain_positive = 0.9936 from (0:inf);
    parameter real gain_negative = 0.9834 from (0:inf);
    parameter real knee_current = 50.4e-6 from (0:inf);
    parameter real handover_width = 1e-9 from (0:inf);
    parameter real compliance = 0.05 from (0:inf);           // V across the output sink

    real width_eff, rin, reference, scale, input_current, shifted, rectified, rested;

    // Smooth sum of the two halves
    analog function real half_sum;
        input value, width, gain_up, gain_down, knee;
        real value, width, gain_up, gain_down, knee;
        real magnitude, upper, lower;
        begin
            magnitude = sqrt(value * value + width * width);
            upper = (magnitude + value) / 2;
            lower = (magnitude - value) / 2;
            half_sum = gain_up * upper * (1 + upper / knee) + gain_down * lower;
        end
    endfunction

    analog begin
        // INPUT RESISTOR
        width_eff = rin_width - 0.056;
        rin = sheet_resistance * (rin_length - 0.0592) / (width_eff - 0.0672 * max(0.69 - rin_width, 0))
            + 2 * 188.2 / (width_eff + 1.41);
        input_current = V(vin, x) / rin;
        I(vin, x) <+ input_current;

        // REFERENCE DIODE
        // Every branch of the cell is a copy of the reference, so the rest current, the supply
        // current and the level of X follow the current drawn out of IBIAS.
        reference = ibias_nominal * limexp((V(vdd, ibias) - vsg_rest) / (diode_slope * $vt));
        I(vdd, ibias) <+ reference;
        scale = reference / ibias_nominal;
        I(vdd, vss) <+ (quiescent_current - ibias_nominal) * scale;

        // LOOP AT X
        I(x, vss) <+ (V(x, vss) - x_rest * scale) / hold_resistance;

        // OUTPUT
        // The negative half takes over once the input is trip_current below zero, so it loses
        // twice the trip offset. The rest output is exactly rest_current times the scale.
        shifted = input_current + trip_current;
        rectified = half_sum(shifted, handover_width, gain_positive, gain_negative, knee_current)
            - half_sum(trip_current, handover_width, gain_positive, gain_negative, knee_current);
        rested = rest_current * scale + rectified;
        I(iout, vss) <+ rested * tanh(V(iout, vss) / compliance);
    end
endmodule
