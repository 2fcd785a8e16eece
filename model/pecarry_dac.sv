// Pecarry real-number model

`timescale 1ps / 1fs

module pecarry_dac #(
    parameter string PARAMS = "model/pecarry_tt.params",
    parameter real   STEP_PS = 50.0,
    parameter real   COARSE_STEP_PS = 250.0
) (
    input  logic       CLK,
    input  logic [9:0] D,
    input  logic [4:0] T,
    output real        OUTP,
    output real        OUTN
);

    // Output currents are in microamps, times in nanoseconds

    // measured parameters
    real bit_ua [10];
    real trim_step_ua;
    real delay_ns;
    real rise_ns;
    real ring_fraction, ring_ns;
    real tail_fraction, tail_ns;

    // read the parameter file
    // A +pecarry_params=FILE plusarg overrides the file of the parameter PARAMS.
    string params_file = PARAMS;

    initial begin
        int    file, count, found;
        string line, name;
        real   value;

        void'($value$plusargs("pecarry_params=%s", params_file));
        file = $fopen(params_file, "r");
        if (file == 0)
            $fatal(1, "pecarry_dac: cannot open %s", params_file);
        found = 0;
        while ($fgets(line, file) > 0) begin
            if (line.len() < 2 || line[0] == "#")
                continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2)
                $fatal(1, "pecarry_dac: unreadable line in %s: %s", params_file, line);
            found++;
            if (name.len() == 7 && name.substr(0, 2) == "bit" && name.substr(4, 6) == "_ua"
                    && name[3] >= "0" && name[3] <= "9")
                bit_ua[name[3] - "0"] = value;
            else if (name == "trim_step_ua")
                trim_step_ua = value;
            else if (name == "delay_ns")
                delay_ns = value;
            else if (name == "rise_ns")
                rise_ns = value;
            else if (name == "ring_fraction")
                ring_fraction = value;
            else if (name == "ring_ns")
                ring_ns = value;
            else if (name == "tail_fraction")
                tail_fraction = value;
            else if (name == "tail_ns")
                tail_ns = value;
            else
                $fatal(1, "pecarry_dac: unknown parameter %s in %s", name, params_file);
        end
        $fclose(file);
        if (found != 17)
            $fatal(1, "pecarry_dac: %s holds %0d parameters, expected 17", params_file, found);
        if (rise_ns <= 0.0 || ring_ns <= 0.0 || tail_ns <= 0.0 || delay_ns < 0.0)
            $fatal(1, "pecarry_dac: time constants in %s must be positive", params_file);
    end

    // A2 units behind each bit; the trim current rides on every one of them
    function automatic real a2_units(int b);
        return b >= 5 ? real'(1 << (b - 5)) : 0.0;
    endfunction

    // I_b(k) = I_b + (k - 16) * step * units_b
    function automatic real weight_ua(int b, logic [4:0] trim);
        return bit_ua[b] + (real'(trim) - 16.0) * trim_step_ua * a2_units(b);
    endfunction

    // settled outputs of a code
    function automatic real outp_ua(logic [9:0] code, logic [4:0] trim);
        real sum = 0.0;
        for (int b = 0; b < 10; b++)
            if (code[b]) sum += weight_ua(b, trim);
        return sum;
    endfunction

    function automatic real outn_ua(logic [9:0] code, logic [4:0] trim);
        real sum = 0.0;
        for (int b = 0; b < 10; b++)
            if (!code[b]) sum += weight_ua(b, trim);
        return sum;
    endfunction

    // Step response after the delay:
    //   s(t) = 1 - (1 - a_ring - a_tail) exp(-t/rise) - a_ring exp(-t/ring) - a_tail exp(-t/tail)
    // Each change adds its step to the three residues, which then decay on their own.
    real target_p, target_n;
    real rise_p, rise_n, ring_p, ring_n, tail_p, tail_n;
    real changed_ns;
    bit started = 0;
    event moved;
    logic [9:0] latched = '0;

    function automatic real now_ns();
        return $realtime / 1000.0;
    endfunction

    task automatic move_to(real new_p, real new_n);
        real age, decay_rise, decay_ring, decay_tail, rise_fraction;

        // start settled on the first known code and trim
        if (!started) begin
            target_p = new_p;
            target_n = new_n;
            rise_p = 0.0; rise_n = 0.0;
            ring_p = 0.0; ring_n = 0.0;
            tail_p = 0.0; tail_n = 0.0;
            changed_ns = now_ns();
            started = 1;
            -> moved;
            return;
        end
        age = now_ns() - changed_ns;
        decay_rise = $exp(-age / rise_ns);
        decay_ring = $exp(-age / ring_ns);
        decay_tail = $exp(-age / tail_ns);
        rise_fraction = 1.0 - ring_fraction - tail_fraction;
        rise_p = rise_p * decay_rise + rise_fraction * (new_p - target_p);
        rise_n = rise_n * decay_rise + rise_fraction * (new_n - target_n);
        ring_p = ring_p * decay_ring + ring_fraction * (new_p - target_p);
        ring_n = ring_n * decay_ring + ring_fraction * (new_n - target_n);
        tail_p = tail_p * decay_tail + tail_fraction * (new_p - target_p);
        tail_n = tail_n * decay_tail + tail_fraction * (new_n - target_n);
        target_p = new_p;
        target_n = new_n;
        changed_ns = now_ns();
        -> moved;
    endtask

    // sample D on the rising edge, switch after the delay
    always @(posedge CLK) begin
        logic [9:0] sampled;
        sampled = D;
        latched <= #(delay_ns * 1000.0) sampled;
    end

    // $isunknown reads 1 on known vectors in this Icarus, so X is found by a reduction instead.
    function automatic bit known(logic [14:0] bits);
        return ^bits !== 1'bx;
    endfunction

    initial begin
        #0;
        if (known({latched, T}))
            move_to(outp_ua(latched, T), outn_ua(latched, T));
    end

    always @(latched or T)
        if (known({latched, T}))
            move_to(outp_ua(latched, T), outn_ua(latched, T));

    // output waveform
    // The fast residues need a fine step, the tail a coarse one, and a settled output none,
    // so the update step grows with the age of the last change to keep long runs quick.
    // A change cuts the wait short, so the fine steps always start at the change itself.
    always begin
        real age, wait_ps;
        if (!started)
            @(moved);
        age = now_ns() - changed_ns;
        OUTP = target_p - rise_p * $exp(-age / rise_ns) - ring_p * $exp(-age / ring_ns) - tail_p * $exp(-age / tail_ns);
        OUTN = target_n - rise_n * $exp(-age / rise_ns) - ring_n * $exp(-age / ring_ns) - tail_n * $exp(-age / tail_ns);
        if (age < 6.0 * (rise_ns > ring_ns ? rise_ns : ring_ns))
            wait_ps = STEP_PS;
        else if (age < 15.0 * tail_ns)
            wait_ps = COARSE_STEP_PS;
        else
            wait_ps = 0.0;
        if (wait_ps > 0.0) begin
            fork
                #(wait_ps);
                @(moved);
            join_any
            disable fork;
        end else
            @(moved);
    end

endmodule
