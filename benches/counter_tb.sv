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

        // Faults, each followed by a clean conversion
        // A 10 us dip and its 20 us recovery stop osc for about 30 us.
        run_outage(0, WINDOW_CYCLES / 2, WINDOW_CYCLES / 2 + 30, "outage");
        run_case(0, 1'b0);
        run_enable_fall(0, WINDOW_CYCLES / 3, 10, "enable_fall");
        run_case(0, 1'b0);
        run_silent("silent");
        run_case(0, 1'b0);
        run_outage(0, WINDOW_CYCLES - 5, WINDOW_CYCLES + 2 * DONE_TIMEOUT_CYCLES, "handback_outage");
        run_case(0, 1'b0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
