// ------------------------------------------------------------------
// mdll_regs.sv  register constants for the start-up table's test
// ------------------------------------------------------------------
module mdll_regs;
    localparam logic [4:0] MID_CODE     = 5'd16;
    localparam logic [3:0] PERIOD_RESET = 4'd4;
endmodule
