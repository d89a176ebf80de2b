`include "constants.vams"
`include "disciplines.vams"

`define relu(x) (knee * (max(x, 0) / knee + ln(1 + exp(-abs(x) / knee))))

module boult_model(store, out, on, power, gnd);
    inout store, out, gnd;
    output on, power;
    electrical store, out, on, power, gnd;
    electrical state, terminal, stack_a, stack_b;

    // GENERATOR
    (* type="instance" *) parameter real vamp = 1.2 from (0:inf);
    (* type="instance" *) parameter real fgen = 100 from (0:inf);

    // BOOSTER
    parameter real generator_resistance = 1e3 from (0:inf);
    parameter real flying_capacitance = 1e-6 from (0:inf);
    parameter integer stages = 4 from [1:inf);
    parameter real charge_resistance = 50 from (0:inf);
    parameter real transfer_resistance = 200 from (0:inf);
    parameter real knee = 1e-5 from (0:inf);

    // LIMITER
    parameter real limiter_bias = 0.1e-6 from [0:inf);
    parameter real limiter_divider = 23e6 from (0:inf);
    parameter real limiter_full = 1.4e-3 from (0:inf);
    parameter real limiter_onset = 3.5 from (0:inf);
    parameter real limiter_onset_current = 10e-6 from (0:inf);
    parameter real limiter_slope = 5e-3 from (0:inf);

    // MONITOR
    parameter real turn_on = 3.15 from (0:inf);
    parameter real turn_off = 2.8 from (0:inf);
    parameter real trim_step = 2.5e-3;
    (* type="instance" *) parameter integer trim = 0 from [-31:31];
    parameter real monitor_current = 0.4e-6 from [0:inf);
    parameter real comparator_width = 2e-3 from (0:inf);
    parameter real comparator_time = 1e-6 from (0:inf);

    // SWITCH AND LDO
    parameter real switch_leakage = 1e-9 from [0:inf);
    parameter real quiescent = 6e-6 from [0:inf);
    parameter real vreg = 1.2 from (0:inf);
    parameter real dropout = 0.1 from [0:inf);

    real v, emf, drive, stack_charging, stack_stacked, charge_current, transfer_current;
    real flow_a, flow_b, generator_power;
    real limiter_current, limiter_middle;
    real threshold, target, s, supply_current;

    analog begin
        v = V(store, gnd);

        // GENERATOR
        emf = vamp * sin(2 * `M_PI * fgen * $abstime);
        drive = abs(emf);

        // BOOSTER
        // Branch A charges its capacitors in parallel from the generator while branch B stacks
        // its own in series with the generator onto the storage node, and the two swap at every
        // zero crossing. The terminal node is the rectified generator voltage behind its resistor.
        if (emf >= 0) begin
            stack_charging = V(stack_a, gnd);
            stack_stacked = V(stack_b, gnd);
        end else begin
            stack_charging = V(stack_b, gnd);
            stack_stacked = V(stack_a, gnd);
        end
        charge_current = `relu(V(terminal, gnd) - stack_charging) / charge_resistance;
        transfer_current = `relu(V(terminal, gnd) + stages * stack_stacked - v) / transfer_resistance;
        I(terminal, gnd) <+ (V(terminal, gnd) - drive) / generator_resistance + charge_current + transfer_current;

        if (emf >= 0) begin
            flow_a = charge_current / stages;
            flow_b = -transfer_current;
        end else begin
            flow_a = -transfer_current;
            flow_b = charge_current / stages;
        end
        I(stack_a, gnd) <+ flying_capacitance * ddt(V(stack_a, gnd)) - flow_a + 1e-12 * V(stack_a, gnd);
        I(stack_b, gnd) <+ flying_capacitance * ddt(V(stack_b, gnd)) - flow_b + 1e-12 * V(stack_b, gnd);
        generator_power = V(terminal, gnd) * (charge_current + transfer_current);

        // LIMITER
        limiter_middle = limiter_onset + limiter_slope * ln(limiter_full / limiter_onset_current - 1);
        limiter_current = limiter_bias + v / limiter_divider
            + limiter_full * 0.5 * (1 + tanh((v - limiter_middle) / (2 * limiter_slope)));

        // MONITOR
        // The comparator state is a node with a regenerative law. Its threshold moves from
        // turn_on to turn_off as the state rises, so the node has two stable levels between them.
        s = V(state, gnd);
        threshold = turn_on + (turn_off - turn_on) * s + trim * trim_step;
        target = 0.5 * (1 + tanh((v - threshold) / comparator_width));
        I(state, gnd) <+ s - target;
        I(state, gnd) <+ ddt(comparator_time * s);

        // SWITCH AND LDO
        V(out, gnd) <+ s * min(vreg, max(v - dropout, 0));
        supply_current = monitor_current + (1 - s) * switch_leakage + s * quiescent - I(out, gnd);

        // STORAGE NODE
        I(store, gnd) <+ -transfer_current + limiter_current + supply_current;

        // OBSERVERS
        V(on, gnd) <+ s * v;
        V(power, gnd) <+ generator_power;
    end
endmodule
