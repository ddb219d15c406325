module ctrl_hist (
    input  logic        sclk,
    input  logic        rst_n,
    input  logic [3:0]  q,
    input  logic        request,
    input  logic        long_decision,
    input  logic        gate,
    output logic        done,
    output logic        running,
    output logic [18:0] pair0,
    output logic [18:0] pair1,
    output logic [18:0] pair2,
    output logic [18:0] pair3,
    output logic [17:0] sclk_count
);

    localparam int UPDATE = 16384;

    logic        request_sync;
    logic        gate_sync;
    logic        gate_last;
    logic        request_seen;
    logic        long_seen;
    logic [3:0]  word;
    logic [3:0]  pair_bits;
    logic [18:0] samples;
    logic [18:0] total;

    ctrl_sync #(.WIDTH(2)) sync_in (
        .clk(sclk), .rst_n(rst_n),
        .d({request, gate}), .q({request_sync, gate_sync})
    );

    // long_decision is held by ref for the whole request, so it is read only
    // once the request toggle has passed the synchroniser
    assign total = long_seen ? 19'(16 * UPDATE) : 19'(4 * UPDATE);

    // phase i high and phase i+1 low
    assign pair_bits = word & ~{word[0], word[3:1]};

    // one word from one sample
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            word <= '0;
        else
            word <= q;
    end

    // pair counts over one decision
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            request_seen <= 1'b0;
            long_seen <= 1'b0;
            done <= 1'b0;
            running <= 1'b0;
            samples <= '0;
            pair0 <= '0;
            pair1 <= '0;
            pair2 <= '0;
            pair3 <= '0;
        end else if (request_sync != request_seen) begin
            request_seen <= request_sync;
            long_seen <= long_decision;
            running <= 1'b1;
            samples <= '0;
            pair0 <= '0;
            pair1 <= '0;
            pair2 <= '0;
            pair3 <= '0;
        end else if (running) begin
            pair0 <= pair0 + {18'd0, pair_bits[0]};
            pair1 <= pair1 + {18'd0, pair_bits[1]};
            pair2 <= pair2 + {18'd0, pair_bits[2]};
            pair3 <= pair3 + {18'd0, pair_bits[3]};
            samples <= samples + 1'b1;
            if (samples == total - 1'b1) begin
                running <= 1'b0;
                done <= request_seen;
            end
        end
    end

    // sclk count while the ref gate is open
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            gate_last <= 1'b0;
            sclk_count <= '0;
        end else begin
            gate_last <= gate_sync;
            if (gate_sync && !gate_last)
                sclk_count <= 18'd1;
            else if (gate_sync && sclk_count != '1)
                sclk_count <= sclk_count + 1'b1;
        end
    end

endmodule
