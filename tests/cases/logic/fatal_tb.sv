// Testbench that stops with an error

module fatal_tb;
    initial begin
        $display("fatal_tb done");
        $fatal(1, "stopped on purpose");
    end
endmodule
