// Pecarry model over all codes and a tone

`timescale 1ps / 1fs

module model_tb;

    parameter int TONE_SAMPLES = 1000;
    parameter int TONE_CYCLES = 99;
    parameter int TONE_SETTLE = 16;

    localparam real PERIOD_PS = 10000.0;
    localparam int  AVERAGE_POINTS = 20;

    logic       clk = 0;
    logic [9:0] code = '0;
    logic [4:0] trim = 5'd16;
    real        outp, outn;

    pecarry_dac dac (
        .CLK(clk), .D(code), .T(trim), .OUTP(outp), .OUTN(outn)
    );

    always #(PERIOD_PS / 2.0) clk = ~clk;

    // (OUTP - OUTN) / 2, the convention of the transistor tables
    function automatic real output_ua();
        return (outp - outn) / 2.0;
    endfunction

    // Play codes from one falling edge on; each is read over the period after the edge that samples it
    // A code set at a falling edge is sampled at the next rising edge and read up to the rising edge after.
    task automatic play(input int codes[], input bit average, output real readings[]);
        readings = new[codes.size()];
        fork
            begin
                foreach (codes[i]) begin
                    @(negedge clk);
                    code = codes[i];
                end
            end
            begin
                @(negedge clk);
                foreach (codes[i]) begin
                    @(posedge clk);
                    if (average) begin
                        real sum = 0.0;
                        for (int point = 0; point < AVERAGE_POINTS; point++) begin
                            #(PERIOD_PS / AVERAGE_POINTS / 2.0);
                            sum += output_ua();
                            #(PERIOD_PS / AVERAGE_POINTS / 2.0 - (point == AVERAGE_POINTS - 1 ? 100.0 : 0.0));
                        end
                        readings[i] = sum / AVERAGE_POINTS;
                    end else begin
                        #(PERIOD_PS - 100.0);
                        readings[i] = output_ua();
                    end
                end
            end
        join
    endtask

    task automatic write_table(input string path, input int codes[], input real readings[]);
        int file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model_tb: cannot write %s", path);
        foreach (codes[i])
            $fwrite(file, "%0d %.6f\n", codes[i], readings[i]);
        $fclose(file);
    endtask

    int  ramp[];
    int  tone[];
    int  record[];
    real readings[];
    real tone_readings[];

    // held trim code and output files, from plusargs
    int    held_trim = 16;
    string trimmed_table = "model_static.txt";
    string untrimmed_table = "model_static_untrimmed.txt";
    string tone_record = "model_tone.txt";

    initial begin
        void'($value$plusargs("trim=%d", held_trim));
        void'($value$plusargs("trimmed=%s", trimmed_table));
        void'($value$plusargs("untrimmed=%s", untrimmed_table));
        void'($value$plusargs("tone=%s", tone_record));
        if (held_trim < 0 || held_trim > 31)
            $fatal(1, "model_tb: trim code %0d outside 0..31", held_trim);

        // ramp over every code at the held trim code, then at code 16
        ramp = new[1024];
        foreach (ramp[i]) ramp[i] = i;

        trim = held_trim[4:0];
        play(ramp, 0, readings);
        write_table(trimmed_table, ramp, readings);
        $display("model_tb: ramp at trim code %0d", held_trim);

        trim = 5'd16;
        play(ramp, 0, readings);
        write_table(untrimmed_table, ramp, readings);
        $display("model_tb: ramp at trim code 16");

        // full-scale coherent tone at the held trim code, after a few periods to settle
        tone = new[TONE_SETTLE + TONE_SAMPLES];
        foreach (tone[i])
            tone[i] = $rtoi($floor(511.5 + 511.5 * $sin(2.0 * 3.14159265358979323846 * TONE_CYCLES * (i - TONE_SETTLE) / TONE_SAMPLES) + 0.5));
        trim = held_trim[4:0];
        play(tone, 1, tone_readings);
        record = new[TONE_SAMPLES];
        readings = new[TONE_SAMPLES];
        foreach (readings[i]) begin
            record[i] = i;
            readings[i] = tone_readings[i + TONE_SETTLE];
        end
        write_table(tone_record, record, readings);
        $display("model_tb: tone of %0d cycles in %0d samples", TONE_CYCLES, TONE_SAMPLES);
        $display("model_tb: done");
        $finish;
    end

endmodule
