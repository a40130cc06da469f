`timescale 1ns/1ps

// The sequencer's outputs are driven at its clock edges with no delay, as its RTL makes them.
// Without +record the bench writes 1 to word 0 and reads it back, and prints the read's timing
// from its clock edge; +sae_early raises sense enable one period early, on the read's first edge.
// With +record=N it writes random data to every word and reads N random words, and prints the
// failures and the spread of what the latch saw less the split.
module fagus_model_tb;

    localparam real PERIOD_NS = 2.0;

    logic [3:0] row = '0;
    logic [3:0] sel = 4'b0001;
    logic       wl_en = 0, pre_n = 0, az_n = 0, iso = 0, wde = 0, sae = 0, bias_en = 1;
    logic [3:0] wdata = '0;
    logic [3:0] q;

    fagus_model dut (.*);

    logic [3:0] words [64];
    bit sae_early;

    initial sae_early = $test$plusargs("sae_early");

    // one frame from its edge S, in the sequencer's order
    task automatic frame(input logic write, input int address, input logic [3:0] data);
        row = 4'(address >> 2);
        sel = 4'b0001 << address[1:0];
        pre_n = 1;
        wl_en = 1;
        if (write) begin
            iso = 1;
            wde = 1;
            wdata = data;
        end else begin
            az_n = 1;
            sae = sae_early;
        end
        #(PERIOD_NS);
        wl_en = 0;
        if (!write) sae = 1;
        #(PERIOD_NS);
        sae = 0;
        wde = 0;
        pre_n = 0;
        #(PERIOD_NS);
        az_n = 0;
        iso = 0;
        #(PERIOD_NS);
    endtask

    real edge_ns;
    real q_ns = -1.0;

    always @(q[0]) q_ns = $realtime;

    initial begin
        int reads;

        // a first auto-zero frame
        #(4 * PERIOD_NS);

        if ($value$plusargs("record=%d", reads)) begin
            int failures;
            int wrong_bits;
            real sum [4];
            real squares [4];
            integer draw_seed;
            logic [3:0] word;

            draw_seed = 7;
            foreach (sum[b]) begin
                sum[b] = 0.0;
                squares[b] = 0.0;
            end
            for (int address = 0; address < 64; address++) begin
                words[address] = 4'($random(draw_seed));
                frame(1, address, words[address]);
            end
            // one read in full, then the record through the latch's own equation, since a
            // million timed frames take minutes in Icarus
            frame(0, 0, 4'b0);
            if (dut.split_mv <= 0) $fatal(1, "model record: set split_mv for the record");
            failures = 0;
            wrong_bits = 0;
            for (int n = 0; n < reads; n++) begin
                int address;
                address = {$random(draw_seed)} % 64;
                word = dut.sense(words[address], dut.split_mv);
                for (int b = 0; b < 4; b++) begin
                    real error_mv;
                    error_mv = dut.latch_input_mv[b] - (words[address][b] ? dut.split_mv : -dut.split_mv);
                    sum[b] += error_mv;
                    squares[b] += error_mv * error_mv;
                end
                if (word !== words[address]) begin
                    failures++;
                    for (int b = 0; b < 4; b++) wrong_bits += word[b] !== words[address][b];
                end
            end
            $display("record reads = %0d", reads);
            $display("record failures = %0d", failures);
            $display("record wrong_bits = %0d", wrong_bits);
            $display("record split_mv = %0.4f", dut.split_at_sae_mv);
            for (int b = 0; b < 4; b++) begin
                real mean;
                mean = sum[b] / reads;
                $display("record bit %0d mean_mv = %0.5f sigma_mv = %0.5f", b, mean,
                         $sqrt(squares[b] / reads - mean * mean));
            end
        end else begin
            frame(1, 0, 4'b1111);
            edge_ns = $realtime;
            q_ns = -1.0;
            frame(0, 0, 4'b0);
            if (q[0] !== 1'b1 || q_ns < edge_ns) $fatal(1, "model read: q[0] is %b after reading 1", q[0]);
            $display("model access_ns = %0.5f", q_ns - edge_ns);
            $display("model sae_to_q_ns = %0.5f", q_ns - dut.sae_time_ns);
            $display("model sae_ns = %0.5f", dut.sae_time_ns - edge_ns);
            $display("model split_mv = %0.5f", dut.split_at_sae_mv);
            $display("model latch_input_mv = %0.5f", dut.latch_input_mv[0]);
            $display("model decision_ns = %0.5f", dut.decision_ns[0]);
        end
        $finish;
    end

endmodule
