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
    output logic [17:0] sclk_count,
    output logic [8:0]  spread0,
    output logic [8:0]  spread1,
    output logic [8:0]  spread2,
    output logic [8:0]  spread3
);

    // spread check: the quadrant of one sample against the quadrant SPREAD_LAG samples
    // later. Without a spread the ring advances by the same fraction of a period over the
    // lag every time, so the differences fall in two neighbouring bins; the datasheet's
    // spread moves that advance over several periods. The gaps between comparisons come
    // from an LFSR, so that they do not sample the triangle at a fixed rate.
    localparam logic [8:0] SPREAD_LAG  = 9'd384;
    localparam logic [7:0] SPREAD_SEED = 8'hE1;

    logic [1:0]  quadrant;
    logic        quadrant_ok;
    logic [8:0]  spread_timer;
    logic        spread_gap;
    logic [1:0]  spread_held;
    logic        spread_held_ok;
    logic [7:0]  spread_lfsr;
    logic [7:0]  spread_lfsr_next;
    logic [1:0]  spread_step;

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

    // quadrant of the ring period from the single pair bit of a clean word
    always_comb begin
        quadrant_ok = 1'b1;
        case (pair_bits)
            4'b0001: quadrant = 2'd0;
            4'b0010: quadrant = 2'd1;
            4'b0100: quadrant = 2'd2;
            4'b1000: quadrant = 2'd3;
            default: begin
                quadrant = 2'd0;
                quadrant_ok = 1'b0;
            end
        endcase
    end

    assign spread_lfsr_next = {spread_lfsr[6:0], spread_lfsr[7] ^ spread_lfsr[5] ^ spread_lfsr[4] ^ spread_lfsr[3]};
    assign spread_step = quadrant - spread_held;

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

    // sclk count and spread check while the ref gate is open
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

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            spread_timer <= '0;
            spread_gap <= 1'b0;
            spread_held <= '0;
            spread_held_ok <= 1'b0;
            spread_lfsr <= SPREAD_SEED;
            spread0 <= '0;
            spread1 <= '0;
            spread2 <= '0;
            spread3 <= '0;
        end else if (gate_sync && !gate_last) begin
            spread_timer <= SPREAD_LAG;
            spread_gap <= 1'b0;
            spread_held <= quadrant;
            spread_held_ok <= quadrant_ok;
            spread_lfsr <= SPREAD_SEED;
            spread0 <= '0;
            spread1 <= '0;
            spread2 <= '0;
            spread3 <= '0;
        end else if (gate_sync) begin
            if (spread_timer != 9'd1) begin
                spread_timer <= spread_timer - 1'b1;
            end else if (spread_gap) begin
                spread_held <= quadrant;
                spread_held_ok <= quadrant_ok;
                spread_timer <= SPREAD_LAG;
                spread_gap <= 1'b0;
            end else begin
                if (spread_held_ok && quadrant_ok)
                    case (spread_step)
                        2'd0: if (spread0 != '1) spread0 <= spread0 + 1'b1;
                        2'd1: if (spread1 != '1) spread1 <= spread1 + 1'b1;
                        2'd2: if (spread2 != '1) spread2 <= spread2 + 1'b1;
                        default: if (spread3 != '1) spread3 <= spread3 + 1'b1;
                    endcase
                spread_lfsr <= spread_lfsr_next;
                spread_timer <= {3'd0, spread_lfsr_next[5:0]} + 9'd1;
                spread_gap <= 1'b1;
            end
        end
    end

endmodule
