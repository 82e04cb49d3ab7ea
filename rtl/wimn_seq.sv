// Wake-up sequencer of the wimnpath receiver, run from a gated clk_ref.
`timescale 1ns/1ps

module wimn_seq (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic wake,
    input  logic bw_sel,
    output logic bias_en,
    output logic tia_en,
    output logic lo_en,
    output logic ready
);

    // STEPS, IN GATED CYCLES AFTER THE SYNCHRONISED WAKE
    localparam logic [5:0] TiaStep   = 6'd3;
    localparam logic [5:0] LoStep    = 6'd6;
    localparam logic [5:0] ReadyFast = 6'd16;  // bw_sel = 1, 1 MHz mode
    localparam logic [5:0] ReadySlow = 6'd44;  // bw_sel = 0, 250 kHz mode

    logic       clk_gated;
    logic       gate_enable;
    logic       wake_rst_n;
    logic       wake_meta;
    logic       wake_sync;
    logic [5:0] step;
    logic       busy;
    logic       bias_en_q;
    logic       tia_en_q;
    logic       lo_en_q;
    logic       ready_q;
    logic [5:0] ready_step;

    // CLOCK GATE
    // The raw wake opens the gate. The synchroniser terms keep it open until a
    // short wake pulse has been flushed, so no 1 is left behind in sleep.
    // A wake edge that lands on a clk_ref edge can give one short clk_gated
    // pulse. In sleep every flop except wake_meta loads its own value, so such
    // a pulse can only disturb the synchroniser input.
    assign busy        = bias_en_q | tia_en_q | (step != 6'd0);
    assign gate_enable = wake | wake_meta | wake_sync | busy;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk_ref),
        .GATE (gate_enable),
        .GCLK (clk_gated)
    );

    // WAKE SYNCHRONISER
    // A low wake clears the first stage at once. Any low pulse, however short,
    // then reaches the state as at least one low cycle of wake_sync, so a wake
    // that returns always restarts the sequence from step 0.
    assign wake_rst_n = rst_n & wake;

    always_ff @(posedge clk_gated or negedge wake_rst_n)
        if (!wake_rst_n) wake_meta <= 1'b0;
        else             wake_meta <= wake;

    // SEQUENCE STATE
    always_ff @(posedge clk_gated or negedge rst_n)
        if (!rst_n) begin
            wake_sync <= 1'b0;
            step      <= 6'd0;
            bias_en_q <= 1'b0;
            tia_en_q  <= 1'b0;
        end else begin
            wake_sync <= wake_meta;
            if (wake_sync) begin
                if (step != ReadySlow) step <= step + 6'd1;
                bias_en_q <= 1'b1;
                tia_en_q  <= step >= TiaStep;
            end else begin
                step      <= 6'd0;
                tia_en_q  <= 1'b0;
                bias_en_q <= tia_en_q;
            end
        end

    // LO AND READY
    // These flops are held clear while wake is low, so they are low whenever
    // wake rises again and the cut below cannot pass a pulse. The wake_meta term
    // covers the one edge before the state has seen a short low pulse.
    assign ready_step = bw_sel ? ReadyFast : ReadySlow;

    always_ff @(posedge clk_gated or negedge wake_rst_n)
        if (!wake_rst_n) begin
            lo_en_q <= 1'b0;
            ready_q <= 1'b0;
        end else begin
            lo_en_q <= wake_meta & wake_sync & (step >= LoStep);
            ready_q <= wake_meta & wake_sync & (step >= ready_step);
        end

    // OUTPUTS
    // lo_en and ready are cut by the raw wake, so the LO stops even when
    // clk_ref has already stopped.
    assign bias_en = bias_en_q;
    assign tia_en  = tia_en_q;
    assign lo_en   = lo_en_q & wake;
    assign ready   = ready_q & wake;

endmodule
