// Register logic driving the macro model

`timescale 1ns/1ps

module logic_bench_tb;

    localparam realtime PERIOD = 10.0;
    localparam realtime INPUT_DELAY = 2.0;
    localparam realtime WINDOW = 2.0;
    localparam realtime CHECK_AHEAD = 0.1;
    localparam real TOLERANCE_UA = 0.25;
    localparam int RANDOM_CYCLES = 200;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       code_load = 1'b0;
    logic [9:0] code_in = '0;
    logic       trim_load = 1'b0;
    logic [4:0] trim_in = '0;
    logic [9:0] D;
    logic [4:0] T;
    real        OUTP;
    real        OUTN;

    int seed = 1729;
    int failures = 0;
    int output_checks = 0;
    int timing_checks = 0;

    pecarry_ctrl ctrl (.*);

    pecarry_dac #(.PARAMS("model/pecarry_tt.params")) dac (
        .CLK(clk), .D(D), .T(T), .OUTP(OUTP), .OUTN(OUTN)
    );

    // First rising edge at half a period
    always #(PERIOD / 2) clk = ~clk;

    // Expected registers, ports and macro samples
    int  register_code;
    int  register_trim;
    int  port_code;
    int  port_trim;
    int  macro_code;
    int  macro_trim;

    task automatic reset_model();
        register_code = 0;
        register_trim = 16;
        port_code = 0;
        port_trim = 16;
    endtask

    always @(negedge rst_n)
        reset_model();

    always @(posedge clk) begin
        macro_code = port_code;
        macro_trim = port_trim;
        if (rst_n === 1'b1) begin
            if (code_load)
                register_code = code_in;
            if (trim_load)
                register_trim = trim_in;
        end
    end

    always @(negedge clk)
        if (rst_n === 1'b1) begin
            port_code = register_code;
            port_trim = register_trim;
        end

    // Compare one output with the settled value of the model
    task automatic compare(input string name, input real actual, input real expected,
                           input real alternative);
        output_checks++;
        if (!(abs(actual - expected) <= TOLERANCE_UA) &&
            !(abs(actual - alternative) <= TOLERANCE_UA)) begin
            failures++;
            $display("FAIL %0.1f ns: %s = %0.3f uA, expected %0.3f uA (code %0d, trim %0d)",
                     $realtime, name, actual, expected, macro_code, macro_trim);
        end
    endtask

    function automatic real abs(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Check the outputs just before every rising edge
    // T is a static input of the macro with no sampling edge of its own, so in the period
    // where T moves either trim value is accepted, and the next period must show the new one.
    initial forever begin
        @(posedge clk);
        #(PERIOD - CHECK_AHEAD);
        if (^{D, T} === 1'bx) begin
            failures++;
            $display("FAIL %0.1f ns: D or T unknown (%b %b)", $realtime, D, T);
        end
        compare("OUTP", OUTP, dac.outp_ua(macro_code, macro_trim),
                dac.outp_ua(macro_code, port_trim));
        compare("OUTN", OUTN, dac.outn_ua(macro_code, macro_trim),
                dac.outn_ua(macro_code, port_trim));
    end

    // Check that D and T move only away from the rising edge
    realtime last_rise = -1.0e9;
    realtime last_change = -1.0e9;
    bit      change_pending = 1'b0;

    always @(posedge clk) begin
        last_rise = $realtime;
        if (change_pending) begin
            timing_checks++;
            if ($realtime - last_change < WINDOW) begin
                failures++;
                $display("FAIL %0.1f ns: D or T moved %0.2f ns before the rising edge",
                         $realtime, $realtime - last_change);
            end
            change_pending = 1'b0;
        end
    end

    always @(D or T) begin
        timing_checks++;
        if ($realtime - last_rise < WINDOW) begin
            failures++;
            $display("FAIL %0.1f ns: D or T moved %0.2f ns after the rising edge",
                     $realtime, $realtime - last_rise);
        end
        last_change = $realtime;
        change_pending = 1'b1;
    end

    // Drive one cycle of the interface, junk data where nothing is loaded
    task automatic cycle(input bit load_code, input int code, input bit load_trim, input int trim);
        code_load = load_code;
        code_in = load_code ? code[9:0] : 10'($random(seed));
        trim_load = load_trim;
        trim_in = load_trim ? trim[4:0] : 5'($random(seed));
        @(posedge clk);
        #(INPUT_DELAY);
    endtask

    task automatic load_code(input int code);
        cycle(1'b1, code, 1'b0, 0);
    endtask

    task automatic idle(input int cycles);
        repeat (cycles)
            cycle(1'b0, 0, 1'b0, 0);
    endtask

    int trims[9] = '{0, 31, 16, 1, 15, 17, 30, 8, 24};

    initial begin
        // Hold reset from before the first edge
        #1;
        rst_n = 1'b0;
        $display("logic_bench_tb: reset");
        repeat (3) @(posedge clk);
        #(INPUT_DELAY);
        rst_n = 1'b1;
        idle(4);

        $display("logic_bench_tb: walking ones and zeros");
        for (int index = 0; index < 10; index++)
            load_code(1 << index);
        for (int index = 0; index < 10; index++)
            load_code(~(1 << index) & 1023);

        $display("logic_bench_tb: full-scale steps");
        load_code(0);
        load_code(1023);
        load_code(0);
        load_code(1023);
        idle(2);
        load_code(0);
        idle(1);

        $display("logic_bench_tb: trim values");
        foreach (trims[index]) begin
            cycle(1'b1, 511, 1'b1, trims[index]);
            load_code(512);
            idle(1);
            load_code(1023);
            idle(2);
        end

        $display("logic_bench_tb: code and trim loaded together");
        for (int index = 0; index < 8; index++)
            cycle(1'b1, 64 * index + 31, 1'b1, 4 * index + 2);

        $display("logic_bench_tb: %0d random cycles", RANDOM_CYCLES);
        for (int index = 0; index < RANDOM_CYCLES; index++)
            cycle(($random(seed) & 3) != 0, $random(seed), ($random(seed) & 15) == 0, $random(seed));

        // Reset again between the edges, after the trim has moved away from 16
        $display("logic_bench_tb: reset while running");
        cycle(1'b1, 700, 1'b1, 3);
        idle(2);
        #1;
        rst_n = 1'b0;
        @(posedge clk);
        #(INPUT_DELAY);
        rst_n = 1'b1;
        idle(4);
        load_code(1023);
        idle(3);

        $display("failures = %0d", failures);
        $display("output_checks = %0d", output_checks);
        $display("timing_checks = %0d", timing_checks);
        $display("logic_bench_tb done");
        $finish;
    end

endmodule
