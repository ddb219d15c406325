`timescale 1ps/1ps

module ctrl_trim_tb;

    localparam int UPDATE = 16384;
    localparam int QUARTER = 4096;

    logic        ref_clk = 1'b0;
    logic        sclk = 1'b0;
    logic        rst_n = 1'b0;
    logic        fb = 1'b0;
    logic [3:0]  q = 4'd0;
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

    ctrl dut (
        .ref_clk(ref_clk), .fb(fb), .sclk(sclk), .rst_n(rst_n), .q(q),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .hold(hold), .band(band), .ndiv(ndiv),
        .trim0(trim0), .trim1(trim1), .trim2(trim2), .trim3(trim3)
    );

    // plant, in pair counts of one update
    int offset [4];
    int step_counts = 64;
    int jump = 0;
    int fine_push = 0;
    int chase = 0;
    int stop_sclk = 0;
    int limit_ms = 400;
    int sclk_half_ps = 1250;
    int count [4];
    int index = 0;
    bit sclk_on = 1'b1;
    bit pushed = 1'b0;
    int chased = 0;

    function automatic int code_of(logic [5:0] code);
        return int'($signed(code));
    endfunction

    // codes above 0 carry an extra jump, which makes the step uneven
    function automatic int delay(int code);
        return code * step_counts + (code > 0 ? jump : 0);
    endfunction

    task automatic update_counts();
        int edge_at [4];
        edge_at[0] = offset[0] + delay(code_of(trim0));
        edge_at[1] = QUARTER + offset[1] + delay(code_of(trim1));
        edge_at[2] = 2 * QUARTER + offset[2] + delay(code_of(trim2));
        edge_at[3] = 3 * QUARTER + offset[3] + delay(code_of(trim3));
        count[0] = edge_at[1] - edge_at[0];
        count[1] = edge_at[2] - edge_at[1];
        count[2] = edge_at[3] - edge_at[2];
        count[3] = edge_at[0] + UPDATE - edge_at[3];
    endtask

    // clocks
    // fb follows ref, so every lock window counts exactly its length. sclk runs at
    // 400 MHz to cut the ref cycles a reading takes, so its SCLK count saturates and
    // every ratio lies far below the zones.
    always #5000 ref_clk = ~ref_clk;
    initial begin
        #300;
        forever #5000 fb = ~fb;
    end
    always begin
        #(sclk_half_ps);
        if (sclk_on)
            sclk = ~sclk;
    end

    // Each update is one pattern of 16,384 words, so every reading holds whole patterns.
    // The pattern is read in blocks of 128 words in a shuffled order, so that the ring
    // phase does not advance evenly from sample to sample and the spread check finds the
    // spread that the datasheet asks of sclk. With linear set it is read in order, as an
    // sclk without spread would read it.
    int order [128];
    int position;
    int linear = 0;

    initial begin
        int seed = 12345;
        for (int block = 0; block < 128; block++)
            order[block] = block;
        for (int block = 127; block > 0; block--) begin
            int other;
            int held;
            seed = (seed * 1103515245 + 12345) & 32'h7fffffff;
            other = (seed >> 8) % (block + 1);
            held = order[block];
            order[block] = order[other];
            order[other] = held;
        end
    end

    always @(negedge sclk) begin
        position = linear != 0 ? index : order[index >> 7] * 128 + (index & 127);
        if (position < count[0])
            q <= 4'b0001;
        else if (position < count[0] + count[1])
            q <= 4'b0010;
        else if (position < count[0] + count[1] + count[2])
            q <= 4'b0100;
        else
            q <= 4'b1000;
        index <= (index == UPDATE - 1) ? 0 : index + 1;
    end

    // Phase 1 is pushed by fine_push on entering the fine state and then runs away by
    // one code after every move, so every reading there scores the same. The push must
    // point the way of phase 1's last move, so that its moves count as progress.
    // With chase, every event in the trim state sets the edges at their quarters, whatever
    // the codes, with one phase early by chase counts, that phase taking its turn round
    // the four; so every reading at 4 and 16 updates asks for a move of the phase whose
    // last move was the same way, and the codes stay in range. In the fine state the
    // edges are left as the last event set them.
    always @(trim0 or trim1 or trim2 or trim3 or dut.state) begin
        if (dut.state == 4'd7 && chase != 0) begin
            offset[0] = -delay(code_of(trim0));
            offset[1] = -delay(code_of(trim1));
            offset[2] = -delay(code_of(trim2));
            offset[3] = -delay(code_of(trim3));
            offset[chased % 4] = offset[chased % 4] - chase;
            chased = chased + 1;
        end
        if (dut.state == 4'd8 && fine_push != 0) begin
            if (!pushed)
                offset[1] = offset[1] + fine_push;
            else
                offset[1] = offset[1] + (fine_push > 0 ? step_counts : -step_counts);
            pushed = 1'b1;
        end
        update_counts();
    end

    always @(dut.state)
        if (dut.state == 4'd7 && stop_sclk != 0)
            sclk_on = 1'b0;

    // the bus is driven on the falling edge of ref
    task automatic write(logic [7:0] address, logic [31:0] data);
        @(negedge ref_clk);
        psel = 1'b1;
        pwrite = 1'b1;
        paddr = address;
        pwdata = data;
        @(negedge ref_clk);
        penable = 1'b1;
        @(negedge ref_clk);
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    initial begin
        logic [3:0] last_state;
        for (int i = 0; i < 4; i++)
            offset[i] = 0;
        void'($value$plusargs("offset0=%d", offset[0]));
        void'($value$plusargs("offset1=%d", offset[1]));
        void'($value$plusargs("offset2=%d", offset[2]));
        void'($value$plusargs("offset3=%d", offset[3]));
        void'($value$plusargs("step=%d", step_counts));
        void'($value$plusargs("jump=%d", jump));
        void'($value$plusargs("fine_push=%d", fine_push));
        void'($value$plusargs("chase=%d", chase));
        void'($value$plusargs("linear=%d", linear));
        void'($value$plusargs("stop_sclk=%d", stop_sclk));
        void'($value$plusargs("limit_ms=%d", limit_ms));
        void'($value$plusargs("sclk_half_ps=%d", sclk_half_ps));
        update_counts();

        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (4) @(negedge ref_clk);
        write(8'h00, (32'd24 << 4) | 32'h3);

        // state trace, polled every 10 us
        last_state = 4'd0;
        for (int tick = 0; tick < limit_ms * 100; tick++) begin
            #10000000;
            if (dut.state != last_state)
                $display("state %0d at %0d us", dut.state, tick * 10);
            last_state = dut.state;
            if (dut.state == 4'd9 || dut.state == 4'd10)
                break;
        end

        $display("result state=%0d done=%0d fail=%0d cause=%0d ending=%0d averaging=%0d codes=%0d,%0d,%0d,%0d step=%0d updates=%0d hist=%0d,%0d,%0d,%0d spread=%0d,%0d,%0d,%0d",
                 dut.state, dut.trim_done, dut.trim_fail, dut.fail_cause, dut.trim_ending, dut.averaging,
                 code_of(trim0), code_of(trim1), code_of(trim2), code_of(trim3), dut.step, dut.updates_used,
                 dut.hist0, dut.hist1, dut.hist2, dut.hist3,
                 dut.spread0, dut.spread1, dut.spread2, dut.spread3);
        $finish;
    end

endmodule
