// Lithe-Wake front-end model

`timescale 1ns / 1ps

module frontend (
    input  real  rf_dbm,   // available power of the 50 ohm source, dBm, while the carrier is on
    input  logic carrier,  // 1 while the carrier is on
    input  logic clk,      // 8 MHz, rx is decided at each falling edge
    input  logic ready,    // comparator released; rx is 0 while it is low
    output logic rx
);

    // integration step, ns
    localparam real STEP_NS = 5.0;

    localparam real SOURCE_OHMS  = 50.0;
    localparam int  SERIES_TERMS = 1000;
    localparam int  PARAMETERS   = 11;

    // parameters, read from the table
    real chain_gain;          // detector input amplitude over source EMF, small signal
    real chain_saturation_v;  // amplitude at which the lna and buffer limit
    real chain_knee;          // sharpness of that limit
    real detector_slope_v;    // voltage scale of the detector's exponential law
    real attack_tau_s;
    real release_tau_s;
    real output_tau_s;        // output lowpass into the baseband gate
    real baseband_gain;
    real baseband_limit_v;
    real baseband_tau_s;
    real threshold_v;         // slicing threshold, referred to rep - sig

    // state
    real detector_v = 0.0;    // rep - sig at the hold nodes
    real output_v   = 0.0;    // rep - sig at the baseband gate
    real baseband_v = 0.0;    // differential baseband output
    real updated_ns = 0.0;
    real drive_dbm  = -200.0;
    bit  drive_on    = 1'b0;
    bit  drive_known = 1'b0;
    bit  loaded      = 1'b0;

    // Source and chain

    function automatic real source_emf_v(input real dbm);
        return $sqrt(8.0 * SOURCE_OHMS * 1.0e-3 * 10.0 ** (dbm / 10.0));
    endfunction

    // L-match, lna and buffer: linear gain that limits smoothly near chain_saturation_v
    function automatic real amplitude_v(input real emf_v);
        real linear;
        linear = chain_gain * emf_v;
        return linear / (1.0 + (linear / chain_saturation_v) ** (2.0 * chain_knee)) ** (0.5 / chain_knee);
    endfunction

    // Detector law

    // modified Bessel function I0, by its power series
    function automatic real bessel_i0(input real z);
        real term, sum;
        term = 1.0;
        sum  = 1.0;
        for (int k = 1; k <= SERIES_TERMS; k++) begin
            term = term * (z / 2.0) ** 2 / (k * k);
            sum  = sum + term;
            if (term < 1.0e-17 * sum) break;
        end
        return sum;
    endfunction

    // The follower carries its source current on average, so exp(-v/slope) I0(A/slope) = 1
    // holds in steady state. exp(v/slope) relaxes toward I0(A/slope) with the attack or
    // release time constant, which slews the release at slope/tau from a high level.
    function automatic real detector_target(input bit on, input real dbm);
        if (!on) return 1.0;
        return bessel_i0(amplitude_v(source_emf_v(dbm)) / detector_slope_v);
    endfunction

    // Baseband stage: gain about the threshold, limited
    function automatic real baseband_static_v(input real level_v);
        return baseband_limit_v * $tanh(baseband_gain * (level_v - threshold_v) / baseband_limit_v);
    endfunction

    function automatic real settle(input real level, input real target, input real step_s,
                                   input real tau_s);
        return target + (level - target) * $exp(-step_s / tau_s);
    endfunction

    // Integrate from the last update to now, with the inputs held since then
    task automatic advance();
        real step_s, present, target, tau;
        if (!loaded) return;
        step_s = ($realtime - updated_ns) * 1.0e-9;
        updated_ns = $realtime;
        if (step_s <= 0.0) return;

        // detector
        present = $exp(detector_v / detector_slope_v);
        target  = detector_target(drive_on, drive_dbm);
        tau     = target > present ? attack_tau_s : release_tau_s;
        detector_v = detector_slope_v * $ln(settle(present, target, step_s, tau));

        // output lowpass
        output_v = settle(output_v, detector_v, step_s, output_tau_s);

        // baseband
        baseband_v = settle(baseband_v, baseband_static_v(output_v), step_s, baseband_tau_s);
    endtask

    // Parameter table

    task automatic set_parameter(input string name, input real value, inout int seen,
                                 input string path);
        int index;
        // Icarus mishandles a case statement on strings, so the names are compared one by one.
        if      (name == "chain_gain")         begin index = 0;  chain_gain         = value; end
        else if (name == "chain_saturation_v") begin index = 1;  chain_saturation_v = value; end
        else if (name == "chain_knee")         begin index = 2;  chain_knee         = value; end
        else if (name == "detector_slope_v")   begin index = 3;  detector_slope_v   = value; end
        else if (name == "attack_tau_s")       begin index = 4;  attack_tau_s       = value; end
        else if (name == "release_tau_s")      begin index = 5;  release_tau_s      = value; end
        else if (name == "output_tau_s")       begin index = 6;  output_tau_s       = value; end
        else if (name == "baseband_gain")      begin index = 7;  baseband_gain      = value; end
        else if (name == "baseband_limit_v")   begin index = 8;  baseband_limit_v   = value; end
        else if (name == "baseband_tau_s")     begin index = 9;  baseband_tau_s     = value; end
        else if (name == "threshold_v")        begin index = 10; threshold_v        = value; end
        else $fatal(1, "frontend: %s: unknown parameter %s", path, name);
        if (seen[index]) $fatal(1, "frontend: %s: %s given twice", path, name);
        if (name != "threshold_v" && !(value > 0.0))
            $fatal(1, "frontend: %s: %s must be positive, not %g", path, name, value);
        seen[index] = 1'b1;
    endtask

    task automatic load_parameters();
        string path, line, name, text, extra;
        int file, fields, seen, number;
        real value;
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "frontend: no parameter table, give +parameters=PATH");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "frontend: cannot read %s", path);
        seen = 0;
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;

            // drop the comment
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end

            // one name and one number a line
            fields = $sscanf(line, "%s %s %s", name, text, extra);
            if (fields <= 0) continue;
            if (fields != 2) $fatal(1, "frontend: %s:%0d: not 'name value': %s", path, number, line);
            if ($sscanf(text, "%f%s", value, extra) != 1)
                $fatal(1, "frontend: %s:%0d: not a number: %s", path, number, text);
            set_parameter(name, value, seen, path);
        end
        $fclose(file);
        if (seen != (1 << PARAMETERS) - 1)
            $fatal(1, "frontend: %s lacks parameters (found mask %b)", path, seen[PARAMETERS-1:0]);
    endtask

    // Start at rest

    initial begin
        load_parameters();
        baseband_v  = baseband_static_v(0.0);
        drive_dbm   = rf_dbm;
        drive_on    = carrier === 1'b1;
        drive_known = carrier === 1'b0 || carrier === 1'b1;
        updated_ns  = $realtime;
        loaded      = 1'b1;
        forever #(STEP_NS) advance();
    end

    // Take new inputs once the old ones have been integrated up to now
    always @(rf_dbm, carrier) begin
        advance();
        drive_dbm   = rf_dbm;
        drive_on    = carrier === 1'b1;
        drive_known = carrier === 1'b0 || carrier === 1'b1;
    end

    // Reset the comparator's latch while ready is low
    always @(negedge ready) rx <= 1'b0;

    // Decide at each falling clock edge
    // The chain is taken as settled once ready is high; the transistor benches show it within
    // 0.5 us of en, and ready rises at least one clock period after en.
    always @(negedge clk) begin
        wait (loaded);
        advance();
        if (ready === 1'b0)                       rx <= 1'b0;
        else if (ready === 1'b1 && drive_known)  rx <= baseband_v > 0.0;
        else                                      rx <= 1'bx;
    end

endmodule
