// ============================================================================
// dg_seq_tb.sv  Self-checking testbench of the sequencer
// ============================================================================
`timescale 1ns/1ps

module dg_seq_tb;

    // ========================================================================
    // Settings
    // ========================================================================
    localparam real PERIOD          = 4.0;     // ns, 250 MHz
    localparam real DRIVE_DELAY     = 1.0;     // ns after the rising edge
    localparam int  SLOTS           = 16;
    localparam int  SLOT_CYCLES     = 4;
    localparam int  SWEEP_CYCLES    = SLOTS * SLOT_CYCLES;
    localparam int  SEQUENCES       = 9;
    localparam int  MIN_CHECKS      = 8453;    // a complete run
    localparam int  PRINTED_LIMIT   = 40;
    localparam real TIMEOUT         = 40000.0; // ns

    // ========================================================================
    // Device under test
    // ========================================================================
    logic       clk = 1'b0;
    logic       rst_n;
    logic       test;
    logic       start;
    logic [3:0] code_in;
    logic [3:0] code;
    logic [3:0] icode;
    logic       fire;
    logic       strobe;
    logic       done;

    dg_seq dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .test    (test),
        .start   (start),
        .code_in (code_in),
        .code    (code),
        .icode   (icode),
        .fire    (fire),
        .strobe  (strobe),
        .done    (done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ========================================================================
    // Reference model
    // ========================================================================
    // The model counts the cycles of a sweep from 1 at its launch and numbers
    // the cycles of a slot 1 to 4, as the sequence is specified.
    logic [3:0] model_code;
    logic [3:0] model_icode;
    logic       model_fire;
    logic       model_strobe;
    logic       model_done;

    logic       start_first;        // synchroniser stages
    logic       start_second;
    logic       start_previous;     // edge detector
    logic       start_rose;
    logic       sweeping;
    int         sweep_cycle;
    int         slot;
    int         slot_cycle;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_first    = 1'b0;
            start_second   = 1'b0;
            start_previous = 1'b0;
            sweeping       = 1'b0;
            sweep_cycle    = 0;
            model_code     = 4'd0;
            model_icode    = 4'd0;
            model_fire     = 1'b0;
            model_strobe   = 1'b0;
            model_done     = 1'b0;
        end else begin
            start_rose     = start_second && !start_previous;
            start_previous = start_second;
            start_second   = start_first;
            start_first    = start;

            if (!test) begin
                // normal mode
                sweeping     = 1'b0;
                model_code   = code_in;
                model_icode  = code_in;
                model_fire   = 1'b0;
                model_strobe = 1'b0;
                model_done   = 1'b0;
            end else if (sweeping) begin
                // START is ignored here
                sweep_cycle = sweep_cycle + 1;
                if (sweep_cycle > SWEEP_CYCLES) begin
                    sweeping     = 1'b0;
                    model_code   = code_in;
                    model_fire   = 1'b0;
                    model_strobe = 1'b0;
                    model_done   = 1'b1;
                end else begin
                    slot         = (sweep_cycle - 1) / SLOT_CYCLES;
                    slot_cycle   = (sweep_cycle - 1) % SLOT_CYCLES + 1;
                    model_code   = slot[3:0];
                    model_fire   = slot_cycle == 2 || slot_cycle == 3;
                    model_strobe = slot_cycle == 2;
                end
            end else if (start_rose) begin
                // launch, cycle 1 of slot 0
                sweeping     = 1'b1;
                sweep_cycle  = 1;
                model_code   = 4'd0;
                model_icode  = code_in;
                model_fire   = 1'b0;
                model_strobe = 1'b0;
                model_done   = 1'b0;
            end else begin
                // idle in test mode, ICODE held after a sweep
                model_code = code_in;
                if (!model_done)
                    model_icode = code_in;
            end
        end
    end

    // ========================================================================
    // Checks
    // ========================================================================
    int    checks   = 0;
    int    failures = 0;
    int    printed  = 0;
    int    sequences_done = 0;
    bit    finished = 1'b0;
    string sequence_name = "start-up";

    task automatic fail(input string message);
        failures = failures + 1;
        if (printed < PRINTED_LIMIT)
            $display("logic: FAIL at %0.3f ns in %s: %s", $realtime, sequence_name, message);
        else if (printed == PRINTED_LIMIT)
            $display("logic: further failures are counted, not printed");
        printed = printed + 1;
    endtask

    // An unknown output fails even where the expected value is unknown too
    task automatic compare_code(input string name, input logic [3:0] actual,
                                input logic [3:0] expected);
        checks = checks + 1;
        if ($isunknown(actual) || actual !== expected)
            fail($sformatf("%s is %b, model %b", name, actual, expected));
    endtask

    task automatic compare_bit(input string name, input logic actual, input logic expected);
        checks = checks + 1;
        if ($isunknown(actual) || actual !== expected)
            fail($sformatf("%s is %b, model %b", name, actual, expected));
    endtask

    task automatic compare_all;
        compare_code("CODE",  code,  model_code);
        compare_code("ICODE", icode, model_icode);
        compare_bit("FIRE",   fire,   model_fire);
        compare_bit("STROBE", strobe, model_strobe);
        compare_bit("DONE",   done,   model_done);
    endtask

    task automatic expect_that(input bit condition, input string message);
        checks = checks + 1;
        if (!condition)
            fail(message);
    endtask

    // Model against outputs on every falling edge, away from the active edge
    always @(negedge clk)
        compare_all();

    // ========================================================================
    // Stimulus helpers
    // ========================================================================
    task automatic next_cycle(input int cycles = 1);
        repeat (cycles) @(posedge clk);
        #(DRIVE_DELAY);
    endtask

    task automatic pulse_start(input int cycles = 2);
        start = 1'b1;
        next_cycle(cycles);
        start = 1'b0;
    endtask

    // Waits for DONE within a bound, so that a stuck sweep ends the task
    task automatic wait_for_done(input int limit = SWEEP_CYCLES + 8);
        int cycle;
        for (cycle = 0; cycle < limit && done !== 1'b1; cycle++)
            next_cycle();
        expect_that(done === 1'b1, $sformatf("DONE not asserted within %0d cycles", limit));
    endtask

    // Called just after a launch edge, in cycle 1 of slot 0
    task automatic check_sweep(input logic [3:0] held_icode);
        int cycle;
        for (cycle = 0; cycle < SWEEP_CYCLES; cycle++) begin
            @(negedge clk);
            expect_that(code === cycle / SLOT_CYCLES,
                        $sformatf("CODE %0d in slot %0d", code, cycle / SLOT_CYCLES));
            expect_that(fire === (cycle % SLOT_CYCLES == 1 || cycle % SLOT_CYCLES == 2),
                        $sformatf("FIRE %b in cycle %0d of slot %0d", fire,
                                  cycle % SLOT_CYCLES + 1, cycle / SLOT_CYCLES));
            expect_that(strobe === (cycle % SLOT_CYCLES == 1),
                        $sformatf("STROBE %b in cycle %0d of slot %0d", strobe,
                                  cycle % SLOT_CYCLES + 1, cycle / SLOT_CYCLES));
            expect_that(done === 1'b0, "DONE during the sweep");
            expect_that(icode === held_icode,
                        $sformatf("ICODE %0d during the sweep, launched with %0d", icode, held_icode));
            @(posedge clk);
        end
        #(DRIVE_DELAY);
    endtask

    // A START edge driven one cycle after an edge launches on the third edge
    // after the one that samples it; returns in cycle 1 of slot 0
    task automatic launch(input logic [3:0] launch_code);
        code_in = launch_code;
        start = 1'b1;
        next_cycle(3);
        start = 1'b0;
        expect_that(code === 4'd0 && done === 1'b0 && icode === launch_code,
                    "sweep not launched on the third edge after START");
    endtask

    task automatic expect_normal(input logic [3:0] value);
        expect_that(code === value && icode === value,
                    $sformatf("CODE %0d and ICODE %0d against CODE_IN %0d", code, icode, value));
        expect_that(fire === 1'b0 && strobe === 1'b0 && done === 1'b0,
                    "FIRE, STROBE or DONE high in normal mode");
    endtask

    task automatic expect_reset_state;
        expect_that(code === 4'd0 && icode === 4'd0 && fire === 1'b0 &&
                    strobe === 1'b0 && done === 1'b0,
                    "an output not a known 0 in reset");
    endtask

    // ========================================================================
    // Sequences
    // ========================================================================
    task automatic reset_test;
        int seed = 11;
        sequence_name = "reset";

        // unknown inputs
        rst_n   = 1'b0;
        test    = 1'bx;
        start   = 1'bx;
        code_in = 4'bxxxx;
        #0.1;
        expect_reset_state();
        next_cycle(3);
        expect_reset_state();

        // random inputs, changed twice a cycle
        repeat (16) begin
            test    = $random(seed);
            start   = $random(seed);
            code_in = $random(seed);
            #(PERIOD / 2);
            expect_reset_state();
        end

        // release in normal mode
        next_cycle();
        test    = 1'b0;
        start   = 1'b0;
        code_in = 4'd9;
        next_cycle(2);
        rst_n = 1'b1;
        expect_reset_state();
        next_cycle();
        expect_normal(4'd9);

        // reset in the middle of a sweep, between clock edges
        test = 1'b1;
        launch(4'd10);
        next_cycle(21);
        expect_that(fire === 1'b1, "FIRE low before the reset");
        #0.5;
        rst_n = 1'b0;
        #0.1;
        expect_reset_state();
        compare_all();
        next_cycle(4);
        expect_reset_state();

        // release with TEST high: idle, CODE follows CODE_IN
        code_in = 4'd12;
        rst_n = 1'b1;
        next_cycle(2);
        expect_that(code === 4'd12 && icode === 4'd12 && done === 1'b0,
                    "not idle after release in test mode");
        sequences_done++;
    endtask

    task automatic normal_mode;
        logic [3:0] values [6] = '{4'd0, 4'd5, 4'd10, 4'd15, 4'd3, 4'd12};
        sequence_name = "normal mode";
        test = 1'b0;
        next_cycle();

        foreach (values[index]) begin
            code_in = values[index];
            next_cycle();
            expect_normal(values[index]);
            next_cycle(2);
            expect_normal(values[index]);
        end

        // START without TEST does nothing, nor does TEST raised after it
        code_in = 4'd7;
        pulse_start(3);
        next_cycle(4);
        expect_normal(4'd7);
        test = 1'b1;
        next_cycle(10);
        expect_that(code === 4'd7 && fire === 1'b0 && done === 1'b0,
                    "a sweep from a START given in normal mode");
        test = 1'b0;
        next_cycle();
        sequences_done++;
    endtask

    task automatic full_sweep;
        sequence_name = "full sweep";
        test    = 1'b1;
        code_in = 4'd6;
        next_cycle(2);

        launch(4'd6);
        check_sweep(4'd6);

        // DONE and CODE back to CODE_IN
        expect_that(done === 1'b1, "DONE not asserted after 64 cycles");
        expect_that(code === 4'd6 && icode === 4'd6 && fire === 1'b0 && strobe === 1'b0,
                    "CODE not back to CODE_IN after the sweep");
        code_in = 4'd11;
        next_cycle();
        expect_that(code === 4'd11 && icode === 4'd6 && done === 1'b1,
                    "CODE not following CODE_IN, or ICODE not held, while DONE is high");
        next_cycle(6);
        expect_that(done === 1'b1, "DONE not held");
        sequences_done++;
    endtask

    task automatic icode_hold;
        int cycle;
        logic [3:0] values [8] = '{4'd7, 4'd13, 4'd0, 4'd15, 4'd1, 4'd8, 4'd4, 4'd14};
        sequence_name = "ICODE hold";
        test = 1'b1;

        launch(4'd2);
        for (cycle = 0; cycle < SWEEP_CYCLES; cycle++) begin
            if (cycle % 8 == 0)
                code_in = values[cycle / 8];
            expect_that(icode === 4'd2 && code === cycle / SLOT_CYCLES,
                        $sformatf("ICODE %0d, CODE %0d in cycle %0d of the sweep", icode, code, cycle));
            next_cycle();
        end

        // held while DONE is high
        expect_that(done === 1'b1, "DONE not asserted");
        foreach (values[index]) begin
            code_in = values[index];
            next_cycle();
            expect_that(icode === 4'd2 && code === values[index],
                        "ICODE not held, or CODE not following, after the sweep");
        end
        sequences_done++;
    endtask

    task automatic start_during_sweep;
        int cycle;
        sequence_name = "START during a sweep";
        test = 1'b1;

        launch(4'd3);
        for (cycle = 0; cycle < SWEEP_CYCLES; cycle++) begin
            // a short pulse, a long level and a late edge, none of which restarts
            if (cycle == 10 || cycle == 30 || cycle == 61)
                start = 1'b1;
            if (cycle == 12 || cycle == 48 || cycle == 63)
                start = 1'b0;
            expect_that(code === cycle / SLOT_CYCLES && done === 1'b0,
                        $sformatf("sweep restarted or ended, CODE %0d in cycle %0d", code, cycle));
            next_cycle();
        end
        expect_that(done === 1'b1, "DONE not asserted 64 cycles after the launch");
        for (cycle = 0; cycle < 12; cycle++) begin
            expect_that(done === 1'b1 && fire === 1'b0, "a sweep started by a START given during one");
            next_cycle();
        end
        sequences_done++;
    endtask

    task automatic test_dropped;
        int cycle;
        sequence_name = "TEST dropped";
        test = 1'b1;

        launch(4'd8);
        next_cycle(21);
        expect_that(fire === 1'b1 && code === 4'd5, "not in slot 5 with FIRE high");
        code_in = 4'd3;
        test = 1'b0;
        next_cycle();
        expect_normal(4'd3);

        // no sweep in normal mode, nor when TEST returns without START
        for (cycle = 0; cycle < SWEEP_CYCLES + 8; cycle++) begin
            if (cycle == 40)
                test = 1'b1;
            expect_that(fire === 1'b0 && strobe === 1'b0 && done === 1'b0 && code === 4'd3,
                        "sequencer not idle after TEST was dropped");
            next_cycle();
        end

        // TEST dropped while DONE is high
        launch(4'd1);
        wait_for_done();
        test = 1'b0;
        code_in = 4'd14;
        next_cycle();
        expect_normal(4'd14);
        sequences_done++;
    endtask

    task automatic second_sweep;
        sequence_name = "second sweep";
        test = 1'b1;
        next_cycle(2);

        launch(4'd5);
        check_sweep(4'd5);
        expect_that(done === 1'b1, "DONE not asserted after the first sweep");
        next_cycle(3);

        // DONE drops at the launch and ICODE takes the new CODE_IN
        launch(4'd13);
        check_sweep(4'd13);
        expect_that(done === 1'b1 && code === 4'd13 && icode === 4'd13,
                    "second sweep did not end on CODE_IN");
        sequences_done++;
    endtask

    // START that the synchroniser passes only after the sweep's last cycle
    // (rising in cycle 63 or 64) launches the next sweep right after DONE.
    task automatic start_at_sweep_end;
        int late;
        int cycle;
        sequence_name = "START at the end of a sweep";
        test = 1'b1;

        for (late = 0; late < 2; late++) begin
            next_cycle(2);
            launch(4'd9);
            next_cycle(SWEEP_CYCLES - 2 + late);
            start = 1'b1;
            for (cycle = 0; cycle < late + 3 && done !== 1'b1; cycle++)
                next_cycle();
            expect_that(done === 1'b1, "DONE not asserted");
            for (cycle = 0; cycle < late + 3 && done === 1'b1; cycle++)
                next_cycle();
            expect_that(cycle == late + 1,
                        $sformatf("DONE high for %0d cycles before the next sweep, %0d expected",
                                  cycle, late + 1));
            start = 1'b0;
            wait_for_done();
        end
        sequences_done++;
    endtask

    // START is asynchronous: the edge that first samples it high counts, and
    // the first FIRE follows on its third edge after that
    task automatic start_offsets;
        real offsets [8] = '{0.05, 0.5, 1.0, 1.9, 2.1, 3.0, 3.5, 3.95};
        int edges;
        sequence_name = "START offsets";
        test    = 1'b1;
        code_in = 4'd4;
        next_cycle(2);

        foreach (offsets[index]) begin
            @(posedge clk);
            #(offsets[index]);
            start = 1'b1;
            edges = 0;
            while (edges < 8 && fire !== 1'b1) begin
                @(posedge clk);
                edges++;
                @(negedge clk);
            end
            expect_that(edges == 4, $sformatf("first FIRE %0d edges after START at %0.2f ns, 4 expected",
                                              edges, offsets[index]));
            next_cycle();
            start = 1'b0;
            wait_for_done();
        end
        sequences_done++;
    endtask

    // ========================================================================
    // Run
    // ========================================================================
    task automatic finish_run;
        if (finished)
            return;
        finished = 1'b1;
        if (sequences_done != SEQUENCES) begin
            failures++;
            $display("logic: FAIL: %0d of %0d sequences reached their end", sequences_done, SEQUENCES);
        end
        if (checks < MIN_CHECKS) begin
            failures++;
            $display("logic: FAIL: %0d checks made, at least %0d expected", checks, MIN_CHECKS);
        end
        $display("logic.checks = %0d", checks);
        $display("logic.failures = %0d", failures);
        $finish;
    endtask

    initial begin
        reset_test();
        normal_mode();
        full_sweep();
        icode_hold();
        start_during_sweep();
        test_dropped();
        second_sweep();
        start_at_sweep_end();
        start_offsets();
        next_cycle(4);
        finish_run();
    end

    // A run that hangs fails
    initial begin
        #(TIMEOUT);
        $display("logic: FAIL: time-out at %0.1f ns in %s", $realtime, sequence_name);
        failures++;
        finish_run();
    end

endmodule
