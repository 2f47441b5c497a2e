// Range controller reset test

`timescale 1ns / 1ps

module range_ctrl_reset_tb;

    logic clk = 1'b0;
    logic rst_n;
    logic range_sel;
    logic range;
    logic data_valid;

    bit clock_on = 1'b0;
    int unknowns = 0;
    int checks = 0;

    range_ctrl dut (
        .clk,
        .rst_n,
        .range_sel,
        .range,
        .data_valid
    );

    always #5 if (clock_on || clk) clk = ~clk;

    // count each output that is unknown
    // Each output is reduced on its own, because $isunknown on a
    // concatenation reports known bits as unknown in Icarus.
    task automatic check(input string when);
        checks++;
        if ((^range) === 1'bx) begin
            unknowns++;
            $display("%0.1f ns, %s: range is %b", $realtime, when, range);
        end
        if ((^data_valid) === 1'bx) begin
            unknowns++;
            $display("%0.1f ns, %s: data_valid is %b", $realtime, when, data_valid);
        end
    endtask

    task automatic check_cycles(input int count, input string when);
        repeat (count) begin
            @(posedge clk);
            #1;
            check(when);
        end
    endtask

    initial begin
        rst_n = 1'b1;
        range_sel = 1'b0;

        // assert reset with the clock stopped
        #2;
        rst_n = 1'b0;
        #1;
        check("reset, clock stopped");
        $display("reset with the clock stopped: %0d unknowns", unknowns);

        // hold reset with the clock running
        clock_on = 1'b1;
        check_cycles(4, "reset, clock running");

        // release reset with range_sel low, then high
        #2.3 rst_n = 1'b1;
        check_cycles(20, "after release, range_sel low");
        range_sel = 1'b1;
        check_cycles(20, "after release, range_sel high");
        $display("reset release: %0d unknowns", unknowns);

        // assert reset between clk edges with range_sel high
        #3.1 rst_n = 1'b0;
        #0.5;
        check("reset asserted between edges");
        check_cycles(3, "reset again, clock running");
        #1.7 rst_n = 1'b1;
        check_cycles(20, "after second release, range_sel high");

        $display("%0d checks", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
