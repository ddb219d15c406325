module ctrl_hist (
    input  logic        sclk,
    input  logic        rst_n,
    input  logic [3:0]  q,
    input  logic        request,
    input  logic [1:0]  averaging,
    input  logic        gate,
    output logic        done,
    output logic        running,
    output logic [20:0] pair0,
    output logic [20:0] pair1,
    output logic [20:0] pair2,
    output logic [20:0] pair3,
    output logic [17:0] sclk_count
);

    logic        request_sync;
    logic        gate_sync;
    logic        gate_last;
    logic        request_seen;
    logic [1:0]  averaging_seen;
    logic [3:0]  word;
    logic [3:0]  pair_bits;
    logic [20:0] samples;
    logic [20:0] last_sample;

    ctrl_sync #(.WIDTH(2)) sync_in (
        .clk(sclk), .rst_n(rst_n),
        .d({request, gate}), .q({request_sync, gate_sync})
    );

    // averaging is held by ref for the whole request, so it is read only
    // once the request toggle has passed the synchroniser
    assign last_sample = (21'd65536 << {averaging_seen, 1'b0}) - 1'b1;

    // phase i high and phase i+1 low
    assign pair_bits = word & ~{word[0], word[3:1]};

    // one word from one sample
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            word <= '0;
        else
            word <= q;
    end

    // pair counts over one reading
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            request_seen <= 1'b0;
            averaging_seen <= '0;
            done <= 1'b0;
            running <= 1'b0;
            samples <= '0;
            pair0 <= '0;
            pair1 <= '0;
            pair2 <= '0;
            pair3 <= '0;
        end else if (request_sync != request_seen) begin
            request_seen <= request_sync;
            averaging_seen <= averaging;
            running <= 1'b1;
            samples <= '0;
            pair0 <= '0;
            pair1 <= '0;
            pair2 <= '0;
            pair3 <= '0;
        end else if (running) begin
            pair0 <= pair0 + {20'd0, pair_bits[0]};
            pair1 <= pair1 + {20'd0, pair_bits[1]};
            pair2 <= pair2 + {20'd0, pair_bits[2]};
            pair3 <= pair3 + {20'd0, pair_bits[3]};
            samples <= samples + 1'b1;
            if (samples == last_sample) begin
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
