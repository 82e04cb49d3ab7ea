// Reset test of the wake-up sequencer: no output may be unknown after the first rst_n edge.
`timescale 1ns/1ps

module wimn_seq_reset_tb;

    localparam real Period = 62.5;      // clk_ref, 16 MHz
    localparam real Settle = 0.001;
    localparam int  Cases  = 8;

    int unknown_outputs;
    int samples;
    int finished;

    task automatic sample(int case_index, string name, logic value);
        samples++;
        if (!$isunknown(value)) return;
        unknown_outputs++;
        $display("UNKNOWN %s is %b in power-up case %0d at %0.3f ns", name, value, case_index, $realtime);
    endtask

    for (genvar index = 0; index < Cases; index++) begin : power_up

        // INPUT MIX
        localparam bit  WakeFirst = index % 2;             // wake through reset and just after it
        localparam bit  Mode      = (index / 2) % 2;       // bw_sel
        localparam bit  Held      = index / 4;             // inputs unknown and clk_ref stopped through reset
        localparam bit  RstKnown  = (index % 3) != 0;      // rst_n high before its first edge, else unknown
        localparam real ResetAt   = 40.0 + 9.0 * index;    // spreads the first rst_n edge over the clk_ref phase

        logic clk_ref = 1'bx;
        logic rst_n   = 1'bx;
        logic wake    = 1'bx;
        logic bw_sel  = 1'bx;
        bit   clock_on;
        bit   sampling;
        wire  bias_en;
        wire  tia_en;
        wire  lo_en;
        wire  ready;

        wimn_seq dut (
            .clk_ref (clk_ref),
            .rst_n   (rst_n),
            .wake    (wake),
            .bw_sel  (bw_sel),
            .bias_en (bias_en),
            .tia_en  (tia_en),
            .lo_en   (lo_en),
            .ready   (ready)
        );

        // CLK_REF
        initial begin
            wait (clock_on);
            forever begin
                clk_ref = 1'b0;
                #(Period / 2) clk_ref = 1'b1;
                #(Period / 2);
            end
        end

        // SAMPLES
        initial begin
            wait (sampling);
            #(Settle);
            while (sampling) begin
                sample(index, "bias_en", bias_en);
                sample(index, "tia_en", tia_en);
                sample(index, "lo_en", lo_en);
                sample(index, "ready", ready);
                #(Period / 4);
            end
        end

        // STIMULUS
        initial begin
            #5;
            if (!Held) begin
                clock_on = 1'b1;
                wake     = WakeFirst;
                bw_sel   = Mode;
            end
            if (RstKnown) rst_n = 1'b1;

            #(ResetAt - 5) rst_n = 1'b0;
            sampling = 1'b1;
            #(Period);
            wake   = WakeFirst;
            bw_sel = Mode;
            #(2 * Period) rst_n = 1'b1;
            if (Held) #20 clock_on = 1'b1;

            repeat (8) @(posedge clk_ref);
            #(0.3 * Period) wake = !WakeFirst;
            repeat (52) @(posedge clk_ref);
            #(0.6 * Period) wake = WakeFirst;
            repeat (8) @(posedge clk_ref);
            sampling = 1'b0;
            finished++;
        end
    end

    initial begin
        wait (finished == Cases);
        #1;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
