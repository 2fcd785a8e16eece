// Reset test of pecarry_ctrl

`timescale 1ns/1ps

module logic_reset_tb;

    localparam realtime PERIOD = 10.0;
    localparam int SEED = 20261;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       code_load = 1'bx;
    logic [9:0] code_in = 'x;
    logic       trim_load = 1'bx;
    logic [4:0] trim_in = 'x;
    logic [9:0] D;
    logic [4:0] T;

    logic [14:0] unknown = '0;
    bit          watching = 1'b0;
    int          seed = SEED;
    int          errors = 0;

    pecarry_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Mark every output bit that is ever X or Z once reset is asserted
    // Each bit is compared with === because $isunknown reads 1 on some known vectors in Icarus 13.
    task automatic sample();
        logic [14:0] outputs;
        outputs = {T, D};
        for (int index = 0; index < 15; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                unknown[index] = 1'b1;
    endtask

    always @(D or T)
        if (watching)
            sample();

    always @(clk)
        if (watching) begin
            #1;
            sample();
        end

    // Compare the outputs with the reset state
    task automatic expect_reset(input string phase);
        if (D !== 10'd0 || T !== 5'd16) begin
            $display("reset state %s: code %0d trim %0d, expected code 0 trim 16", phase, D, T);
            errors++;
        end else begin
            $display("reset state %s: code 0 trim 16", phase);
        end
    endtask

    initial begin
        $display("logic_reset_tb: clock running, inputs unknown, no reset");
        repeat (3) @(posedge clk);

        // Assert reset between edges with the inputs still unknown
        #2.5;
        rst_n = 1'b0;
        watching = 1'b1;
        #0.5;
        sample();
        expect_reset("at assertion");

        // Keep the clock running in reset while the inputs turn random
        repeat (2) @(posedge clk);
        repeat (4) begin
            @(posedge clk);
            #2;
            code_load = $random(seed);
            code_in = $random(seed);
            trim_load = $random(seed);
            trim_in = $random(seed);
        end
        @(negedge clk);
        #1;
        expect_reset("in reset");

        // Release reset with the loads idle and the data random
        @(posedge clk);
        #2.5;
        code_load = 1'b0;
        trim_load = 1'b0;
        rst_n = 1'b1;
        $display("logic_reset_tb: reset released at %0.1f ns", $realtime);
        repeat (6) begin
            @(posedge clk);
            #2;
            code_in = $random(seed);
            trim_in = $random(seed);
        end
        @(posedge clk);
        #1;
        expect_reset("after release");

        $display("unknown_outputs = %0d", $countones(unknown));
        $display("reset_state_errors: %0d", errors);
        $display("logic_reset_tb done");
        $finish;
    end

endmodule
