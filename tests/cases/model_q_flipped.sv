module fagus_model (
    input  logic [3:0] row,
    input  logic [3:0] sel,
    input  logic       wl_en,
    input  logic       pre_n,
    input  logic       az_n,
    input  logic       iso,
    input  logic       wde,
    input  logic       sae,
    input  logic [3:0] wdata,
    input  logic       bias_en,
    output logic [3:0] q
);

    logic [3:0] q_true;

    fagus_model_inner inner (.row, .sel, .wl_en, .pre_n, .az_n, .iso, .wde, .sae, .wdata, .bias_en, .q (q_true));

    // bit 0 of q inverted
    assign q = q_true ^ 4'b0001;

endmodule
