// mimcapdelta real-number model

`timescale 1ns / 1ps

// Defaults are the typical corner, extracted from the schematic by the model bench.
module modulator_model #(
    // references, volts
    parameter real VREFP = 0.9,
    parameter real VREFN = 0.3,

    // first integrator, femtofarads
    parameter real CS1_UNIT0_FF = 250.1,
    parameter real CS1_OTHERS_FF = 750.4,
    parameter real CINT1_FF = 5002.5,
    parameter real CVG1_FF = 10.0,

    // second integrator, femtofarads
    parameter real CS2_FF = 500.3,
    parameter real CDAC2_FF = 200.2,
    parameter real CINT2_FF = 1000.5,
    parameter real CVG2_FF = 10.0,

    // OTA 1 with its p2 load
    parameter real GAIN1 = 783.4,
    parameter real TAU1_NS = 22.25,
    parameter real SLEW1_V_PER_US = 2.847,
    parameter real SWING1 = 0.6326,
    parameter real OFFSET1 = 0.0,

    // OTA 2 with its p2 load
    parameter real GAIN2 = 1007.3,
    parameter real TAU2_NS = 49.05,
    parameter real SLEW2_V_PER_US = 1.882,
    parameter real SWING2 = 0.5529,
    parameter real OFFSET2 = 0.0,

    // comparator, volts at its input and nanoseconds from the clock edge
    parameter real COMPARATOR_OFFSET = 0.0,
    parameter real COMPARATOR_HYSTERESIS = 0.0,
    parameter real STROBE_DELAY_NS = 3.0,
    parameter real DECISION_DELAY_NS = 1.66,

    // p2 time left for settling
    parameter real INTEGRATION_NS = 900.0,

    // input-referred noise per sample, volts rms
    parameter real NOISE_RMS = 184.1e-6,
    parameter integer SEED = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic short,
    input  logic tie_n,
    input  logic tie_p,
    input  logic int_rst,
    input  logic dac_en,
    input  real  vin,
    output logic dout
);

    real vrefp_v, vrefn_v;
    real cs1_unit0, cs1_others, cint1, cvg1;
    real cs2, cdac2, cint2, cvg2;
    real gain1, tau1, slew1, swing1, offset1;
    real gain2, tau2, slew2, swing2, offset2;
    real comparator_offset, comparator_hysteresis, strobe_delay, decision_delay;
    real integration, noise_rms;
    integer seed;

    // integrator outputs, differential volts
    real y1, y2;
    logic decision;

    // Override a value from the command line
    task automatic take(input string name, inout real value);
        real given;
        if ($value$plusargs({name, "=%f"}, given))
            value = given;
    endtask

    initial begin
        vrefp_v = VREFP;
        vrefn_v = VREFN;
        cs1_unit0 = CS1_UNIT0_FF;
        cs1_others = CS1_OTHERS_FF;
        cint1 = CINT1_FF;
        cvg1 = CVG1_FF;
        cs2 = CS2_FF;
        cdac2 = CDAC2_FF;
        cint2 = CINT2_FF;
        cvg2 = CVG2_FF;
        gain1 = GAIN1;
        tau1 = TAU1_NS;
        slew1 = SLEW1_V_PER_US;
        swing1 = SWING1;
        offset1 = OFFSET1;
        gain2 = GAIN2;
        tau2 = TAU2_NS;
        slew2 = SLEW2_V_PER_US;
        swing2 = SWING2;
        offset2 = OFFSET2;
        comparator_offset = COMPARATOR_OFFSET;
        comparator_hysteresis = COMPARATOR_HYSTERESIS;
        strobe_delay = STROBE_DELAY_NS;
        decision_delay = DECISION_DELAY_NS;
        integration = INTEGRATION_NS;
        noise_rms = NOISE_RMS;
        seed = SEED;

        take("vrefp", vrefp_v);
        take("vrefn", vrefn_v);
        take("cs1_unit0_ff", cs1_unit0);
        take("cs1_others_ff", cs1_others);
        take("cint1_ff", cint1);
        take("cvg1_ff", cvg1);
        take("cs2_ff", cs2);
        take("cdac2_ff", cdac2);
        take("cint2_ff", cint2);
        take("cvg2_ff", cvg2);
        take("gain1", gain1);
        take("tau1_ns", tau1);
        take("slew1_v_per_us", slew1);
        take("swing1", swing1);
        take("offset1", offset1);
        take("gain2", gain2);
        take("tau2_ns", tau2);
        take("slew2_v_per_us", slew2);
        take("swing2", swing2);
        take("offset2", offset2);
        take("comparator_offset", comparator_offset);
        take("comparator_hysteresis", comparator_hysteresis);
        take("strobe_delay_ns", strobe_delay);
        take("decision_delay_ns", decision_delay);
        take("integration_ns", integration);
        take("noise_rms", noise_rms);
        void'($value$plusargs("seed=%d", seed));

        y1 = offset1;
        y2 = offset2;
        decision = 1'b0;
        dout = 1'b0;
    end

    // Finite-gain charge transfer onto the integrating capacitor
    // The virtual ground sits at -y/gain at the end of both phases, so the
    // parasitic at the virtual ground and the sampling capacitor take part.
    function automatic real transfer(input real start, input real charge, input real sampling,
                                     input real feedback, input real parasitic, input real gain);
        real held, total;
        held = feedback * (1.0 + 1.0 / gain) + parasitic / gain;
        total = held + sampling / gain;
        return (start * held + charge) / total;
    endfunction

    // Slew-limited, then single-pole settling over p2, then clipping
    function automatic real settle(input real start, input real target, input real tau_ns,
                                   input real slew_v_per_us, input real time_ns, input real swing);
        real step, size, knee, slewing, reached;
        step = target - start;
        size = (step < 0.0) ? -step : step;
        knee = slew_v_per_us * 1e-3 * tau_ns;
        if (size <= knee) begin
            reached = target - step * $exp(-time_ns / tau_ns);
        end else begin
            slewing = (size - knee) / (slew_v_per_us * 1e-3);
            if (slewing >= time_ns)
                reached = start + ((step > 0.0) ? 1.0 : -1.0) * slew_v_per_us * 1e-3 * time_ns;
            else
                reached = target - ((step > 0.0) ? 1.0 : -1.0) * knee * $exp(-(time_ns - slewing) / tau_ns);
        end
        if (reached > swing)
            reached = swing;
        if (reached < -swing)
            reached = -swing;
        return reached;
    endfunction

    // Reset
    always @(negedge rst_n) begin
        y1 = offset1;
        y2 = offset2;
        decision = 1'b0;
        dout = 1'b0;
    end

    // Strobe the comparator at the start of p1
    // The threshold moves towards the last decision by half the hysteresis.
    always @(posedge clk) begin
        #(strobe_delay);
        if (rst_n) begin
            if (decision)
                decision = (y2 > comparator_offset - comparator_hysteresis / 2.0);
            else
                decision = (y2 > comparator_offset + comparator_hysteresis / 2.0);
            dout <= #(decision_delay) decision;
        end
    end

    // Sample at the end of p1, then integrate in p2
    always @(negedge clk) begin
        real reference, unit0, others, dac, noise, charge1, charge2, target1, target2, held_y1;
        if (rst_n) begin
            reference = vrefp_v - vrefn_v;

            // select the bottom-plate inputs of Cs1
            others = short ? 0.0 : vin;
            if (tie_n && tie_p)
                unit0 = 0.0;
            else if (tie_n)
                unit0 = -reference;
            else if (tie_p)
                unit0 = reference;
            else
                unit0 = short ? 0.0 : vin;
            dac = dac_en ? (decision ? reference : -reference) : 0.0;
            noise = noise_rms * $dist_normal(seed, 0, 1000000) / 1e6;

            if (int_rst) begin
                y1 = offset1;
                y2 = offset2;
            end else begin
                held_y1 = y1;

                // integrator 1
                charge1 = cs1_unit0 * (unit0 - dac) + cs1_others * (others - dac)
                          + (cs1_unit0 + cs1_others) * (noise + offset1);
                target1 = transfer(y1, charge1, cs1_unit0 + cs1_others, cint1, cvg1, gain1);
                y1 = settle(y1, target1, tau1, slew1, integration, swing1);

                // integrator 2, from the y1 that Cs2 held in p1
                charge2 = cs2 * held_y1 - cdac2 * dac + (cs2 + cdac2) * offset2;
                target2 = transfer(y2, charge2, cs2 + cdac2, cint2, cvg2, gain2);
                y2 = settle(y2, target2, tau2, slew2, integration, swing2);
            end
        end
    end

endmodule
