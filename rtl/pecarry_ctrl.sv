// Pecarry code and trim registers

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

    localparam logic [9:0] CODE_RESET = 10'd0;
    localparam logic [4:0] TRIM_RESET = 5'd16;

    logic [9:0] code;
    logic [4:0] trim;

    // Capture the interface on the rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= CODE_RESET;
            trim <= TRIM_RESET;
        end else begin
            if (code_load)
                code <= code_in;
            if (trim_load)
                trim <= trim_in;
        end
    end

    // Launch D and T on the falling edge
    // The macro samples D on the rising edge with 2 ns of setup and hold, so
    // the ports must move half a period away from that edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            D <= CODE_RESET;
            T <= TRIM_RESET;
        end else begin
            D <= code;
            T <= trim;
        end
    end

endmodule
