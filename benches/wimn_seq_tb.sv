// Self-checking testbench of the wake-up sequencer against a model of its step table.
`timescale 1ns/1ps

module wimn_seq_tb;

    // STEP TABLE, IN GATED CYCLES AFTER THE SYNCHRONISED WAKE
    localparam int BiasStep  = 0;
    localparam int TiaStep   = 3;
    localparam int LoStep    = 6;
    localparam int ReadyFast = 16;  // bw_sel = 1, 1 MHz mode
    localparam int ReadySlow = 44;  // bw_sel = 0, 250 kHz mode

    // SYNCHRONISER AND SHUTDOWN
    // The two synchroniser flops take the first two clk_ref edges after wake
    // rises, so step 0 is registered on the third.
    localparam int SyncEdges      = 3;
    localparam int FallEdges      = 3;  // tia_en and bias_en low by this edge after wake falls
    localparam int RequiredCycles = 4;  // clk_ref cycles owed after wake falls
    localparam int Saturation     = 1000;

    localparam real Period = 62.5;      // clk_ref, 16 MHz
    localparam real Settle = 0.001;
    localparam real Limit  = 1.0e6;

    logic clk_ref = 1'b0;
    logic rst_n;
    logic wake   = 1'b0;
    logic bw_sel = 1'b0;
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
    // clock_budget is the number of cycles still to run. A negative budget
    // runs the clock without end, and zero stops it low.
    int clock_budget = -1;

    initial begin
        #10;
        forever begin
            wait (clock_budget != 0);
            if (clock_budget > 0) clock_budget = clock_budget - 1;
            clk_ref = 1'b1;
            #(Period / 2) clk_ref = 1'b0;
            #(Period / 2);
        end
    end

    // REFERENCE MODEL
    bit awake;                          // wake high and rst_n released
    int rise_edges;                     // clk_ref edges since awake rose
    int fall_edges  = Saturation;       // clk_ref edges since wake fell out of reception
    int sleep_edges;                    // clk_ref edges since wake fell, while it stays low
    int rose_at [4] = '{-1, -1, -1, -1};

    function automatic int bounded(int count);
        return count > Saturation ? Saturation : count;
    endfunction

    always @(wake or rst_n) begin
        if (wake === 1'b1 && rst_n === 1'b1 && !awake) begin
            rise_edges = 0;
            rose_at    = '{-1, -1, -1, -1};
        end
        if (wake !== 1'b1 && awake) fall_edges = 0;
        if (rst_n !== 1'b1) fall_edges = Saturation;
        awake = wake === 1'b1 && rst_n === 1'b1;
    end

    always @(negedge wake) sleep_edges = 0;

    always @(posedge clk_ref) begin
        if (awake) rise_edges = bounded(rise_edges + 1);
        fall_edges = bounded(fall_edges + 1);
        if (wake !== 1'b1) sleep_edges = bounded(sleep_edges + 1);
    end

    function automatic bit scheduled(int step);
        return awake && rise_edges >= SyncEdges + step;
    endfunction

    // COMPARISON
    string case_name = "power_up";
    bit    checking;
    int    failures;
    int    checks;
    int    gated_edges;
    int    gated_seen;

    task automatic mismatch(string text);
        failures++;
        $display("FAIL %s at %0.3f ns: %s", case_name, $realtime, text);
    endtask

    // An output that may still be falling after wake fell can be high or low,
    // but never unknown.
    task automatic compare_output(string name, logic actual, bit expected, bit may_lag);
        checks++;
        if (actual === expected) return;
        if (may_lag && !expected && !$isunknown(actual)) return;
        if (may_lag) mismatch($sformatf("%s is %b, model %0d or falling", name, actual, expected));
        else         mismatch($sformatf("%s is %b, model %0d", name, actual, expected));
    endtask

    task automatic compare_outputs();
        logic [3:0] actual;
        bit   [3:0] expected;
        bit         falling;

        actual   = {ready, lo_en, tia_en, bias_en};
        expected = {scheduled(bw_sel ? ReadyFast : ReadySlow), scheduled(LoStep), scheduled(TiaStep),
                    scheduled(BiasStep)};
        falling  = fall_edges < FallEdges;

        compare_output("bias_en", actual[0], expected[0], falling);
        compare_output("tia_en",  actual[1], expected[1], falling);
        compare_output("lo_en",   actual[2], expected[2], 1'b0);
        compare_output("ready",   actual[3], expected[3], 1'b0);
        if (falling) begin
            checks++;
            if (tia_en === 1'b1 && bias_en !== 1'b1) mismatch("tia_en is high without bias_en");
        end

        for (int index = 0; index < 4; index++)
            if (awake && actual[index] === 1'b1 && rose_at[index] < 0) rose_at[index] = rise_edges;
    endtask

    always @(clk_ref or wake or rst_n or bw_sel or bias_en or tia_en or lo_en or ready) begin
        #(Settle);
        if (checking) compare_outputs();
    end

    // CLOCK GATE IN SLEEP
    always @(posedge dut.clk_gated) gated_edges++;

    always @(posedge clk_ref) begin
        #(Settle);
        if (checking && wake !== 1'b1 && sleep_edges > RequiredCycles) begin
            checks++;
            if (gated_edges != gated_seen) mismatch("clk_gated edge in sleep");
        end
        gated_seen = gated_edges;
    end

    task automatic check_stopped();
        compare_outputs();
        checks++;
        if (gated_edges != gated_seen) mismatch("clk_gated edge with clk_ref stopped");
        gated_seen = gated_edges;
    endtask

    // STIMULUS
    real pulse_phases [4] = '{0.1, 0.35, 0.6, 0.85};  // of a clk_ref period, after the rising edge

    task automatic begin_case(string name);
        case_name = name;
        $display("case %s", name);
    endtask

    task automatic wake_at(real phase);
        @(posedge clk_ref);
        #(phase * Period) wake = 1'b1;
    endtask

    // The model counts edges from the wake or reset event that was just given,
    // once it has seen that event.
    task automatic wait_edges(int edges);
        #(Settle);
        wait (rise_edges >= edges);
    endtask

    task automatic fall_at(int edges, real phase);
        wait_edges(edges);
        #(phase * Period) wake = 1'b0;
    endtask

    task automatic sleep_for(int edges);
        repeat (edges) @(posedge clk_ref);
    endtask

    task automatic stop_clock(int steps);
        clock_budget = RequiredCycles;
        wait (clock_budget == 0);
        #(0.75 * Period);
        checks++;
        if (sleep_edges != RequiredCycles || clk_ref !== 1'b0)
            mismatch($sformatf("clk_ref stopped after %0d edges, not %0d", sleep_edges, RequiredCycles));
        repeat (steps) begin
            #100;
            check_stopped();
        end
    endtask

    function automatic int ready_edges(bit mode);
        return SyncEdges + (mode ? ReadyFast : ReadySlow);
    endfunction

    // The edges at which each output rose, against the step table, which also
    // shows that the case ran its whole sequence.
    task automatic report_rises(bit mode);
        int expected [4];

        expected = '{SyncEdges + BiasStep, SyncEdges + TiaStep, SyncEdges + LoStep, ready_edges(mode)};
        $display("%s: bias_en %0d, tia_en %0d, lo_en %0d, ready %0d clk_ref edges after wake", case_name,
                 rose_at[0], rose_at[1], rose_at[2], rose_at[3]);
        checks++;
        if (rose_at[0] != expected[0] || rose_at[1] != expected[1] || rose_at[2] != expected[2]
                || rose_at[3] != expected[3])
            mismatch($sformatf("the step table gives %0d, %0d, %0d and %0d edges", expected[0], expected[1],
                               expected[2], expected[3]));
    endtask

    task automatic wake_up(string name, bit mode, int hold = 4);
        begin_case(name);
        bw_sel = mode;
        wake_at(0.3);
        fall_at(ready_edges(mode) + hold, 0.45);
        report_rises(mode);
        sleep_for(8);
    endtask

    task automatic fall_case(string name, bit mode, int edges);
        begin_case(name);
        bw_sel = mode;
        wake_at(0.7);
        fall_at(edges, 0.2);
        sleep_for(8);
    endtask

    task automatic pulse_case(int cycles, real phase, bit mode);
        begin_case($sformatf("pulse_%0d_cycle_at_%0.2f", cycles, phase));
        bw_sel = mode;
        @(posedge clk_ref);
        #(phase * Period) wake = 1'b1;
        #(cycles * Period) wake = 1'b0;
        sleep_for(8);
        wake_up($sformatf("wake_after_pulse_%0d_cycle_at_%0.2f", cycles, phase), mode);
    endtask

    task automatic glitch_case(string name, int edges);
        begin_case(name);
        bw_sel = 1'b1;
        wake_at(0.3);
        wait_edges(edges);
        #(0.2 * Period) wake = 1'b0;
        #(0.3 * Period) wake = 1'b1;
        fall_at(ready_edges(1'b1) + 4, 0.45);
        sleep_for(8);
    endtask

    initial begin
        #1 rst_n = 1'b0;
        checking = 1'b1;
        sleep_for(3);
        #(0.4 * Period) rst_n = 1'b1;
        sleep_for(8);

        // WAKE-UP IN BOTH MODES
        wake_up("wake_fast", 1'b1);
        wake_up("wake_slow", 1'b0);

        // The step counter must hold through a reception far longer than its range.
        wake_up("long_reception_fast", 1'b1, 200);
        wake_up("long_reception_slow", 1'b0, 200);

        // FALL OF WAKE
        for (int mode = 0; mode < 2; mode++) begin
            fall_case($sformatf("fall_before_lo_%s", mode ? "fast" : "slow"), mode, SyncEdges + LoStep - 2);
            fall_case($sformatf("fall_before_ready_%s", mode ? "fast" : "slow"), mode,
                      SyncEdges + LoStep + 3);
            fall_case($sformatf("fall_after_ready_%s", mode ? "fast" : "slow"), mode, ready_edges(mode) + 2);
        end

        // REQUIRED CYCLES, THEN CLK_REF STOPPED
        begin_case("stop_after_ready");
        bw_sel = 1'b0;
        wake_at(0.3);
        fall_at(ready_edges(1'b0) + 5, 0.45);
        stop_clock(20);
        clock_budget = -1;
        sleep_for(8);
        wake_up("wake_after_stop", 1'b0);

        begin_case("stop_before_ready");
        bw_sel = 1'b1;
        wake_at(0.3);
        fall_at(SyncEdges + LoStep + 3, 0.45);
        stop_clock(10);
        begin_case("wake_while_stopped");
        wake = 1'b1;
        #100 clock_budget = -1;
        fall_at(ready_edges(1'b1) + 4, 0.45);
        report_rises(1'b1);
        sleep_for(8);

        // RST_N
        begin_case("reset_mid_sequence");
        bw_sel = 1'b1;
        wake_at(0.3);
        wait_edges(SyncEdges + LoStep + 3);
        #(0.6 * Period) rst_n = 1'b0;
        sleep_for(2);
        #(0.3 * Period) rst_n = 1'b1;
        fall_at(ready_edges(1'b1) + 4, 0.45);
        report_rises(1'b1);
        sleep_for(8);

        begin_case("reset_after_ready");
        bw_sel = 1'b0;
        wake_at(0.3);
        wait_edges(ready_edges(1'b0) + 2);
        #(0.5 * Period) rst_n = 1'b0;
        sleep_for(2);
        #(0.2 * Period) wake = 1'b0;
        sleep_for(2);
        #(0.7 * Period) rst_n = 1'b1;
        sleep_for(8);
        wake_up("wake_after_reset", 1'b0);

        // SHORT WAKE PULSES FROM SLEEP
        for (int cycles = 1; cycles <= 3; cycles++)
            foreach (pulse_phases[index]) pulse_case(cycles, pulse_phases[index], index[0]);

        // WAKE GLITCH DURING THE SEQUENCE
        glitch_case("glitch_before_tia", SyncEdges + TiaStep - 2);
        glitch_case("glitch_after_lo", SyncEdges + LoStep + 3);

        checking = 1'b0;
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    initial begin
        #(Limit);
        $display("Error: the testbench ran past %0.0f ns", Limit);
        $finish;
    end

endmodule
