// ------------------------------------------------------------------
// reset_tb.sv  unknown outputs of the logic around reset
// ------------------------------------------------------------------
`timescale 1ps / 1fs

module reset_tb;

    localparam int HALF = 2000;

    logic       refck  = 1'b0;
    logic       rst_n;
    logic       divout = 1'bx;
    logic       sign   = 1'bx;
    logic       oow    = 1'bx;
    logic [3:0] addr   = 4'bx;
    logic [7:0] wdata  = 8'bx;
    logic       we     = 1'bx;
    logic [7:0] rdata;
    logic       en;
    logic       pre;
    logic       injen;
    logic       hold;
    logic       acq;
    logic       swap;
    logic [3:0] band;
    logic [4:0] trim;
    logic [4:0] ndiv;
    logic       running = 1'b0;
    int         unknown = 0;
    int         wrong   = 0;
    int         samples = 0;
    int         illegal = 0;
    int         seed    = 7;

    mdll_logic dut (
        .refck  (refck),
        .rst_n  (rst_n),
        .divout (divout),
        .sign   (sign),
        .oow    (oow),
        .addr   (addr),
        .wdata  (wdata),
        .we     (we),
        .rdata  (rdata),
        .en     (en),
        .pre    (pre),
        .injen  (injen),
        .hold   (hold),
        .acq    (acq),
        .swap   (swap),
        .band   (band),
        .trim   (trim),
        .ndiv   (ndiv)
    );

    always #HALF refck = ~refck;

    // divout 150 ps after each refck rise, a seeded random sign
    always @(posedge refck) begin
        if (running) begin
            #150 divout = 1'b1;
            #1000 divout = 1'b0;
        end
    end

    always @(negedge refck) begin
        if (running) begin
            #300 sign = $urandom(seed) % 2;
            oow = $urandom(seed) % 8 == 0;
        end
    end

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------
    task automatic check_known(input string label);
        logic [36:0] outputs;
        outputs = {rdata, en, pre, injen, hold, acq, swap, band, trim, ndiv};
        samples++;
        for (int i = 0; i < 37; i++) begin
            if ($isunknown(outputs[i])) begin
                unknown++;
                if (unknown <= 10)
                    $display("unknown output bit %0d %s at %0t", i, label, $time);
            end
        end
    endtask

    task automatic check_reset_values(input string label);
        logic [27:0] expected;
        expected = {1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 4'd0, 5'd16, 5'd16, 8'd0};
        if ({en, pre, injen, hold, acq, swap, band, trim, ndiv, rdata} !== expected) begin
            wrong++;
            $display("reset values wrong %s at %0t", label, $time);
        end
    endtask

    task automatic cycles_known(input int count, input string label);
        repeat (count) begin
            @(posedge refck);
            #1000;
            check_known(label);
        end
    endtask

    // an upset state with lock set must never show lock, and must return to the search
    task automatic illegal_state(input logic [3:0] value);
        @(negedge refck);
        dut.sequencer.state_q = value;
        dut.sequencer.lock_q  = 1'b1;
        #1;
        if (dut.lock !== 1'b0) begin
            illegal++;
            $display("illegal state %0d shows lock at %0t", value, $time);
        end
        @(posedge refck);
        #1;
        if (dut.sequencer.state_q !== 4'd2 || dut.lock !== 1'b0 || dut.sequencer.lock_q !== 1'b0) begin
            illegal++;
            $display("illegal state %0d left state %0d, lock %b at %0t", value, dut.sequencer.state_q,
                     dut.lock, $time);
        end
    endtask

    task automatic write(input logic [3:0] address, input logic [7:0] value);
        @(negedge refck);
        addr  = address;
        wdata = value;
        we    = 1'b1;
        @(negedge refck);
        we = 1'b0;
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------
    initial begin
        // held in reset from the start, before any clock edge, every input unknown
        $timeformat(-12, 0, " ps", 12);
        rst_n = 1'b0;
        #1;
        check_known("in reset before any clock");
        check_reset_values("in reset before any clock");
        cycles_known(3, "in reset");

        // released with divout and sign still unknown
        @(negedge refck);
        addr  = 4'd5;
        wdata = 8'd0;
        we    = 1'b0;
        rst_n = 1'b1;
        cycles_known(100, "after release");
        check_reset_values("after release");

        // the whole sequence with a running divout
        running = 1'b1;
        write(4'd1, 8'd16);
        write(4'd0, 8'd1);
        addr = 4'd8;
        cycles_known(1500, "while running");

        // every undefined state, each from a running sequence
        for (int value = 12; value < 16; value++) begin
            illegal_state(4'(value));
            cycles_known(20, "after an illegal state");
        end

        // reset again mid-cycle
        #1300 rst_n = 1'b0;
        #1;
        check_known("in a second reset");
        check_reset_values("in a second reset");
        cycles_known(3, "in a second reset");
        @(negedge refck);
        rst_n = 1'b1;
        cycles_known(100, "after the second reset");

        $display("reset_samples = %0d", samples);
        $display("reset_value_errors = %0d", wrong);
        $display("unknown_outputs = %0d", unknown);
        $display("illegal_state_errors = %0d", illegal);
        $finish;
    end

endmodule
