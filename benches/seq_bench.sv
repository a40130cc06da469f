`timescale 1ns/1ps

module seq_bench;

    localparam int OPERATIONS     = 4000;
    localparam int SEED           = 1729;
    localparam int WAKE_FRAMES    = 6;
    localparam int WAKE_EDGES     = 4 * WAKE_FRAMES;
    localparam int STALL_PERIODS  = 400;
    localparam int SHOWN          = 10;

    // odds per request, in thousandths
    localparam int SLEEP_IN_FRAME = 25;
    localparam int SLEEP_AT_EDGE  = 10;
    localparam int RESET_IN_FRAME = 6;

    typedef enum logic [1:0] {IDLE, READ, WRITE} frame_kind;

    // pins
    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       slp   = 1'b0;
    logic       cen_n = 1'b1;
    logic       wen_n = 1'b1;
    logic [5:0] a     = '0;
    logic [3:0] d     = '0;

    logic       rdy;
    logic [3:0] row, sel, wdata;
    logic       wl_en, pre_n, az_n, iso, wde, sae, bias_en;
    logic [3:0] q;

    fagus_seq #(.WAKE_FRAMES(WAKE_FRAMES)) seq (
        .clk     (clk),
        .rst_n   (rst_n),
        .slp     (slp),
        .cen_n   (cen_n),
        .wen_n   (wen_n),
        .a       (a),
        .d       (d),
        .rdy     (rdy),
        .row     (row),
        .sel     (sel),
        .wl_en   (wl_en),
        .pre_n   (pre_n),
        .az_n    (az_n),
        .iso     (iso),
        .wde     (wde),
        .sae     (sae),
        .wdata   (wdata),
        .bias_en (bias_en)
    );

    fagus_model model (
        .row     (row),
        .sel     (sel),
        .wl_en   (wl_en),
        .pre_n   (pre_n),
        .az_n    (az_n),
        .iso     (iso),
        .wde     (wde),
        .sae     (sae),
        .wdata   (wdata),
        .bias_en (bias_en),
        .q       (q)
    );

    always #1 clk = !clk;

    // counts
    int reads, writes, sleeps, resets, dropped, read_checks, cut_reads, hold_checks;
    int read_failures, hold_failures, phase_failures, stalls, reset_unknowns;
    int shown;

    // scoreboard
    logic [3:0] memory [64];
    bit         known [64];
    logic [3:0] last_q;
    bit         last_q_known;
    logic [5:0] last_written;

    // host
    integer seed = SEED;

    function automatic int below(input int count);
        below = $unsigned($random(seed)) % count;
    endfunction

    // The host acts 0.5 ns after each rising edge, as in the macro bench,
    // and moves SLP and RST_N 0.55 to 1.85 ns after it, clear of both clock
    // edges and of the checks at mid period.
    task automatic settle();
        @(posedge clk);
        #0.5;
    endtask

    task automatic offset();
        #(0.05 + 0.1 * below(14));
    endtask

    // address and data pins carry noise while CEN_N is high
    task automatic release_pins();
        cen_n = 1'b1;
        wen_n = below(2);
        a     = below(64);
        d     = below(16);
    endtask

    task automatic wait_ready(input int gap);
        int waited;
        waited = 0;
        forever begin
            settle();
            release_pins();
            if (rdy === 1'b1) begin
                if (gap == 0) return;
                gap--;
            end
            waited++;
            if (waited == STALL_PERIODS) begin
                stalls++;
                report_mismatch("rdy", 1'b1, 1'b0);
                return;
            end
        end
    endtask

    function automatic int idle_gap();
        int draw;
        draw = below(100);
        if (draw < 45) idle_gap = 0;
        else if (draw < 85) idle_gap = 1 + below(3);
        else idle_gap = 4 + below(12);
    endfunction

    task automatic request();
        int draw, address, readable;
        bit write;
        readable = 0;
        foreach (known[word]) readable += known[word];
        draw  = below(100);
        write = readable == 0 || draw < 45;
        if (write) address = below(64);
        else if (draw < 70 && known[last_written]) address = last_written;
        else begin
            address = below(64);
            while (!known[address]) address = below(64);
        end
        cen_n = 1'b0;
        wen_n = !write;
        a     = address;
        d     = below(16);
    endtask

    task automatic sleep_at_edge();
        slp = 1'b1;
        settle();
        release_pins();
        repeat (1 + below(20)) settle();
        offset();
        slp = 1'b0;
    endtask

    task automatic sleep_in_frame();
        settle();
        release_pins();
        repeat (below(6)) settle();
        offset();
        slp = 1'b1;
        repeat (1 + below(40)) settle();
        offset();
        slp = 1'b0;
    endtask

    task automatic reset_in_frame();
        settle();
        release_pins();
        repeat (below(4)) settle();
        offset();
        rst_n = 1'b0;
        resets++;
        repeat (1 + below(3)) settle();
        offset();
        rst_n = 1'b1;
    endtask

    initial begin
        #0.1 rst_n = 1'b0;
        repeat (2) settle();
        offset();
        rst_n = 1'b1;

        for (int operation = 0; operation < OPERATIONS; operation++) begin
            wait_ready(idle_gap());
            if (stalls != 0) break;
            request();
            if (below(1000) < SLEEP_AT_EDGE) sleep_at_edge();
            else if (below(1000) < SLEEP_IN_FRAME) sleep_in_frame();
            else if (below(1000) < RESET_IN_FRAME) reset_in_frame();
        end

        settle();
        release_pins();
        repeat (8) settle();

        $display("operations = %0d", reads + writes);
        $display("reads = %0d", reads);
        $display("writes = %0d", writes);
        $display("read_checks = %0d", read_checks);
        $display("cut_reads = %0d", cut_reads);
        $display("hold_checks = %0d", hold_checks);
        $display("sleeps = %0d", sleeps);
        $display("resets = %0d", resets);
        $display("dropped_requests = %0d", dropped);
        $display("read_failures = %0d", read_failures);
        $display("hold_failures = %0d", hold_failures);
        $display("phase_failures = %0d", phase_failures);
        $display("stalls = %0d", stalls);
        $display("failures = %0d", read_failures + hold_failures + phase_failures + stalls);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish(0);
    end

    // reference frame
    // Kept from the frame's definition alone: a boundary every fourth edge
    // from the wake edge, requests taken from the boundary WAKE_EDGES after
    // it, and sleep entered at the first edge that sees SLP once the frame
    // in flight has ended.
    int         sync_edges;
    bit         asleep;
    int         since;
    frame_kind  frame;
    logic [5:0] frame_address;
    logic [3:0] frame_data;
    bit         read_pending;
    bit         expect_rdy;

    initial begin
        sync_edges = 0;
        asleep     = 1'b0;
        since      = 0;
        frame      = IDLE;
        expect_rdy = 1'b0;
    end

    task automatic report_mismatch(input string name, input logic [3:0] expected, input logic [3:0] seen);
        if (shown < SHOWN) $display("mismatch at %0.1f ns: %s is %0d, expected %0d", $realtime, name, seen, expected);
        shown++;
    endtask

    task automatic start_frame();
        frame         = frame_kind'(wen_n ? READ : WRITE);
        frame_address = a;
        frame_data    = d;
        if (frame == WRITE) begin
            writes++;
            memory[a]    = d;
            known[a]     = 1'b1;
            last_written = a;
        end else begin
            reads++;
            frame_data    = memory[a];
            read_pending  = known[a];
        end
    endtask

    always @(negedge rst_n) begin
        if (frame == WRITE) known[frame_address] = 1'b0;
        if (frame == READ) last_q_known = 1'b0;
        if (read_pending) cut_reads++;
        read_pending = 1'b0;
        sync_edges = 0;
        asleep     = 1'b0;
        frame      = IDLE;
        expect_rdy = 1'b0;
    end

    always @(posedge clk) begin
        if (!rst_n) begin
            sync_edges = 0;
        end else if (sync_edges < 2) begin
            sync_edges++;
        end else if (sync_edges == 2 || asleep) begin
            sync_edges = 3;
            if (slp && !asleep) begin
                asleep = 1'b1;
                sleeps++;
            end else if (!slp) begin
                asleep = 1'b0;
                since  = 0;
                frame  = IDLE;
            end
        end else begin
            since++;
            if (slp && (since % 4 == 0 || frame == IDLE)) begin
                if (since % 4 == 0 && since >= WAKE_EDGES && !cen_n) dropped++;
                asleep = 1'b1;
                frame  = IDLE;
                sleeps++;
            end else if (since % 4 == 0) begin
                frame = IDLE;
                if (since >= WAKE_EDGES && !cen_n) start_frame();
            end
        end
        expect_rdy = rst_n && sync_edges == 3 && !asleep && !slp
                     && (since + 1) % 4 == 0 && since + 1 >= WAKE_EDGES;
    end

    // expected phases {wl_en, pre_n, az_n, iso, wde, sae} in each period of a frame
    function automatic logic [5:0] phases(input frame_kind kind, input int period);
        case (kind)
            READ:    case (period)
                         0:       phases = 6'b111000;
                         1:       phases = 6'b011001;
                         2:       phases = 6'b001000;
                         default: phases = 6'b000000;
                     endcase
            WRITE:   case (period)
                         0:       phases = 6'b110110;
                         1:       phases = 6'b010110;
                         2:       phases = 6'b000100;
                         default: phases = 6'b000000;
                     endcase
            default: phases = 6'b000000;
        endcase
    endfunction

    task automatic compare(input string name, input logic [3:0] expected, input logic [3:0] seen);
        if (seen !== expected) begin
            phase_failures++;
            report_mismatch(name, expected, seen);
        end
    endtask

    task automatic count_unknown(input logic [3:0] value);
        if ($isunknown(value)) reset_unknowns++;
    endtask

    // checks at mid period
    always @(negedge clk) begin
        logic [5:0] expected;
        bit         in_reset;
        int         period;

        in_reset = !rst_n || sync_edges < 3;
        period   = since % 4;
        expected = (in_reset || asleep) ? 6'b000000 : phases(frame, period);

        compare("rdy", expect_rdy, rdy);
        compare("bias_en", in_reset || !asleep, bias_en);
        compare("wl_en", expected[5], wl_en);
        compare("pre_n", expected[4], pre_n);
        compare("az_n", expected[3], az_n);
        compare("iso", expected[2], iso);
        compare("wde", expected[1], wde);
        compare("sae", expected[0], sae);
        if (!in_reset && !asleep && frame != IDLE) begin
            compare("row", frame_address[5:2], row);
            compare("sel", 4'b0001 << frame_address[1:0], sel);
            if (frame == WRITE) compare("wdata", frame_data, wdata);
        end

        // scoreboard
        // Q is read in the last period of each frame, after the access
        // time, and must keep the last word read through a write.
        if (!in_reset && !asleep && period == 3) begin
            if (frame == WRITE && last_q_known) begin
                hold_checks++;
                if (q !== last_q) begin
                    hold_failures++;
                    report_mismatch("q held", last_q, q);
                end
            end
            if (frame == READ) begin
                last_q       = frame_data;
                last_q_known = read_pending;
            end
            if (read_pending) begin
                read_pending = 1'b0;
                read_checks++;
                if (q !== frame_data) begin
                    read_failures++;
                    report_mismatch("q", frame_data, q);
                end
            end
        end

        // reset test, once the synchroniser has passed
        if (rst_n && sync_edges >= 2) begin
            count_unknown(rdy);
            count_unknown(row);
            count_unknown(sel);
            count_unknown(wl_en);
            count_unknown(pre_n);
            count_unknown(az_n);
            count_unknown(iso);
            count_unknown(wde);
            count_unknown(sae);
            count_unknown(wdata);
            count_unknown(bias_en);
        end
    end

endmodule
