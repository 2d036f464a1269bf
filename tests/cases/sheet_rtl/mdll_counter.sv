// ------------------------------------------------------------------
// mdll_counter.sv  constants of the sheet tests
// ------------------------------------------------------------------
module mdll_counter;
    localparam logic [6:0] SETTLE_LAST = 7'd2;
    localparam logic [6:0] DRAIN_LAST  = 7'd1;
    localparam logic [6:0] SHORT_LAST  = 7'd15;
    localparam logic [6:0] LONG_LAST   = 7'd63;
endmodule
