module ctrl_fbcount #(
    parameter int WIDTH = 12
) (
    input  logic             fb,
    input  logic             fb_rst_n,
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_ref;

    // fb domain
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end
    end

    // gray code changes one bit an edge, so a plain two-flop sync is safe
    ctrl_sync #(.WIDTH(WIDTH)) sync_gray (
        .clk(ref_clk), .rst_n(ref_rst_n), .d(gray), .q(gray_ref)
    );

    always_comb begin
        count[WIDTH-1] = gray_ref[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            count[i] = count[i+1] ^ gray_ref[i];
    end

endmodule
