`timescale 1ns / 1ps

module kunra_testreg (
    input  logic tm_rst_n,
    input  logic tm_clk,
    input  logic tm_din,
    input  logic tm_upd,
    output logic tm_dout,
    output logic n_only,
    output logic n_only_b,
    output logic p_only,
    output logic p_only_b,
    output logic p_copy,
    output logic p_copy_b,
    output logic n_copy,
    output logic n_copy_b
);

    logic [2:0] shift;
    logic [3:0] mode;
    logic [3:0] decoded;

    // serial code, most significant bit first
    always_ff @(posedge tm_clk or negedge tm_rst_n) begin
        if (!tm_rst_n)
            shift <= 3'b000;
        else if (!tm_upd)
            shift <= {shift[1:0], tm_din};
    end

    // one-hot decode, reserved codes give normal mode
    always_comb begin
        case (shift)
            3'b001:  decoded = 4'b0001;
            3'b010:  decoded = 4'b0010;
            3'b011:  decoded = 4'b0100;
            3'b100:  decoded = 4'b1000;
            default: decoded = 4'b0000;
        endcase
    end

    // mode lines come straight from flops, so the analog never sees the decode
    always_ff @(posedge tm_clk or negedge tm_rst_n) begin
        if (!tm_rst_n)
            mode <= 4'b0000;
        else if (tm_upd)
            mode <= decoded;
    end

    assign tm_dout = shift[2];

    assign n_only = mode[0];
    assign p_only = mode[1];
    assign p_copy = mode[2];
    assign n_copy = mode[3];

    assign n_only_b = ~mode[0];
    assign p_only_b = ~mode[1];
    assign p_copy_b = ~mode[2];
    assign n_copy_b = ~mode[3];

endmodule
