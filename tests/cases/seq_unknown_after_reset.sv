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

    logic rdy_known, wl_en_known;
    int   edges;

    fagus_seq_inner #(.WAKE_FRAMES(WAKE_FRAMES)) inner (
        .clk, .rst_n, .slp, .cen_n, .wen_n, .a, .d, .rdy (rdy_known), .row, .sel, .wl_en (wl_en_known),
        .pre_n, .az_n, .iso, .wde, .sae, .wdata, .bias_en
    );

    // edges seen with RST_N high
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)        edges <= 0;
        else if (edges < 3) edges <= edges + 1;
    end

    // rdy unknown while the synchroniser still holds reset, wl_en in the
    // period just after it has passed
    assign rdy   = edges == 1 ? 1'bx : rdy_known;
    assign wl_en = edges == 2 ? 1'bx : wl_en_known;

endmodule
