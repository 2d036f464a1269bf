// ------------------------------------------------------------------
// mdll_sequencer.sv  constants of the sheet tests
// ------------------------------------------------------------------
module mdll_sequencer;
    localparam logic [6:0] BIAS_LAST    = 7'd9;
    localparam logic [6:0] PRESET_LAST  = 7'd1;
    localparam logic [6:0] RELEASE_LAST = 7'd5;
    localparam logic [6:0] ACQUIRE_LAST = 7'd39;
    localparam logic [6:0] VOTE_LAST    = 7'd19;
    localparam logic [6:0] TRACK_LAST   = 7'd31;
    localparam logic [4:0] MID_CODE     = 5'd16;
    localparam logic [2:0] TOP_BAND     = 3'd7;
endmodule
