// pecarry_ctrl launching D and T on the rising edge

`timescale 1ns/1ps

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
        if (!rst_n) begin
            code <= '0;
            trim <= 5'd16;
        end else begin
            if (code_load)
                code <= code_in;
            if (trim_load)
                trim <= trim_in;
        end

    // Launch with 0.3 ns of clock to output
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            D <= '0;
            T <= 5'd16;
        end else begin
            D <= #0.3 code;
            T <= #0.3 trim;
        end

endmodule
