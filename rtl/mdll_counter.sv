// ------------------------------------------------------------------
// mdll_counter.sv  divout edge count over a reference window
// ------------------------------------------------------------------
module mdll_counter (
    input  logic       refck,
    input  logic       reset_n,
    input  logic       divout,
    input  logic       start,
    input  logic       long_window,
    output logic       done,
    output logic [7:0] count
);

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] OPEN   = 2'd2;
    localparam logic [1:0] DRAIN  = 2'd3;

    localparam logic [6:0] SETTLE_LAST = 7'd3;
    localparam logic [6:0] DRAIN_LAST  = 7'd3;
    localparam logic [6:0] SHORT_LAST  = 7'd31;
    localparam logic [6:0] LONG_LAST   = 7'd127;

    logic [1:0] phase;
    logic [6:0] timer;
    logic [6:0] open_last;
    logic       gate_request;
    logic       clear_request;
    logic       gate;
    logic       clear;
    logic       sync_first;
    logic       sync_second;
    logic [7:0] edges;

    // ------------------------------------------------------------------
    // Window timing, reference domain
    // ------------------------------------------------------------------
    always_ff @(posedge refck or negedge reset_n) begin
        if (!reset_n) begin
            phase         <= IDLE;
            timer         <= 7'd0;
            open_last     <= SHORT_LAST;
            gate_request  <= 1'b0;
            clear_request <= 1'b1;
            done          <= 1'b0;
            count         <= 8'd0;
        end else begin
            done  <= 1'b0;
            timer <= timer + 7'd1;
            case (phase)
                SETTLE:
                    if (timer == SETTLE_LAST) begin
                        phase         <= OPEN;
                        timer         <= 7'd0;
                        clear_request <= 1'b0;
                        gate_request  <= 1'b1;
                    end
                OPEN:
                    if (timer == open_last) begin
                        phase        <= DRAIN;
                        timer        <= 7'd0;
                        gate_request <= 1'b0;
                    end
                DRAIN:
                    if (timer == DRAIN_LAST) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                        count <= edges;
                    end
                default:
                    timer <= 7'd0;
            endcase

            if (start) begin
                done          <= 1'b0;
                phase         <= SETTLE;
                timer         <= 7'd0;
                open_last     <= long_window ? LONG_LAST : SHORT_LAST;
                gate_request  <= 1'b0;
                clear_request <= 1'b1;
            end
        end
    end

    // The window opens and closes on refck's fall, half a cycle away from
    // the divout edges that injection pins to refck's rise, so a locked
    // loop never counts an edge on the window's boundary.
    always_ff @(negedge refck or negedge reset_n) begin
        if (!reset_n) begin
            gate  <= 1'b0;
            clear <= 1'b1;
        end else begin
            gate  <= gate_request;
            clear <= clear_request;
        end
    end

    // ------------------------------------------------------------------
    // Edge counter, divout domain
    // ------------------------------------------------------------------
    // clear is released only while gate is low, so the counter leaves its
    // reset with nothing to count.
    always_ff @(posedge divout or posedge clear) begin
        if (clear) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
            edges       <= 8'd0;
        end else begin
            sync_first  <= gate;
            sync_second <= sync_first;
            if (sync_second && edges != 8'hff)
                edges <= edges + 8'd1;
        end
    end

endmodule
