// hibtherm conversion counter

`timescale 1ns / 1ps

module hibtherm_counter #(
    parameter int WINDOW_CYCLES = 4096
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        osc,
    input  logic        start,
    input  logic [15:0] trim_offset,
    output logic [15:0] count,
    output logic        done
);

    localparam int WINDOW_WIDTH = $clog2(WINDOW_CYCLES + 1);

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

    // Oscillator domain
    logic [1:0]              gate_sync;
    logic [15:0]             edges;

    wire start_edge = start && !start_last;
    wire busy_ref   = busy_sync[1];

    // Run the window on clk_ref
    // A start seen during a conversion is ignored, so the window is never cut
    // short. With osc stopped the result never returns and done stays low
    // until the next reset.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            start_last  <= 1'b0;
            cycles_left <= '0;
            gate_ref    <= 1'b0;
            offset_ref  <= '0;
            busy_sync   <= 2'b00;
            busy_seen   <= 1'b0;
            count       <= '0;
            done        <= 1'b0;
        end else begin
            start_last <= start;
            busy_sync  <= {busy_sync[0], gate_sync[1]};

            case (state)
                IDLE: begin
                    if (start_edge) begin
                        state       <= WINDOW;
                        cycles_left <= WINDOW_WIDTH'(WINDOW_CYCLES);
                        gate_ref    <= 1'b1;
                        offset_ref  <= trim_offset;
                        busy_seen   <= 1'b0;
                        done        <= 1'b0;
                    end
                end

                WINDOW: begin
                    if (busy_ref)
                        busy_seen <= 1'b1;

                    if (cycles_left == WINDOW_WIDTH'(1)) begin
                        state    <= DRAIN;
                        gate_ref <= 1'b0;
                    end
                    cycles_left <= cycles_left - 1'b1;
                end

                DRAIN: begin
                    if (busy_ref)
                        busy_seen <= 1'b1;

                    // Take the result once the gate has left the osc domain
                    if (busy_seen && !busy_ref) begin
                        state <= IDLE;
                        count <= edges;
                        done  <= 1'b1;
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
            gate_sync <= 2'b00;
            edges     <= '0;
        end else begin
            gate_sync <= {gate_sync[0], gate_ref};

            if (gate_sync[0] && !gate_sync[1])
                edges <= offset_ref;
            else if (gate_sync[1])
                edges <= edges + 1'b1;
        end
    end

endmodule
