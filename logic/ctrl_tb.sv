`timescale 1ps/1fs

module ctrl_tb;

    logic        ref_clk = 1'b0;
    logic        sclk = 1'b0;
    logic        rst_n = 1'b1;
    logic        fb_drive = 1'b0;
    logic        fb_fixed = 1'b0;
    logic        fb_ref = 1'b0;
    logic        fb;
    logic [3:0]  q = 4'd0;
    logic [31:0] sclk_half_fs = 32'd5156250;
    logic        sclk_stop = 1'b0;
    logic [15:0] load = 16'd0;
    logic [15:0] wraps = 16'd0;
    logic [15:0] index = 16'd0;
    logic [3:0]  words [0:65535];
    string       words_path;

    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = 8'd0;
    logic [31:0] pwdata = 32'd0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        hold;
    logic [2:0]  band;
    logic [1:0]  ndiv;
    logic [5:0]  trim0;
    logic [5:0]  trim1;
    logic [5:0]  trim2;
    logic [5:0]  trim3;

    // clocks
    always #5000 ref_clk = ~ref_clk;

    always begin
        #(sclk_half_fs * 0.001);
        if (sclk_stop)
            wait (!sclk_stop);
        sclk = ~sclk;
    end

    // fb from the plant, or a fixed clock once the plant is in lock
    always @(ref_clk) fb_ref <= #300 ref_clk;
    assign fb = fb_fixed ? fb_ref : fb_drive;

    // sampler words from a memory filled by the bench, one a falling sclk edge
    initial begin
        if (!$value$plusargs("words=%s", words_path))
            words_path = "words.hex";
        for (int i = 0; i < 65536; i++)
            words[i] = 4'd0;
    end

    always @(load) begin
        $readmemh(words_path, words);
        index = 16'd0;
    end

    always @(negedge sclk) begin
        q <= words[index];
        index <= index + 1'b1;
        if (index == 16'hFFFF)
            wraps <= wraps + 1'b1;
    end

    ctrl dut (
        .ref_clk(ref_clk), .fb(fb), .sclk(sclk), .rst_n(rst_n), .q(q),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .hold(hold), .band(band), .ndiv(ndiv),
        .trim0(trim0), .trim1(trim1), .trim2(trim2), .trim3(trim3)
    );

endmodule
