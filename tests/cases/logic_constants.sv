module constants;
    localparam logic [17:0] SCLK_WINDOW   = 18'h2_0000;
    localparam logic [22:0] WALL_LIMIT    = 23'h400000;
    localparam logic [10:0] UPDATE_BUDGET = 11'd1024;
    localparam logic [1:0]  DISCARD_LIMIT = 2'd3;
    localparam int          DOUBLE_BUDGET = UPDATE_BUDGET * 2;
    localparam int          SHIFTED       = 1 << 4;
    localparam logic signed [5:0] CODE_MIN = -6'sd31;
    localparam logic [3:0]  UNKNOWN       = 4'bx01z;
endmodule
