// hibtherm_counter conversion testbench

`timescale 1ns / 1fs

module counter_tb;

    `include "counter_drive.svh"

    initial begin
        read_cases();

        // Reset
        rst_n = 1'b0;
        repeat (5) @(posedge clk_ref);
        #(REFERENCE_PERIOD_NS * 0.4) rst_n = 1'b1;

        // Convert every case, with start pulsed again in every other window
        for (int k = 0; k < cases; k++)
            run_case(k, k % 2 == 1);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
