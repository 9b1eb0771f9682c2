// hibtherm_counter testbench drivers

localparam real REFERENCE_PERIOD_NS = 1000.0;
localparam int  WINDOW_CYCLES = 4096;
localparam int  DONE_TIMEOUT_CYCLES = WINDOW_CYCLES + 64;
localparam int  START_CYCLES = 3;
localparam int  HOLD_CYCLES = 4;
localparam int  SETTLE_CYCLES = 8;
localparam int  MAX_CASES = 32;

logic        clk_ref = 1'b0;
logic        rst_n;
logic        en = 1'b1;
logic        osc = 1'b0;
logic        start = 1'b0;
logic [15:0] trim_offset = '0;
logic [15:0] count;
logic        done;
logic        error;

int  cases;
real period_ns [MAX_CASES];
real phase_ns [MAX_CASES];
int  offset [MAX_CASES];
int  expected [MAX_CASES];
int  failures = 0;

hibtherm_counter dut (.*);

always #(REFERENCE_PERIOD_NS / 2) clk_ref = ~clk_ref;

// Read the cases from plusargs
task automatic read_cases();
    real value;
    int  number;
    if (!$value$plusargs("cases=%d", cases) || cases < 1 || cases > MAX_CASES)
        $fatal(1, "+cases must give 1 to %0d cases", MAX_CASES);
    for (int k = 0; k < cases; k++) begin
        if (!$value$plusargs($sformatf("period_ps_%0d=%%f", k), value))
            $fatal(1, "+period_ps_%0d is missing", k);
        period_ns[k] = value / 1000.0;
        if (!$value$plusargs($sformatf("phase_ps_%0d=%%f", k), value))
            $fatal(1, "+phase_ps_%0d is missing", k);
        phase_ns[k] = value / 1000.0;
        if (!$value$plusargs($sformatf("offset_%0d=%%d", k), number))
            $fatal(1, "+offset_%0d is missing", k);
        offset[k] = number;
        if (!$value$plusargs($sformatf("expected_%0d=%%d", k), number))
            $fatal(1, "+expected_%0d is missing", k);
        expected[k] = number;
    end
endtask

// Drive osc until disabled
// Every edge is placed from its own index, so that the delays' rounding to the
// time precision does not pile up over a 4096 us window.
task automatic drive_osc(input real period, input real first_rise);
    longint index = 0;
    osc = 1'b0;
    forever begin
        #(first_rise + index * period - $realtime) osc = 1'b1;
        #(first_rise + (index + 0.5) * period - $realtime) osc = 1'b0;
        index++;
    end
endtask

// Drive osc with no edge from stop_at until resume_at
task automatic drive_osc_gap(input real period, input real first_rise, input real stop_at,
                             input real resume_at);
    longint index = 0;
    real    rise;
    osc = 1'b0;
    forever begin
        rise = first_rise + index * period;
        if (rise < stop_at || rise >= resume_at) begin
            #(rise - $realtime) osc = 1'b1;
            #(first_rise + (index + 0.5) * period - $realtime) osc = 1'b0;
        end else begin
            #(first_rise + (index + 1) * period - $realtime);
        end
        index++;
    end
endtask

// First rising edge of osc after now, phase_ns after the window's first edge
function automatic real first_rise(input int k, input real window_start);
    real lead = window_start + phase_ns[k] - $realtime;
    return window_start + phase_ns[k] - $floor(lead / period_ns[k]) * period_ns[k];
endfunction

// Pulse start between reference edges
// Called just after a clk_ref rising edge, so that the counter takes it on the next.
task automatic pulse_start();
    #(REFERENCE_PERIOD_NS * 0.3) start = 1'b1;
    repeat (START_CYCLES) @(posedge clk_ref);
    #(REFERENCE_PERIOD_NS * 0.3) start = 1'b0;
endtask

// Compare a result with the model, modulo 2^16, within one count
function automatic bit result_matches(input logic [15:0] result, input int model_count);
    logic [15:0] difference = result - model_count[15:0];
    return !$isunknown(result) && (difference == 16'd0 || difference == 16'd1 || difference == 16'hffff);
endfunction

// Convert case k and check the result and the done handshake
// With retrigger set, start is pulsed again halfway through the window, which the
// counter must ignore.
task automatic convert(input int k, input bit retrigger);
    int          cycles;
    logic [15:0] result;

    trim_offset = offset[k][15:0];
    pulse_start();
    cycles = START_CYCLES;
    if (done !== 1'b0) begin
        $display("case %0d: done did not fall after start", k);
        failures++;
    end

    while (done !== 1'b1 && cycles < DONE_TIMEOUT_CYCLES) begin
        @(posedge clk_ref);
        #1;
        cycles++;
        if (retrigger && cycles == WINDOW_CYCLES / 2)
            fork
                pulse_start();
            join_none
    end

    if (done !== 1'b1) begin
        $display("case %0d: no done within %0d reference cycles", k, DONE_TIMEOUT_CYCLES);
        failures++;
        return;
    end
    result = count;
    if (error !== 1'b0) begin
        $display("case %0d: error is %b on a clean conversion", k, error);
        failures++;
    end
    $display("case %0d finished: count %0d, expected %0d, done after %0d cycles",
             k, result, expected[k] & 16'hffff, cycles);
    if (cycles <= WINDOW_CYCLES) begin
        $display("case %0d: done came before the window closed", k);
        failures++;
    end
    if (!result_matches(result, expected[k])) begin
        $display("case %0d: count %0d is more than one count from %0d", k, result, expected[k] & 16'hffff);
        failures++;
    end

    // Hold the result a few cycles
    repeat (HOLD_CYCLES) @(posedge clk_ref);
    #1;
    if (count !== result || done !== 1'b1) begin
        $display("case %0d: result did not hold while done was high", k);
        failures++;
    end
endtask

// Convert case k with osc running at its period and phase
// osc starts SETTLE_CYCLES before the start edge, as it runs whenever en is high.
task automatic run_case(input int k, input bit retrigger);
    @(posedge clk_ref);
    fork
        drive_osc(period_ns[k], first_rise(k, $realtime + (SETTLE_CYCLES + 1) * REFERENCE_PERIOD_NS));
        begin
            repeat (SETTLE_CYCLES) @(posedge clk_ref);
            convert(k, retrigger);
        end
    join_any
    disable fork;
endtask

// Start a conversion that must end with error, and check its result
task automatic expect_error(input string name);
    int cycles;

    pulse_start();
    cycles = START_CYCLES;
    while (done !== 1'b1 && cycles < DONE_TIMEOUT_CYCLES) begin
        @(posedge clk_ref);
        #1;
        cycles++;
    end

    if (done !== 1'b1) begin
        $display("scenario %s: no done within %0d reference cycles", name, DONE_TIMEOUT_CYCLES);
        failures++;
        return;
    end
    $display("scenario %s finished: error %b, count %0d, done after %0d cycles", name, error, count, cycles);
    if (error !== 1'b1) begin
        $display("scenario %s: error did not rise with done", name);
        failures++;
    end
    if (count !== 16'd0) begin
        $display("scenario %s: count is %0d, not 0, with error", name, count);
        failures++;
    end
    if (cycles <= WINDOW_CYCLES) begin
        $display("scenario %s: done came before the window closed", name);
        failures++;
    end

    repeat (HOLD_CYCLES) @(posedge clk_ref);
    #1;
    if (count !== 16'd0 || done !== 1'b1 || error !== 1'b1) begin
        $display("scenario %s: the error result did not hold", name);
        failures++;
    end
endtask

// Convert across an outage of osc from stop_cycle to resume_cycle of the window
task automatic run_outage(input int k, input int stop_cycle, input int resume_cycle, input string name);
    real window_start;
    @(posedge clk_ref);
    window_start = $realtime + (SETTLE_CYCLES + 1) * REFERENCE_PERIOD_NS;
    trim_offset = offset[k][15:0];
    fork
        drive_osc_gap(period_ns[k], first_rise(k, window_start),
                      window_start + stop_cycle * REFERENCE_PERIOD_NS,
                      window_start + resume_cycle * REFERENCE_PERIOD_NS);
        begin
            repeat (SETTLE_CYCLES) @(posedge clk_ref);
            expect_error(name);
        end
    join_any
    disable fork;
endtask

// Convert with en low from low_cycle for low_cycles cycles and osc running
task automatic run_enable_fall(input int k, input int low_cycle, input int low_cycles, input string name);
    @(posedge clk_ref);
    trim_offset = offset[k][15:0];
    fork
        drive_osc(period_ns[k], first_rise(k, $realtime + (SETTLE_CYCLES + 1) * REFERENCE_PERIOD_NS));
        begin
            repeat (SETTLE_CYCLES) @(posedge clk_ref);
            fork
                begin
                    repeat (low_cycle) @(posedge clk_ref);
                    #(REFERENCE_PERIOD_NS * 0.45) en = 1'b0;
                    repeat (low_cycles) @(posedge clk_ref);
                    #(REFERENCE_PERIOD_NS * 0.45) en = 1'b1;
                end
            join_none
            expect_error(name);
        end
    join_any
    disable fork;
    en = 1'b1;
endtask

// Convert with osc silent from before the start edge
task automatic run_silent(input string name);
    @(posedge clk_ref);
    osc = 1'b0;
    repeat (SETTLE_CYCLES) @(posedge clk_ref);
    expect_error(name);
endtask
