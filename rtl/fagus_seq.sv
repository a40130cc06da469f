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
    // phase is one-hot: phase[k] is high in period k of the frame, and the
    // edge leaving phase 3 is the frame boundary S. wake holds the frames
    // still to wait as a thermometer code, so a frame's count is a shift.
    logic [3:0]             phase;
    logic [WAKE_FRAMES-1:0] wake;
    logic                   asleep;
    logic                   busy;
    logic                   writing;
    logic                   open;

    logic [3:0]             phase_next;
    logic [WAKE_FRAMES-1:0] wake_next;
    logic                   asleep_next;
    logic                   busy_next;
    logic                   writing_next;
    logic                   open_next;

    logic [3:0] row_next, sel_next, wdata_next;
    logic       wl_en_next, pre_n_next, az_n_next, iso_next, wde_next, sae_next;
    logic       rdy_next;

    logic       phase0, phase1, phase2, boundary, wake_done;
    logic       take, sleep_entry, wait_over;
    logic [3:0] row_request, sel_request;

    assign row_request = a[5:2];
    assign sel_request = 4'b0001 << a[1:0];

    assign {boundary, phase2, phase1, phase0} = phase;
    assign wake_done = !wake[0];
    assign take      = open && !slp && !cen_n;

    // Each register below is written from the present state in two or three
    // gates, since a flop's clock-to-Q takes about 0.8 ns of the 2 ns period
    // at ss_n40C_1v60. Asleep, phase stays 3. An operation in flight holds
    // busy through its frame, and every phase output is back low by phase 3
    // of that frame, so sleep entry needs to clear nothing.
    always_comb begin
        // sleep and wake
        // An operation in flight finishes its frame first, so a write is
        // never cut short. The edge that first sees SLP low counts as a
        // frame boundary without a request, so the first request is taken
        // 4 x WAKE_FRAMES edges later. Reset leaves the same state for the
        // third edge that sees RST_N high.
        sleep_entry = !asleep && slp && (boundary || !busy);
        asleep_next = slp && (asleep || boundary || !busy);

        if (asleep_next)  phase_next = 4'b1000;
        else if (asleep)  phase_next = 4'b0001;
        else              phase_next = {phase2, phase1, phase0, boundary};

        if (asleep && !slp)              wake_next = {1'b0, {(WAKE_FRAMES - 1){1'b1}}};
        else if (sleep_entry)            wake_next = '1;
        else if (!asleep && boundary)    wake_next = wake >> 1;
        else                             wake_next = wake;

        // request taken at edge S
        busy_next    = boundary ? take : busy;
        writing_next = take ? !wen_n : writing;
        row_next     = take ? row_request : row;
        sel_next     = take ? sel_request : sel;
        wdata_next   = take && !wen_n ? d : wdata;

        // phases of a read: az_n and pre_n rise at S, sae at S + 2 ns, sae
        // and pre_n fall at S + 4 ns, az_n at S + 6 ns
        // phases of a write: iso, pre_n, wde and wl_en rise at S, wl_en
        // falls at S + 2 ns, wde and pre_n at S + 4 ns, iso at S + 6 ns
        wl_en_next = take;
        pre_n_next = take || (busy && phase0);
        sae_next   = busy && !writing && phase0;
        az_n_next  = (take && wen_n) || (busy && !writing && (phase0 || phase1));
        iso_next   = (take && !wen_n) || (busy && writing && (phase0 || phase1));
        wde_next   = (take && !wen_n) || (busy && writing && phase0);

        // ready flag
        // RDY is high for exactly the period that ends in an edge able to
        // take a request (idle frames included), and low through the wake
        // wait and while SLP is high. A host that asserts CEN_N in that
        // period is taken unless SLP rises in the same period, since SLP
        // wins. open is the same flag without SLP, so that take needs no
        // state decoding. Only phase 2 leads to such an edge, and it is
        // never asleep, and wake holds through it.
        wait_over    = phase2 && wake_done;
        open_next    = wait_over && (!slp || busy);
        rdy_next     = wait_over && !slp;
    end

    // registers
    // Every register resets low, because a flop that resets high maps to the
    // kit's dfstp, whose clock-to-Q is about twice dfrtp's. Each bit whose
    // reset level is high is stored inverted and turned back here.
    localparam logic [3:0] PHASE_RESET = 4'b1000;
    localparam logic [3:0] SEL_RESET   = 4'b0001;

    logic [3:0]             phase_stored;
    logic [WAKE_FRAMES-1:0] wake_stored;
    logic [3:0]             sel_stored;
    logic                   bias_en_stored;

    assign phase   = phase_stored ^ PHASE_RESET;
    assign wake    = ~wake_stored;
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
            wake_stored    <= ~wake_next;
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
            // bias_en has a register of its own, fed back on itself rather
            // than on asleep, so that synthesis keeps the two apart and the
            // pin's register drives nothing else
            bias_en_stored <= slp && (bias_en_stored || boundary || !busy);
        end
    end

endmodule
