`timescale 1ns/1ps

// d_cosim maps the first node of each vector to the most significant bit.
// pins:    {clk, rst_n, slp, cen_n, wen_n, a[5:0], d[3:0]}
// phases:  {rdy, row[3:0], sel[3:0], wl_en, pre_n, az_n, iso, wde, sae,
//           wdata[3:0], bias_en}
module fagus_seq_cosim (
    input  logic [14:0] pins,
    output logic [19:0] phases
);

    // Every output lags the clock by 1.4 ns at every corner, above the
    // slowest output of the routed sequencer in seq_power at ss_cold.
    localparam realtime CLOCK_TO_OUT = 1.4ns;

    logic [19:0] early;

    fagus_seq seq (
        .clk     (pins[14]),
        .rst_n   (pins[13]),
        .slp     (pins[12]),
        .cen_n   (pins[11]),
        .wen_n   (pins[10]),
        .a       (pins[9:4]),
        .d       (pins[3:0]),
        .rdy     (early[19]),
        .row     (early[18:15]),
        .sel     (early[14:11]),
        .wl_en   (early[10]),
        .pre_n   (early[9]),
        .az_n    (early[8]),
        .iso     (early[7]),
        .wde     (early[6]),
        .sae     (early[5]),
        .wdata   (early[4:1]),
        .bias_en (early[0])
    );

    // transport delay, so no edge is swallowed
    // The reset values are passed at time zero without the delay. Twenty
    // outputs leaving the unknown level together at 1.4 ns made ngspice
    // reject steps that the Verilog time had already passed.
    always @(early) begin
        if ($realtime == 0) phases = early;
        else                phases <= #(CLOCK_TO_OUT) early;
    end

endmodule
