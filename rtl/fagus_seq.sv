module fagus_seq #(
    parameter int WAKE_FRAMES = 6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       slp,
    input  logic       cen_n,
    input  logic       wen_n,
    input  logic [5:0] a,
    input  logic [3:0] d,
    output logic       rdy,
    output logic [3:0] row,
    output logic [3:0] sel,
    output logic       wl_en,
    output logic       pre_n,
    output logic       az_n,
    output logic       iso,
    output logic       wde,
    output logic       sae,
    output logic [3:0] wdata,
    output logic       bias_en
);

    localparam int WAKE_BITS = $clog2(WAKE_FRAMES + 1);
    localparam logic [WAKE_BITS-1:0] WAKE_LOAD = WAKE_BITS'(WAKE_FRAMES);

    if (WAKE_FRAMES < 1) begin : wake_check
        $error("WAKE_FRAMES must be 1 or more");
    end

    // reset synchronizer
    // RST_N clears every register at once. Its release reaches the rest of
    // the logic two edges later, so only these two flops see the raw pin.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // state
    logic [1:0]           phase;
    logic [WAKE_BITS-1:0] wake;
    logic                 asleep;
    logic                 busy;
    logic                 writing;
    logic                 open;

    logic [1:0]           phase_next;
    logic [WAKE_BITS-1:0] wake_next;
    logic                 asleep_next;
    logic                 busy_next;
    logic                 writing_next;
    logic                 open_next;

    logic [3:0] row_next, sel_next, wdata_next;
    logic       wl_en_next, pre_n_next, az_n_next, iso_next, wde_next, sae_next;
    logic       rdy_next, bias_en_next;

    logic       boundary, take, wait_over;
    logic [3:0] row_request, sel_request;

    assign row_request = a[5:2];
    assign sel_request = 4'b0001 << a[1:0];

    // phase holds the count of the period that follows each edge, and the
    // edge leaving phase 3 is the frame boundary S.
    assign boundary = (phase == 2'd3);
    assign take     = open && !slp && !cen_n;

    always_comb begin
        phase_next   = phase + 2'd1;
        wake_next    = wake;
        asleep_next  = asleep;
        busy_next    = busy;
        writing_next = writing;
        row_next     = row;
        sel_next     = sel;
        wdata_next   = wdata;
        wl_en_next   = wl_en;
        pre_n_next   = pre_n;
        az_n_next    = az_n;
        iso_next     = iso;
        wde_next     = wde;
        sae_next     = sae;

        if (asleep) begin
            // wake edge
            // The edge that first sees SLP low counts as a frame boundary
            // without a request, so the first request is taken 4 x
            // WAKE_FRAMES edges later. Reset leaves the same state for the
            // third edge that sees RST_N high.
            phase_next = 2'd3;
            if (!slp) begin
                asleep_next = 1'b0;
                phase_next  = 2'd0;
                wake_next   = WAKE_LOAD - 1'b1;
            end
        end else if (slp && (boundary || !busy)) begin
            // sleep entry
            // An operation in flight finishes its frame first, so a write
            // is never cut short.
            asleep_next = 1'b1;
            busy_next   = 1'b0;
            phase_next  = 2'd3;
            wake_next   = WAKE_LOAD;
            wl_en_next  = 1'b0;
            pre_n_next  = 1'b0;
            az_n_next   = 1'b0;
            iso_next    = 1'b0;
            wde_next    = 1'b0;
            sae_next    = 1'b0;
        end else begin
            case (phase)
                // edge S
                2'd3: begin
                    busy_next = take;
                    if (wake != '0) wake_next = wake - 1'b1;
                end

                // edge S + 2 ns
                2'd0: begin
                    wl_en_next = 1'b0;
                    if (busy && !writing) sae_next = 1'b1;
                end

                // edge S + 4 ns
                2'd1: begin
                    sae_next   = 1'b0;
                    wde_next   = 1'b0;
                    pre_n_next = 1'b0;
                end

                // edge S + 6 ns
                default: begin
                    az_n_next = 1'b0;
                    iso_next  = 1'b0;
                end
            endcase
        end

        // request taken at edge S
        // take implies an awake edge S with no sleep entry, so the request
        // is loaded on take alone, which keeps the branches above off its
        // path.
        if (take) begin
            writing_next = !wen_n;
            row_next     = row_request;
            sel_next     = sel_request;
            pre_n_next   = 1'b1;
            wl_en_next   = 1'b1;
            if (wen_n) begin
                az_n_next = 1'b1;
            end else begin
                iso_next   = 1'b1;
                wde_next   = 1'b1;
                wdata_next = d;
            end
        end

        // ready flag
        // RDY is high for exactly the period that ends in an edge able to
        // take a request (idle frames included), and low through the wake
        // wait and while SLP is high. A host that asserts CEN_N in that
        // period is taken unless SLP rises in the same period, since SLP
        // wins. open is the same flag without SLP. Only phase 2 of an awake
        // frame leads to such an edge, and wake holds through it, so both
        // are decoded from the present state rather than the next, which
        // is shorter at the slow corner.
        wait_over    = !asleep && phase == 2'd2 && wake == '0;
        open_next    = wait_over && (!slp || busy);
        rdy_next     = wait_over && !slp;
        bias_en_next = !asleep_next;
    end

    // registers
    // Every register resets low, because a flop that resets high maps to the
    // kit's dfstp, whose clock-to-Q is about twice dfrtp's. Each bit whose
    // reset level is high is stored inverted and turned back here.
    localparam logic [1:0] PHASE_RESET = 2'd3;
    localparam logic [3:0] SEL_RESET   = 4'b0001;

    logic [1:0]           phase_stored;
    logic [WAKE_BITS-1:0] wake_stored;
    logic [3:0]           sel_stored;
    logic                 bias_en_stored;

    assign phase   = phase_stored ^ PHASE_RESET;
    assign wake    = wake_stored ^ WAKE_LOAD;
    assign sel     = sel_stored ^ SEL_RESET;
    assign bias_en = !bias_en_stored;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase_stored   <= '0;
            wake_stored    <= '0;
            asleep         <= 1'b0;
            busy           <= 1'b0;
            writing        <= 1'b0;
            open           <= 1'b0;
            rdy            <= 1'b0;
            row            <= 4'd0;
            sel_stored     <= '0;
            wdata          <= 4'd0;
            wl_en          <= 1'b0;
            pre_n          <= 1'b0;
            az_n           <= 1'b0;
            iso            <= 1'b0;
            wde            <= 1'b0;
            sae            <= 1'b0;
            bias_en_stored <= 1'b0;
        end else begin
            phase_stored   <= phase_next ^ PHASE_RESET;
            wake_stored    <= wake_next ^ WAKE_LOAD;
            asleep         <= asleep_next;
            busy           <= busy_next;
            writing        <= writing_next;
            open           <= open_next;
            rdy            <= rdy_next;
            row            <= row_next;
            sel_stored     <= sel_next ^ SEL_RESET;
            wdata          <= wdata_next;
            wl_en          <= wl_en_next;
            pre_n          <= pre_n_next;
            az_n           <= az_n_next;
            iso            <= iso_next;
            wde            <= wde_next;
            sae            <= sae_next;
            bias_en_stored <= !bias_en_next;
        end
    end

endmodule
