`timescale 1ns / 1ps

module kunra_testreg_tb;

    localparam real PERIOD = 100.0;
    localparam int TIMEOUT_CYCLES = 2000;

    logic tm_rst_n = 1'b0;
    logic tm_clk = 1'b0;
    logic tm_din = 1'b0;
    logic tm_upd = 1'b0;
    wire tm_dout;
    wire n_only, n_only_b, p_only, p_only_b, p_copy, p_copy_b, n_copy, n_copy_b;

    kunra_testreg dut (.*);

    int checks = 0;
    int failures = 0;

    // reference model, kept apart from the design
    bit history[$];
    bit [2:0] model_code;
    bit expect_n_only, expect_p_only, expect_p_copy, expect_n_copy;

    always #(PERIOD / 2) tm_clk = ~tm_clk;

    initial begin
        #(PERIOD * TIMEOUT_CYCLES);
        $display("error: timeout after %0d cycles", TIMEOUT_CYCLES);
        $fatal(1);
    end

    function automatic bit [2:0] last_three();
        bit [2:0] code = 3'b000;
        foreach (history[i])
            code = {code[1:0], history[i]};
        return code;
    endfunction

    function automatic bit model_dout();
        return (history.size() >= 3) ? history[history.size() - 3] : 1'b0;
    endfunction

    function automatic void model_update();
        model_code = last_three();
        expect_n_only = (model_code == 3'd1);
        expect_p_only = (model_code == 3'd2);
        expect_p_copy = (model_code == 3'd3);
        expect_n_copy = (model_code == 3'd4);
    endfunction

    function automatic void model_reset();
        history.delete();
        model_code = 3'b000;
        expect_n_only = 1'b0;
        expect_p_only = 1'b0;
        expect_p_copy = 1'b0;
        expect_n_copy = 1'b0;
    endfunction

    task automatic check(string where, string name, logic actual, bit expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            $display("fail %s: %s is %b, expected %b", where, name, actual, expected);
        end
    endtask

    task automatic check_outputs(string where);
        check(where, "tm_dout", tm_dout, model_dout());
        check(where, "n_only", n_only, expect_n_only);
        check(where, "n_only_b", n_only_b, !expect_n_only);
        check(where, "p_only", p_only, expect_p_only);
        check(where, "p_only_b", p_only_b, !expect_p_only);
        check(where, "p_copy", p_copy, expect_p_copy);
        check(where, "p_copy_b", p_copy_b, !expect_p_copy);
        check(where, "n_copy", n_copy, expect_n_copy);
        check(where, "n_copy_b", n_copy_b, !expect_n_copy);
    endtask

    logic dout_before_edge;

    // inputs change on the falling edge, half a period from the sampling edge
    task automatic clock_in(string where, logic din, logic upd);
        @(negedge tm_clk);
        tm_din = din;
        tm_upd = upd;
        dout_before_edge = tm_dout;
        @(posedge tm_clk);
        if (upd)
            model_update();
        else
            history.push_back(din);
        #(PERIOD / 4);
        check_outputs(where);
    endtask

    task automatic update(string where);
        clock_in(where, 1'bx, 1'b1);
    endtask

    // shift a new code in and compare what comes out with the code held before
    task automatic load_with_readback(string where, bit [2:0] code, bit [2:0] held);
        logic [2:0] returned;
        for (int bit_index = 2; bit_index >= 0; bit_index--) begin
            clock_in(where, code[bit_index], 1'b0);
            returned[bit_index] = dout_before_edge;
        end
        checks++;
        if (returned !== held) begin
            failures++;
            $display("fail %s: read back %b, expected %b", where, returned, held);
        end
        update(where);
    endtask

    // mode lines may only move on an update edge or while reset is asserted
    realtime last_update = -1.0;
    always @(posedge tm_clk)
        if (tm_upd === 1'b1)
            last_update = $realtime;

    always @(n_only, n_only_b, p_only, p_only_b, p_copy, p_copy_b, n_copy, n_copy_b) begin
        if ($realtime > 0 && tm_rst_n === 1'b1 && $realtime != last_update) begin
            checks++;
            failures++;
            $display("fail glitch: mode lines moved at %0t ns outside an update edge", $realtime);
        end
    end

    localparam int CODE_COUNT = 12;
    localparam bit [3 * CODE_COUNT - 1:0] CODES =
        {3'd0, 3'd1, 3'd2, 3'd3, 3'd4, 3'd5, 3'd1, 3'd6, 3'd2, 3'd7, 3'd3, 3'd0};
    bit [2:0] code;
    bit [2:0] held;

    initial begin
        model_reset();

        // reset with the clock running, released ahead of edge 1
        #(PERIOD * 1.3);
        check_outputs("reset asserted");
        @(posedge tm_clk);
        #(PERIOD / 4);
        tm_rst_n = 1'b1;
        #(PERIOD / 8);
        check_outputs("reset released");

        // serial order sequence for 001
        clock_in("serial order edge 1", 1'b0, 1'b0);
        clock_in("serial order edge 2", 1'b0, 1'b0);
        clock_in("serial order edge 3", 1'b1, 1'b0);
        clock_in("serial order edge 4", 1'bx, 1'b1);

        // reverse order loads 100, 001 read back on tm_dout
        load_with_readback("reverse order", 3'b100, 3'b001);

        // every code, each reserved one after a set mode
        held = 3'b100;
        for (int i = CODE_COUNT - 1; i >= 0; i--) begin
            code = CODES[3 * i +: 3];
            load_with_readback($sformatf("code %03b", code), code, held);
            held = code;
        end

        // update without a shift
        load_with_readback("update without shift", 3'b010, held);
        update("second update");
        update("third update");
        load_with_readback("hold under update", 3'b000, 3'b010);

        // reset in the middle of a shift
        load_with_readback("before reset", 3'b011, 3'b000);
        clock_in("shift before reset", 1'b1, 1'b0);
        clock_in("shift before reset", 1'b0, 1'b0);
        #(PERIOD / 8);
        tm_rst_n = 1'b0;
        model_reset();
        #1;
        check_outputs("reset mid shift");
        @(negedge tm_clk);
        tm_din = 1'b1;
        tm_upd = 1'b1;
        @(posedge tm_clk);
        #(PERIOD / 4);
        check_outputs("clock under reset");
        @(negedge tm_clk);
        tm_din = 1'b0;
        #(PERIOD / 4);
        tm_rst_n = 1'b1;
        @(posedge tm_clk);
        model_update();
        #(PERIOD / 4);
        check_outputs("update after reset");
        load_with_readback("read back after reset", 3'b001, 3'b000);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
