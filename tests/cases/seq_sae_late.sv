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

    logic sae_on_time;

    fagus_seq_inner #(.WAKE_FRAMES(WAKE_FRAMES)) inner (
        .clk, .rst_n, .slp, .cen_n, .wen_n, .a, .d, .rdy, .row, .sel, .wl_en, .pre_n, .az_n, .iso, .wde,
        .sae (sae_on_time), .wdata, .bias_en
    );

    // sense enable one period late
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sae <= 1'b0;
        else        sae <= sae_on_time;
    end

endmodule
