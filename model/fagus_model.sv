`timescale 1ns/1ps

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

    // corner and die, typical values until +model_params=FILE replaces them
    real seq_clock_to_out_ns = 1.4;
    real sae_driver_ns       = 0.104;
    real wl_delay_ns         = 0.76;
    real window_ns           = 0.355;
    real cell_current_ua     = 34.5;
    real leak_current_ua     = 0.0;
    real bitline_cap_ff      = 69.0;
    real split_mv            = 0.0;
    real offset_mv [4]       = '{0.0, 0.0, 0.0, 0.0};
    real noise_mv            = 1.2;
    real preamp_gain         = 3.7;
    real regen_tau_ns        = 0.04;
    real latch_ns            = 0.19;
    real q_rise_ns           = 0.39;
    real q_fall_ns           = 0.31;
    real autozero_ns         = 1.9;
    real supply_v            = 1.8;
    integer seed             = 1;

    // what the last decision of each bit saw, for testbenches
    real sae_time_ns;
    real split_at_sae_mv;
    real latch_input_mv [4];
    real decision_ns [4];

    // sequencer outputs as they reach the phase drivers
    logic [3:0] row_d, sel_d, wdata_d;
    logic       wl_en_d, pre_n_d, az_n_d, iso_d, wde_d, sae_d, bias_en_d;
    logic       sae_slice;

    task automatic set_parameter(input string name, input real value);
        if (name == "seq_clock_to_out_ns") seq_clock_to_out_ns = value;
        else if (name == "sae_driver_ns") sae_driver_ns = value;
        else if (name == "wl_delay_ns") wl_delay_ns = value;
        else if (name == "window_ns") window_ns = value;
        else if (name == "cell_current_ua") cell_current_ua = value;
        else if (name == "leak_current_ua") leak_current_ua = value;
        else if (name == "bitline_cap_ff") bitline_cap_ff = value;
        else if (name == "split_mv") split_mv = value;
        else if (name == "offset_mv_0") offset_mv[0] = value;
        else if (name == "offset_mv_1") offset_mv[1] = value;
        else if (name == "offset_mv_2") offset_mv[2] = value;
        else if (name == "offset_mv_3") offset_mv[3] = value;
        else if (name == "noise_mv") noise_mv = value;
        else if (name == "preamp_gain") preamp_gain = value;
        else if (name == "regen_tau_ns") regen_tau_ns = value;
        else if (name == "latch_ns") latch_ns = value;
        else if (name == "q_rise_ns") q_rise_ns = value;
        else if (name == "q_fall_ns") q_fall_ns = value;
        else if (name == "autozero_ns") autozero_ns = value;
        else if (name == "supply_v") supply_v = value;
        else if (name == "seed") seed = $rtoi(value);
        else $fatal(1, "fagus_model: unknown parameter %s", name);
    endtask

    initial begin
        string path;
        string name;
        real value;
        int fd;
        int code;

        if ($value$plusargs("model_params=%s", path)) begin
            fd = $fopen(path, "r");
            if (fd == 0) $fatal(1, "fagus_model: cannot open %s", path);
            while (!$feof(fd)) begin
                code = $fscanf(fd, "%s %f\n", name, value);
                if (code == 2) set_parameter(name, value);
                else if (code != -1) $fatal(1, "fagus_model: %s: unreadable line at %s", path, name);
            end
            $fclose(fd);
        end
        if (bitline_cap_ff <= 0 || preamp_gain <= 0 || regen_tau_ns < 0 || supply_v <= 0)
            $fatal(1, "fagus_model: bitline_cap_ff, preamp_gain and supply_v must be positive");

        // levels held since time zero raise no event below
        row_d     <= #(seq_clock_to_out_ns) row;
        sel_d     <= #(seq_clock_to_out_ns) sel;
        wdata_d   <= #(seq_clock_to_out_ns) wdata;
        wl_en_d   <= #(seq_clock_to_out_ns) wl_en;
        pre_n_d   <= #(seq_clock_to_out_ns) pre_n;
        az_n_d    <= #(seq_clock_to_out_ns) az_n;
        iso_d     <= #(seq_clock_to_out_ns) iso;
        wde_d     <= #(seq_clock_to_out_ns) wde;
        sae_d     <= #(seq_clock_to_out_ns) sae;
        bias_en_d <= #(seq_clock_to_out_ns) bias_en;
    end

    // Each input lags by the sequencer's clock-to-output, so the model is driven by the RTL
    // with its zero-delay registers. The assignments are transport delays, so no edge is lost.
    always @(row)     row_d     <= #(seq_clock_to_out_ns) row;
    always @(sel)     sel_d     <= #(seq_clock_to_out_ns) sel;
    always @(wdata)   wdata_d   <= #(seq_clock_to_out_ns) wdata;
    always @(wl_en)   wl_en_d   <= #(seq_clock_to_out_ns) wl_en;
    always @(pre_n)   pre_n_d   <= #(seq_clock_to_out_ns) pre_n;
    always @(az_n)    az_n_d    <= #(seq_clock_to_out_ns) az_n;
    always @(iso)     iso_d     <= #(seq_clock_to_out_ns) iso;
    always @(wde)     wde_d     <= #(seq_clock_to_out_ns) wde;
    always @(sae)     sae_d     <= #(seq_clock_to_out_ns) sae;
    always @(bias_en) bias_en_d <= #(seq_clock_to_out_ns) bias_en;
    always @(sae_d)   sae_slice <= #(sae_driver_ns) sae_d;

    // array
    logic mem [16][4][4];
    initial foreach (mem[r, c, b]) mem[r][c][b] = 1'b0;

    function automatic int column(input logic [3:0] onehot);
        case (onehot)
            4'b0001: return 0;
            4'b0010: return 1;
            4'b0100: return 2;
            4'b1000: return 3;
            default: return -1;
        endcase
    endfunction

    // bitlines: precharged while pre_n is low, then the read cell's word line opens after the
    // decoder and is closed by the read timer, or by wl_en, whichever comes first
    real open_ns = -1.0;
    real close_ns = -1.0;
    int  read_row = -1;
    int  read_column = -1;

    always @(pre_n_d) begin
        open_ns = -1.0;
        close_ns = -1.0;
        read_row = -1;
    end

    // the word line opens after the decoder; a write then stores wdata in every bit of the
    // selected column, and a read starts the split
    always @(posedge wl_en_d) begin
        fork
            begin
                #(wl_delay_ns);
                if (wl_en_d === 1'b1 && !$isunknown(row_d)) begin
                    if (wde_d === 1'b1) begin
                        if (column(sel_d) >= 0) foreach (wdata_d[b]) mem[row_d][column(sel_d)][b] = wdata_d[b];
                    end else if (pre_n_d === 1'b1) begin
                        open_ns = $realtime;
                        close_ns = open_ns + window_ns;
                        read_row = row_d;
                        read_column = column(sel_d);
                    end
                end
            end
        join_none
    end

    always @(negedge wl_en_d) begin
        if (open_ns >= 0 && $realtime + wl_delay_ns < close_ns) close_ns = $realtime + wl_delay_ns;
    end

    // split on the bitline at time t: the cell's charge over the open window, less what the
    // other cells of the column leak from the held side since the word line opened. A split_mv
    // above zero replaces it, as the specification's 25 mV read does with its word-line pulse.
    function automatic real split_at(input real t);
        real charge_fc;
        if (open_ns < 0 || t <= open_ns) return 0.0;
        if (split_mv > 0) return split_mv;
        charge_fc = cell_current_ua * ((t < close_ns ? t : close_ns) - open_ns)
                    - leak_current_ua * (t - open_ns);
        return charge_fc > 0 ? 1e3 * charge_fc / bitline_cap_ff : 0.0;
    endfunction

    // auto-zero: an offset is stored only when the loop was closed on connected plates, with the
    // tails on, for at least autozero_ns; sleep loses it
    real closed_since_ns = -1.0;
    logic stored = 1'b0;

    always @(az_n_d or iso_d or bias_en_d) begin
        if (az_n_d === 1'b0 && iso_d === 1'b0 && bias_en_d === 1'b1) begin
            if (closed_since_ns < 0) closed_since_ns = $realtime;
        end else begin
            if (az_n_d === 1'b1 && closed_since_ns >= 0)
                stored = ($realtime - closed_since_ns) >= autozero_ns;
            closed_since_ns = -1.0;
        end
        if (bias_en_d !== 1'b1) stored = 1'b0;
    end

    // what the four latches see: the split, signed by each stored bit, less that bit's offset
    // residue, with a noise draw; long records call it without the frame's timing
    function automatic logic [3:0] sense(input logic [3:0] word, input real split);
        logic [3:0] decided;
        for (int b = 0; b < 4; b++) begin
            latch_input_mv[b] = (word[b] ? split : -split) - offset_mv[b]
                                + noise_mv * $itor($dist_normal(seed, 0, 1000000)) / 1e6;
            decided[b] = latch_input_mv[b] > 0;
        end
        return decided;
    endfunction

    // decision at sense enable
    // The latch gets the split less the die's offset residue and a noise draw, amplified by the
    // preamplifier's gain at sense enable, and regenerates it to the supply with time constant
    // regen_tau_ns after a fixed latch delay; q then follows through the output latch and driver.
    initial q = 4'b0000;

    logic valid;
    logic [3:0] value;
    event sensed;

    always @(posedge sae_slice) begin
        int c;
        logic [3:0] stored_word;
        real regen_ns;

        sae_time_ns = $realtime;
        split_at_sae_mv = pre_n_d === 1'b1 ? split_at($realtime) : 0.0;
        c = column(sel_d);
        valid = stored && az_n_d === 1'b1 && bias_en_d === 1'b1 && iso_d === 1'b0 && c >= 0;
        for (int b = 0; b < 4; b++) stored_word[b] = read_row >= 0 && c == read_column ? mem[read_row][c][b] : 1'b0;
        value = sense(stored_word, read_row >= 0 && c == read_column ? split_at_sae_mv : 0.0);
        for (int b = 0; b < 4; b++) begin
            if (latch_input_mv[b] == 0.0) begin
                decision_ns[b] = -1.0;
            end else begin
                regen_ns = regen_tau_ns * $ln(supply_v / (preamp_gain * 1e-3
                           * (latch_input_mv[b] > 0 ? latch_input_mv[b] : -latch_input_mv[b])));
                decision_ns[b] = latch_ns + (regen_ns > 0 ? regen_ns : 0.0);
            end
        end
        -> sensed;
    end

    // a latch that has not decided while sense enable is high is reset undecided
    for (genvar b = 0; b < 4; b++) begin : output_latch
        always @(sensed) begin
            if (!valid || decision_ns[b] < 0) begin
                q[b] <= #(latch_ns) 1'bx;
            end else begin
                #(decision_ns[b]);
                if (sae_slice !== 1'b1) q[b] <= 1'bx;
                else if (q[b] !== value[b]) q[b] <= #(value[b] ? q_rise_ns : q_fall_ns) value[b];
            end
        end
    end

endmodule
