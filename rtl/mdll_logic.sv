// ------------------------------------------------------------------
// mdll_logic.sv  olive-mdll control logic, top level
// ------------------------------------------------------------------
module mdll_logic (
    input  logic       refck,
    input  logic       rst_n,
    input  logic       divout,
    input  logic       sign,
    input  logic       oow,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic       en,
    output logic       pre,
    output logic       injen,
    output logic       hold,
    output logic       acq,
    output logic       swap,
    output logic [3:0] band,
    output logic [4:0] trim,
    output logic [4:0] ndiv
);

    logic [1:0] reset_pipe;
    logic       reset_n;
    logic       late;
    logic       outside;
    logic [3:0] acquire_period;
    logic [6:0] handover;
    logic       enable;
    logic       restart;
    logic [4:0] ratio;
    logic       band_override;
    logic [3:0] band_value;
    logic       trim_override;
    logic [4:0] trim_value;
    logic       swap_override;
    logic       swap_value;
    logic       count_start;
    logic       count_long;
    logic       count_done;
    logic [7:0] count;
    logic       run_en;
    logic       run_pre;
    logic       run_injen;
    logic       run_hold;
    logic       run_acq;
    logic       run_swap;
    logic [3:0] run_band;
    logic [4:0] run_trim;
    logic       lock;
    logic       lost;
    logic       fail;
    logic [3:0] state;

    // ------------------------------------------------------------------
    // Reset, asserted at once and released on refck
    // ------------------------------------------------------------------
    always_ff @(posedge refck or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // ------------------------------------------------------------------
    // Blocks
    // ------------------------------------------------------------------
    mdll_regs regs (
        .refck          (refck),
        .reset_n        (reset_n),
        .addr           (addr),
        .wdata          (wdata),
        .we             (we),
        .rdata          (rdata),
        .lock           (lock),
        .lost           (lost),
        .fail           (fail),
        .band           (band),
        .trim           (trim),
        .state          (state),
        .count          (count),
        .acq            (acq),
        .outside        (outside),
        .handover       (handover),
        .enable         (enable),
        .restart        (restart),
        .ratio          (ratio),
        .band_override  (band_override),
        .band_value     (band_value),
        .trim_override  (trim_override),
        .trim_value     (trim_value),
        .swap_override  (swap_override),
        .swap_value     (swap_value),
        .acquire_period (acquire_period)
    );

    mdll_sequencer sequencer (
        .refck          (refck),
        .reset_n        (reset_n),
        .enable         (enable),
        .restart        (restart),
        .late           (late),
        .outside        (outside),
        .acquire_period (acquire_period),
        .count_done     (count_done),
        .count          (count),
        .count_start    (count_start),
        .count_long     (count_long),
        .en             (run_en),
        .pre            (run_pre),
        .injen          (run_injen),
        .hold           (run_hold),
        .acq            (run_acq),
        .swap           (run_swap),
        .band           (run_band),
        .trim           (run_trim),
        .lock           (lock),
        .lost           (lost),
        .fail           (fail),
        .state          (state),
        .handover       (handover)
    );

    mdll_counter counter (
        .refck       (refck),
        .reset_n     (reset_n),
        .divout      (divout),
        .start       (count_start),
        .long_window (count_long),
        .done        (count_done),
        .count       (count)
    );

    // ------------------------------------------------------------------
    // Analog controls, sign and window flag, on refck's fall
    // ------------------------------------------------------------------
    // Every control changes half a cycle away from the replaced edge, so no
    // code moves while a window is open. The sign is taken once, here, and
    // the swap in force for that cycle is undone before the flop. The window
    // flag of the same cycle is taken beside it.
    always_ff @(negedge refck or negedge reset_n) begin
        if (!reset_n) begin
            en      <= 1'b0;
            pre     <= 1'b1;
            injen   <= 1'b0;
            hold    <= 1'b1;
            acq     <= 1'b0;
            swap    <= 1'b0;
            band    <= 4'd0;
            trim    <= 5'd16;
            ndiv    <= 5'd16;
            late    <= 1'b0;
            outside <= 1'b0;
        end else begin
            en      <= run_en;
            pre     <= run_pre;
            injen   <= run_injen;
            hold    <= run_hold;
            acq     <= run_acq;
            swap    <= swap_override ? swap_value : run_swap;
            band    <= band_override ? band_value : run_band;
            trim    <= trim_override ? trim_value : run_trim;
            ndiv    <= ratio;
            late    <= sign ^ swap;
            outside <= oow;
        end
    end

endmodule
