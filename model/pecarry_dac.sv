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

    // measured parameters, each bit with its own step response
    real bit_ua [10];
    real trim_step_ua;
    real delay_ns [10];
    real rise_ns [10];
    real ring_fraction [10], ring_ns [10];
    real tail_fraction [10], tail_ns [10];

    // read the parameter file
    // A +pecarry_params=FILE plusarg overrides the file of the parameter PARAMS.
    string params_file = PARAMS;

    initial begin
        int    file, count, found, b;
        string line, name, field;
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
            if (name == "trim_step_ua")
                trim_step_ua = value;
            else if (name.len() > 5 && name.substr(0, 2) == "bit" && name[3] >= "0" && name[3] <= "9"
                    && name[4] == "_") begin
                b = name[3] - "0";
                field = name.substr(5, name.len() - 1);
                if (field == "ua")
                    bit_ua[b] = value;
                else if (field == "delay_ns")
                    delay_ns[b] = value;
                else if (field == "rise_ns")
                    rise_ns[b] = value;
                else if (field == "ring_fraction")
                    ring_fraction[b] = value;
                else if (field == "ring_ns")
                    ring_ns[b] = value;
                else if (field == "tail_fraction")
                    tail_fraction[b] = value;
                else if (field == "tail_ns")
                    tail_ns[b] = value;
                else
                    $fatal(1, "pecarry_dac: unknown parameter %s in %s", name, params_file);
            end else
                $fatal(1, "pecarry_dac: unknown parameter %s in %s", name, params_file);
        end
        $fclose(file);
        if (found != 71)
            $fatal(1, "pecarry_dac: %s holds %0d parameters, expected 71", params_file, found);
        for (int i = 0; i < 10; i++)
            if (rise_ns[i] <= 0.0 || ring_ns[i] <= 0.0 || tail_ns[i] <= 0.0 || delay_ns[i] < 0.0)
                $fatal(1, "pecarry_dac: time constants of bit %0d in %s must be positive", i, params_file);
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

    // Step response of bit b after its own delay:
    //   s_b(t) = 1 - (1 - a_ring - a_tail) exp(-t/rise) - a_ring exp(-t/ring) - a_tail exp(-t/tail)
    // Each change of a bit adds its step to the bit's three residues, which then decay on their own.
    real target_p [10], target_n [10];
    real rise_p [10], rise_n [10], ring_p [10], ring_n [10], tail_p [10], tail_n [10];
    real changed_ns [10];
    bit  started [10];
    event moved;

    function automatic real now_ns();
        return $realtime / 1000.0;
    endfunction

    task automatic move_bit(int b, logic on, logic [4:0] trim);
        real new_p, new_n, age, rise_fraction;

        new_p = on ? weight_ua(b, trim) : 0.0;
        new_n = on ? 0.0 : weight_ua(b, trim);

        // start settled on the first known state
        if (!started[b]) begin
            target_p[b] = new_p;
            target_n[b] = new_n;
            rise_p[b] = 0.0; rise_n[b] = 0.0;
            ring_p[b] = 0.0; ring_n[b] = 0.0;
            tail_p[b] = 0.0; tail_n[b] = 0.0;
            changed_ns[b] = now_ns();
            started[b] = 1;
            -> moved;
            return;
        end
        age = now_ns() - changed_ns[b];
        rise_fraction = 1.0 - ring_fraction[b] - tail_fraction[b];
        rise_p[b] = rise_p[b] * $exp(-age / rise_ns[b]) + rise_fraction * (new_p - target_p[b]);
        rise_n[b] = rise_n[b] * $exp(-age / rise_ns[b]) + rise_fraction * (new_n - target_n[b]);
        ring_p[b] = ring_p[b] * $exp(-age / ring_ns[b]) + ring_fraction[b] * (new_p - target_p[b]);
        ring_n[b] = ring_n[b] * $exp(-age / ring_ns[b]) + ring_fraction[b] * (new_n - target_n[b]);
        tail_p[b] = tail_p[b] * $exp(-age / tail_ns[b]) + tail_fraction[b] * (new_p - target_p[b]);
        tail_n[b] = tail_n[b] * $exp(-age / tail_ns[b]) + tail_fraction[b] * (new_n - target_n[b]);
        target_p[b] = new_p;
        target_n[b] = new_n;
        changed_ns[b] = now_ns();
        -> moved;
    endtask

    // $isunknown reads 1 on known vectors in this Icarus, so X is found by a reduction instead.
    function automatic bit known(logic [5:0] bits);
        return ^bits !== 1'bx;
    endfunction

    // sample D on the rising edge, switch each bit after its own delay
    logic [9:0] latched = '0;

    for (genvar g = 0; g < 10; g++) begin : slice
        always @(posedge CLK) begin
            logic sampled;
            sampled = D[g];
            latched[g] <= #(delay_ns[g] * 1000.0) sampled;
        end

        initial begin
            #0;
            if (known({latched[g], T}))
                move_bit(g, latched[g], T);
        end

        always @(latched[g] or T)
            if (known({latched[g], T}))
                move_bit(g, latched[g], T);
    end

    // output waveform
    // The fast residues need a fine step, the tail a coarse one, and a settled output none,
    // so the update step follows the youngest change of any bit to keep long runs quick.
    // A change cuts the wait short, so the fine steps always start at the change itself.
    always begin
        real age, wait_ps, sum_p, sum_n;
        bit fine, coarse;
        if (!(started[0] && started[1] && started[2] && started[3] && started[4]
                && started[5] && started[6] && started[7] && started[8] && started[9]))
            @(moved);
        sum_p = 0.0;
        sum_n = 0.0;
        fine = 0;
        coarse = 0;
        for (int b = 0; b < 10; b++) begin
            if (!started[b])
                continue;
            age = now_ns() - changed_ns[b];
            sum_p += target_p[b] - rise_p[b] * $exp(-age / rise_ns[b]) - ring_p[b] * $exp(-age / ring_ns[b])
                - tail_p[b] * $exp(-age / tail_ns[b]);
            sum_n += target_n[b] - rise_n[b] * $exp(-age / rise_ns[b]) - ring_n[b] * $exp(-age / ring_ns[b])
                - tail_n[b] * $exp(-age / tail_ns[b]);
            if (age < 6.0 * (rise_ns[b] > ring_ns[b] ? rise_ns[b] : ring_ns[b]))
                fine = 1;
            else if (age < 15.0 * tail_ns[b])
                coarse = 1;
        end
        OUTP = sum_p;
        OUTN = sum_n;
        wait_ps = fine ? STEP_PS : coarse ? COARSE_STEP_PS : 0.0;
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
