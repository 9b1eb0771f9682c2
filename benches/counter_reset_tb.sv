// hibtherm_counter reset testbench

`timescale 1ns / 1fs

module counter_reset_tb;

    `include "counter_drive.svh"

    localparam int IDLE_CYCLES = WINDOW_CYCLES + 64;

    int   unknown_outputs = 0;
    logic watching = 1'b0;

    // Sample the outputs on every change and reference edge
    // Each output is tested on its own, because Icarus reported $isunknown of
    // {count, done} as true with both at 0.
    always @(count, done, error, clk_ref, watching)
        if (watching && ($isunknown(count) || $isunknown(done) || $isunknown(error)))
            unknown_outputs++;

    // Assert reset away from both clocks' edges and release it three cycles later
    task automatic pulse_reset(input string when);
        #(REFERENCE_PERIOD_NS * 0.6173) rst_n = 1'b0;
        #1;
        if (done !== 1'b0 || error !== 1'b0) begin
            $display("reset %s: done is %b and error %b under reset", when, done, error);
            failures++;
        end
        repeat (3) @(posedge clk_ref);
        #(REFERENCE_PERIOD_NS * 0.4) rst_n = 1'b1;
    endtask

    // Check that no result arrives from the conversion that reset cut off
    task automatic expect_idle(input string when);
        repeat (IDLE_CYCLES) begin
            @(posedge clk_ref);
            #1;
            if (done !== 1'b0 || error !== 1'b0) begin
                $display("reset %s: done or error rose with no conversion", when);
                failures++;
                return;
            end
        end
    endtask

    // Start case k and assert reset after the given number of cycles
    task automatic reset_during(input int k, input int cycles, input string when);
        @(posedge clk_ref);
        fork
            drive_osc(period_ns[k], first_rise(k, $realtime + (SETTLE_CYCLES + 1) * REFERENCE_PERIOD_NS));
            begin
                trim_offset = offset[k][15:0];
                repeat (SETTLE_CYCLES) @(posedge clk_ref);
                pulse_start();
                repeat (cycles - START_CYCLES) @(posedge clk_ref);
                if (done !== 1'b0) begin
                    $display("reset %s: the conversion had already finished", when);
                    failures++;
                end
                pulse_reset(when);
                expect_idle(when);
            end
        join_any
        disable fork;
    endtask

    initial begin
        read_cases();
        if (cases < 3)
            $fatal(1, "the reset test needs 3 cases");

        // Power up with reset asserted from an unknown level
        @(posedge clk_ref);
        fork
            drive_osc(period_ns[0], first_rise(0, $realtime));
            begin
                #(REFERENCE_PERIOD_NS * 0.25) rst_n = 1'b0;
                #1 watching = 1'b1;
                repeat (8) @(posedge clk_ref);
                if (done !== 1'b0 || error !== 1'b0) begin
                    $display("reset at power-up: done is %b and error %b under reset", done, error);
                    failures++;
                end
                #(REFERENCE_PERIOD_NS * 0.4) rst_n = 1'b1;
            end
        join_any
        disable fork;
        run_case(0, 1'b0);

        // Reset inside the window, then a full conversion
        reset_during(1, WINDOW_CYCLES / 3, "in the window");
        run_case(1, 1'b0);

        // Reset after the window closed, before done
        reset_during(2, WINDOW_CYCLES + 1, "after the window");
        run_case(2, 1'b0);

        // Reset while an error result is held, then a full conversion
        run_silent("silent");
        pulse_reset("after an error");
        run_case(0, 1'b0);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_failures = %0d", failures);
        $finish;
    end

endmodule
