module constants;
    localparam logic [17:0] SCLK_WINDOW   = 18'h20000;
    localparam logic [22:0] WALL_LIMIT    = 23'hxxxxxx;
    localparam logic [10:0] UPDATE_BUDGET = 11'd1024;
    localparam logic [1:0]  DISCARD_LIMIT = 2'd3;
endmodule
