// pecarry_ctrl with no reset on the trim path

module pecarry_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       code_load,
    input  logic [9:0] code_in,
    input  logic       trim_load,
    input  logic [4:0] trim_in,
    output logic [9:0] D,
    output logic [4:0] T
);

    logic [9:0] code;
    logic [4:0] trim;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            code <= '0;
        else if (code_load)
            code <= code_in;

    always_ff @(posedge clk)
        if (trim_load)
            trim <= trim_in;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            D <= '0;
        else
            D <= code;

    always_ff @(negedge clk)
        T <= trim;

endmodule
