`timescale 1ns / 1ps

module kunra_testreg_reset_tb;

    logic tm_rst_n = 1'b1;
    logic tm_clk = 1'b0;
    logic tm_din = 1'b0;
    logic tm_upd = 1'b0;
    wire [8:0] outputs;

    // no initial values in the design, so every flop starts unknown
    kunra_testreg dut (
        .tm_rst_n,
        .tm_clk,
        .tm_din,
        .tm_upd,
        .tm_dout(outputs[8]),
        .n_only(outputs[7]),
        .n_only_b(outputs[6]),
        .p_only(outputs[5]),
        .p_only_b(outputs[4]),
        .p_copy(outputs[3]),
        .p_copy_b(outputs[2]),
        .n_copy(outputs[1]),
        .n_copy_b(outputs[0])
    );

    function automatic int count_unknown(logic [8:0] value);
        int count = 0;
        for (int i = 0; i < 9; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                count++;
        return count;
    endfunction

    // the clock stays low, so only the reset can clear a flop
    initial begin
        #50;
        $display("unknown_before_reset = %0d", count_unknown(outputs));
        tm_rst_n = 1'b0;
        #100;
        tm_rst_n = 1'b1;
        #100;
        $display("unknown_outputs = %0d", count_unknown(outputs));
        $finish(0);
    end

endmodule
