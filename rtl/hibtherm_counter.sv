// hibtherm conversion counter

`timescale 1ns / 1ps

module hibtherm_counter #(
    parameter int WINDOW_CYCLES = 4096,
    parameter int STALL_CYCLES = 2,
    parameter int DRAIN_TIMEOUT_CYCLES = 16
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        en,
    input  logic        osc,
    input  logic        start,
    input  logic [15:0] trim_offset,
    output logic [15:0] count,
    output logic        done,
    output logic        error
);

    localparam int WINDOW_WIDTH = $clog2(WINDOW_CYCLES + 1);
    localparam int STALL_WIDTH = $clog2(STALL_CYCLES + 1);

    typedef enum logic [1:0] {
        IDLE,
        WINDOW,
        DRAIN
    } state_t;

    // Reference domain
    state_t                  state;
    logic                    start_last;
    logic [WINDOW_WIDTH-1:0] cycles_left;
    logic                    gate_ref;
    logic [15:0]             offset_ref;
    logic [1:0]              busy_sync;
    logic                    busy_seen;
    logic [1:0]              en_sync;
    logic [2:0]              gray_meta;
    logic [2:0]              gray_ref;
    logic [2:0]              gray_last;
    logic [STALL_WIDTH-1:0]  stall_count;
    logic                    osc_seen;
    logic                    spoiled;

    // Oscillator domain
    logic [1:0]              gate_sync;
    logic [15:0]             edges;
    logic [2:0]              ticks;
    logic [2:0]              ticks_gray;

    wire start_edge = start && !start_last;
    wire busy_ref   = busy_sync[1];
    wire en_ref     = en_sync[1];
    wire osc_dead   = osc_seen && stall_count == STALL_WIDTH'(STALL_CYCLES);
    wire fault      = osc_dead || !en_ref;
    wire handed     = busy_seen && !busy_ref;

    // Watch osc from clk_ref
    // ticks_gray moves one bit per osc edge, so a sample taken through the
    // synchroniser is always a value it held. It advances by one to four
    // each clk_ref cycle at 1.2 to 3.4 MHz, never by eight. A stop is judged
    // only once osc has been seen to run after reset, because the samples
    // take three cycles to arrive. Until then a silent osc ends a conversion
    // through the hand-back time-out.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta   <= '0;
            gray_ref    <= '0;
            gray_last   <= '0;
            stall_count <= '0;
            osc_seen    <= 1'b0;
            en_sync     <= 2'b00;
        end else begin
            gray_meta <= ticks_gray;
            gray_ref  <= gray_meta;
            gray_last <= gray_ref;
            en_sync   <= {en_sync[0], en};

            if (gray_ref != gray_last) begin
                stall_count <= '0;
                osc_seen    <= 1'b1;
            end else if (stall_count != STALL_WIDTH'(STALL_CYCLES)) begin
                stall_count <= stall_count + 1'b1;
            end
        end
    end

    // Run the window on clk_ref
    // A start seen during a conversion is ignored, so the window is never cut
    // short. A stop of osc or a low en at any time from the start edge to the
    // hand-back spoils the conversion, which still runs its full window and
    // then ends with error and done high and count at zero.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            start_last  <= 1'b0;
            cycles_left <= '0;
            gate_ref    <= 1'b0;
            offset_ref  <= '0;
            busy_sync   <= 2'b00;
            busy_seen   <= 1'b0;
            spoiled     <= 1'b0;
            count       <= '0;
            done        <= 1'b0;
            error       <= 1'b0;
        end else begin
            start_last <= start;
            busy_sync  <= {busy_sync[0], gate_sync[1]};

            case (state)
                IDLE: begin
                    // A gate still held in the osc domain means osc stopped
                    // before the last hand-back, so the preset would be missed
                    if (start_edge) begin
                        state       <= WINDOW;
                        cycles_left <= WINDOW_WIDTH'(WINDOW_CYCLES);
                        gate_ref    <= 1'b1;
                        offset_ref  <= trim_offset;
                        busy_seen   <= 1'b0;
                        spoiled     <= osc_dead || busy_ref;
                        done        <= 1'b0;
                        error       <= 1'b0;
                    end
                end

                WINDOW: begin
                    if (busy_ref)
                        busy_seen <= 1'b1;
                    if (fault)
                        spoiled <= 1'b1;

                    if (cycles_left == WINDOW_WIDTH'(1)) begin
                        state       <= DRAIN;
                        gate_ref    <= 1'b0;
                        cycles_left <= WINDOW_WIDTH'(DRAIN_TIMEOUT_CYCLES);
                    end else begin
                        cycles_left <= cycles_left - 1'b1;
                    end
                end

                DRAIN: begin
                    if (busy_ref)
                        busy_seen <= 1'b1;

                    // Take the result once the gate has left the osc domain
                    if (handed || cycles_left == '0) begin
                        state <= IDLE;
                        done  <= 1'b1;
                        if (handed && !spoiled && !fault) begin
                            count <= edges;
                        end else begin
                            count <= '0;
                            error <= 1'b1;
                        end
                    end else begin
                        if (fault)
                            spoiled <= 1'b1;
                        cycles_left <= cycles_left - 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Count osc edges inside the gate
    // edges and offset_ref cross domains as buses without synchronisers.
    // Each settles at least one receiving clock cycle before the gate
    // handshake lets the other side sample it.
    always_ff @(posedge osc or negedge rst_n) begin
        if (!rst_n) begin
            gate_sync  <= 2'b00;
            edges      <= '0;
            ticks      <= '0;
            ticks_gray <= '0;
        end else begin
            gate_sync  <= {gate_sync[0], gate_ref};
            ticks      <= ticks + 1'b1;
            ticks_gray <= (ticks + 1'b1) ^ ((ticks + 1'b1) >> 1);

            if (gate_sync[0] && !gate_sync[1])
                edges <= offset_ref;
            else if (gate_sync[1])
                edges <= edges + 1'b1;
        end
    end

endmodule
