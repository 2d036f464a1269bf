// ------------------------------------------------------------------
// mdll_regs.sv  register block on the refck register port
// ------------------------------------------------------------------
module mdll_regs (
    input  logic       refck,
    input  logic       reset_n,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    input  logic       lock,
    input  logic       lost,
    input  logic       fail,
    input  logic [3:0] band,
    input  logic [4:0] trim,
    input  logic [3:0] state,
    input  logic [7:0] count,
    input  logic       acq,
    input  logic       outside,
    input  logic [6:0] handover,
    output logic       enable,
    output logic       restart,
    output logic [4:0] ratio,
    output logic       band_override,
    output logic [3:0] band_value,
    output logic       trim_override,
    output logic [4:0] trim_value,
    output logic       swap_override,
    output logic       swap_value,
    output logic [3:0] acquire_period
);

    localparam logic [3:0] CONTROL       = 4'd0;
    localparam logic [3:0] RATIO         = 4'd1;
    localparam logic [3:0] BAND_OVERRIDE = 4'd2;
    localparam logic [3:0] TRIM_OVERRIDE = 4'd3;
    localparam logic [3:0] SWAP_OVERRIDE = 4'd4;
    localparam logic [3:0] STATUS        = 4'd5;
    localparam logic [3:0] BAND          = 4'd6;
    localparam logic [3:0] TRIM          = 4'd7;
    localparam logic [3:0] STATE         = 4'd8;
    localparam logic [3:0] COUNT         = 4'd9;
    localparam logic [3:0] ACQUIRE       = 4'd10;
    localparam logic [3:0] FLAGS         = 4'd11;
    localparam logic [3:0] HANDOVER      = 4'd12;

    localparam logic [4:0] RATIO_RESET  = 5'd16;
    localparam logic [7:0] RATIO_LOW    = 8'd8;
    localparam logic [7:0] RATIO_HIGH   = 8'd31;
    localparam logic [4:0] MID_CODE     = 5'd16;
    localparam logic [3:0] PERIOD_RESET = 4'd3;
    localparam logic [7:0] PERIOD_LOW   = 8'd3;
    localparam logic [7:0] PERIOD_HIGH  = 8'd15;

    logic       lost_sticky;
    logic       ratio_write;
    logic       period_write;
    logic [7:0] flags;
    logic [7:0] flags_next;

    // a ratio outside 8 to 31 is ignored rather than cut to five bits
    assign ratio_write = we && addr == RATIO && wdata >= RATIO_LOW && wdata <= RATIO_HIGH;

    // a period below 3 leaves no pumped cycle, so it is ignored too
    assign period_write = we && addr == ACQUIRE && wdata >= PERIOD_LOW && wdata <= PERIOD_HIGH;

    // ------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------
    always_ff @(posedge refck or negedge reset_n) begin
        if (!reset_n) begin
            enable         <= 1'b0;
            restart        <= 1'b0;
            ratio          <= RATIO_RESET;
            band_override  <= 1'b0;
            band_value     <= 4'd0;
            trim_override  <= 1'b0;
            trim_value     <= MID_CODE;
            swap_override  <= 1'b0;
            swap_value     <= 1'b0;
            lost_sticky    <= 1'b0;
            acquire_period <= PERIOD_RESET;
        end else begin
            restart <= ratio_write && enable;
            if (ratio_write)
                ratio <= wdata[4:0];
            if (period_write)
                acquire_period <= wdata[3:0];
            if (we) begin
                case (addr)
                    CONTROL:
                        enable <= wdata[0];
                    BAND_OVERRIDE: begin
                        band_override <= wdata[7];
                        band_value    <= wdata[3:0];
                    end
                    TRIM_OVERRIDE: begin
                        trim_override <= wdata[7];
                        trim_value    <= wdata[4:0];
                    end
                    SWAP_OVERRIDE: begin
                        swap_override <= wdata[7];
                        swap_value    <= wdata[0];
                    end
                    STATUS:
                        if (wdata[1])
                            lost_sticky <= 1'b0;
                    default: begin
                    end
                endcase
            end
            if (lost)
                lost_sticky <= 1'b1;
        end
    end

    // ------------------------------------------------------------------
    // Window flags since the last read
    // ------------------------------------------------------------------
    always_comb begin
        flags_next = addr == FLAGS ? 8'd0 : flags;
        if (outside && flags_next != 8'hff)
            flags_next = flags_next + 8'd1;
    end

    always_ff @(posedge refck or negedge reset_n) begin
        if (!reset_n)
            flags <= 8'd0;
        else
            flags <= flags_next;
    end

    // ------------------------------------------------------------------
    // Reads, one cycle after the address
    // ------------------------------------------------------------------
    always_ff @(posedge refck or negedge reset_n) begin
        if (!reset_n)
            rdata <= 8'd0;
        else
            case (addr)
                CONTROL:       rdata <= {7'd0, enable};
                RATIO:         rdata <= {3'd0, ratio};
                BAND_OVERRIDE: rdata <= {band_override, 3'd0, band_value};
                TRIM_OVERRIDE: rdata <= {trim_override, 2'd0, trim_value};
                SWAP_OVERRIDE: rdata <= {swap_override, 6'd0, swap_value};
                STATUS:        rdata <= {4'd0, acq, fail, lost_sticky, lock};
                BAND:          rdata <= {4'd0, band};
                TRIM:          rdata <= {3'd0, trim};
                STATE:         rdata <= {4'd0, state};
                COUNT:         rdata <= count;
                ACQUIRE:       rdata <= {4'd0, acquire_period};
                FLAGS:         rdata <= flags;
                HANDOVER:      rdata <= {1'b0, handover};
                default:       rdata <= 8'd0;
            endcase
    end

endmodule
