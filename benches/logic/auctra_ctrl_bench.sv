// Auctra controller testbench

`timescale 1ns / 1ps

module auctra_ctrl_bench;

    localparam time        PERIOD      = 200;
    localparam int         STEP_CYCLES = 32;
    localparam time        STEP_LEVEL  = STEP_CYCLES * PERIOD;
    localparam int         SEED        = 20250;
    localparam logic [1:0] NORMAL      = 2'b00;
    localparam logic [1:0] BUS_ONE     = 2'b01;
    localparam logic [1:0] BUS_TWO     = 2'b10;
    localparam logic [1:0] SLEW_TEST   = 2'b11;

    // Exit latency bound, from a pin change to the last output move
    localparam time        SETTLE      = 8 * PERIOD;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] test = NORMAL;

    logic frz1, frz2, sel1, sel2, step;
    logic model_frz1, model_frz2, model_sel1, model_sel2, model_step;

    int failures = 0;
    int compared = 0;
    int resets = 0;
    int code_changes = 0;
    int skewed_changes = 0;
    bit checking = 1'b0;

    // Design and model
    auctra_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .test  (test),
        .frz1  (frz1),
        .frz2  (frz2),
        .sel1  (sel1),
        .sel2  (sel2),
        .step  (step)
    );

    auctra_ctrl_model #(.STEP_CYCLES(STEP_CYCLES)) model (
        .clk   (clk),
        .rst_n (rst_n),
        .test  (test),
        .frz1  (model_frz1),
        .frz2  (model_frz2),
        .sel1  (model_sel1),
        .sel2  (model_sel2),
        .step  (model_step)
    );

    // Run CLK at 5 MHz
    always #(PERIOD / 2) clk = !clk;

    task automatic fail(string message);
        failures = failures + 1;
        $display("logic bench: FAIL at %0t ns, %s", $time, message);
    endtask

    // Hold a check that runs on every edge
    // A check that stays broken over successive edges counts as one failure, at the edge where it
    // first broke.
    bit [8:0] broken = '0;

    task automatic hold_rule(int index, bit holds, string message);
        if (!holds && !broken[index]) fail(message);
        broken[index] = !holds;
    endtask

    // Compare with the model on every edge
    task automatic compare_one(int index, string name, logic actual, logic expected);
        hold_rule(index, actual === expected,
                  $sformatf("%s is %b where the model gives %b (TEST %b)", name, actual, expected, test));
    endtask

    always @(clk) if (checking) begin
        #1;
        compared = compared + 1;
        compare_one(0, "FRZ1", frz1, model_frz1);
        compare_one(1, "FRZ2", frz2, model_frz2);
        compare_one(2, "SEL1", sel1, model_sel1);
        compare_one(3, "SEL2", sel2, model_sel2);
        compare_one(4, "STEP", step, model_step);
    end

    // Edge and reset times
    time last_rise = 0;
    time last_fall = 0;
    time reset_at = 0;
    time slew_left_at = 0;

    always @(posedge clk) last_rise = $time;
    always @(negedge clk) last_fall = $time;
    always @(negedge rst_n) reset_at = $time;

    always @(test) if (test != SLEW_TEST) slew_left_at = $time;

    // Count output rises for the skew cases
    int frz1_rises = 0, frz2_rises = 0, sel1_rises = 0, sel2_rises = 0, step_rises = 0;

    always @(posedge frz1) frz1_rises = frz1_rises + 1;
    always @(posedge frz2) frz2_rises = frz2_rises + 1;
    always @(posedge sel1) sel1_rises = sel1_rises + 1;
    always @(posedge sel2) sel2_rises = sel2_rises + 1;
    always @(posedge step) step_rises = step_rises + 1;

    // Check that an output moves on the edge its rule allows
    // A select or STEP may also fall at the instant RST_N falls.
    task automatic check_edge(string name, logic value, bit rises_on_clk_rise, bit falls_at_reset);
        bit on_rise, on_fall;
        string rise_edge, fall_edge;
        on_rise = clk === 1'b1 && $time == last_rise;
        on_fall = clk === 1'b0 && $time == last_fall;
        rise_edge = "falling";
        fall_edge = "rising";
        if (rises_on_clk_rise) begin
            rise_edge = "rising";
            fall_edge = "falling";
        end
        if (value === 1'b1 && !(rises_on_clk_rise ? on_rise : on_fall))
            fail($sformatf("%s rose away from a %s CLK edge", name, rise_edge));
        else if (value === 1'b0 && falls_at_reset && $time == reset_at && !rst_n)
            ;
        else if (value === 1'b0 && !(rises_on_clk_rise ? on_fall : on_rise))
            fail($sformatf("%s fell away from a %s CLK edge", name, fall_edge));
        else if (value !== 1'b0 && value !== 1'b1)
            fail($sformatf("%s went unknown", name));
    endtask

    // Check the safe edges of each freeze and select
    always @(frz1) if (checking) check_edge("FRZ1", frz1, 1'b1, 1'b0);
    always @(frz2) if (checking) check_edge("FRZ2", frz2, 1'b0, 1'b0);
    always @(sel2) if (checking) check_edge("SEL2", sel2, 1'b1, 1'b1);
    always @(sel1) if (checking) check_edge("SEL1", sel1, 1'b0, 1'b1);

    // Check each select against its freeze
    // A select rises exactly one cycle after its freeze, and a freeze that released on its own
    // falls exactly one cycle after its select.
    time frz1_rose_at = 0, frz2_rose_at = 0, sel1_rose_at = 0, sel2_rose_at = 0;
    time sel1_fell_at = 0, sel2_fell_at = 0;

    always @(posedge frz1) frz1_rose_at = $time;
    always @(posedge frz2) frz2_rose_at = $time;
    always @(negedge sel1) sel1_fell_at = $time;
    always @(negedge sel2) sel2_fell_at = $time;

    always @(posedge sel1) if (checking) begin
        sel1_rose_at = $time;
        if (frz2 !== 1'b1 || $time - frz2_rose_at != PERIOD)
            fail($sformatf("SEL1 rose %0t ns after FRZ2, not one cycle", $time - frz2_rose_at));
    end

    always @(posedge sel2) if (checking) begin
        sel2_rose_at = $time;
        if (frz1 !== 1'b1 || $time - frz1_rose_at != PERIOD)
            fail($sformatf("SEL2 rose %0t ns after FRZ1, not one cycle", $time - frz1_rose_at));
    end

    task automatic check_release(string freeze, string select, time freeze_rose_at, time select_rose_at,
                                 time select_fell_at);
        if (reset_at > freeze_rose_at) begin
            if ($time - reset_at > 2 * PERIOD)
                fail($sformatf("%s released %0t ns after RST_N fell", freeze, $time - reset_at));
        end else if (select_rose_at > freeze_rose_at && $time - select_fell_at != PERIOD) begin
            fail($sformatf("%s released %0t ns after %s fell, not one cycle", freeze, $time - select_fell_at, select));
        end
    endtask

    always @(negedge frz2) if (checking) check_release("FRZ2", "SEL1", frz2_rose_at, sel1_rose_at, sel1_fell_at);
    always @(negedge frz1) if (checking) check_release("FRZ1", "SEL2", frz1_rose_at, sel2_rose_at, sel2_fell_at);

    // Check the STEP levels
    // A running STEP holds every level exactly STEP_CYCLES cycles while the pins stay at 11. A
    // level may end early, or run on, only where the pins left the slew test around it.
    time step_moved_at = 0;
    bit  step_running = 1'b0;

    function automatic bit slew_held_since(time start);
        return slew_left_at + SETTLE < start;
    endfunction

    always @(step) if (checking) begin
        if (step === 1'b0 && $time == reset_at && !rst_n) begin
            step_running = 1'b0;
        end else if (step !== 1'b0 && step !== 1'b1) begin
            fail("STEP went unknown");
        end else if (!(clk === 1'b1 && $time == last_rise)) begin
            fail("STEP moved away from a rising CLK edge");
        end else begin
            if (step_running && slew_held_since(step_moved_at) && $time - step_moved_at != STEP_LEVEL)
                fail($sformatf("a STEP level lasted %0t ns, not %0d cycles", $time - step_moved_at, STEP_CYCLES));
            if (step === 1'b1 && !step_running && test != SLEW_TEST && $time - slew_left_at > SETTLE)
                fail("STEP rose outside the slew test");
            step_running = step === 1'b1 || $time - step_moved_at == STEP_LEVEL;
        end
        step_moved_at = $time;
    end

    // Check the rules that hold on every edge
    always @(posedge clk) if (checking) begin
        #1;
        hold_rule(5, !(sel1 === 1'b1 && frz2 !== 1'b1), "SEL1 high without FRZ2");
        hold_rule(6, !(sel2 === 1'b1 && frz1 !== 1'b1), "SEL2 high without FRZ1");
        hold_rule(7, !(frz1 === 1'b1 && frz2 === 1'b1), "FRZ1 and FRZ2 both high");
        hold_rule(8, !(step === 1'b1 && (frz1 || frz2 || sel1 || sel2)), "STEP high in a bus mode");

        // Find a missed STEP toggle
        if (step_running && $time - step_moved_at > STEP_LEVEL) begin
            if (slew_held_since(step_moved_at))
                fail($sformatf("STEP missed its toggle, %0t ns since it moved", $time - step_moved_at));
            step_running = 1'b0;
        end
    end

    // Check the reset on the spot and two cycles on
    always @(negedge rst_n) if (checking) begin
        step_running = 1'b0;
        #1;
        if (sel1 !== 1'b0 || sel2 !== 1'b0) fail("a select outlived RST_N falling");
        if (step !== 1'b0) fail("STEP outlived RST_N falling");
        #(2 * PERIOD - 1);
        if (!rst_n && (frz1 !== 1'b0 || frz2 !== 1'b0)) fail("a freeze outlived RST_N by two cycles");
    end

    // Wait for a quarter cycle with CLK at a level
    task automatic quarter(bit high);
        if (high) @(posedge clk);
        else      @(negedge clk);
        #(PERIOD / 4);
    endtask

    task automatic cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    // Set the pins together
    task automatic set_code(logic [1:0] code, bit high);
        quarter(high);
        if (code != test) code_changes = code_changes + 1;
        test = code;
    endtask

    // Set the pins one CLK cycle apart
    task automatic set_code_skewed(logic [1:0] code, bit low_bit_first, bit high);
        quarter(high);
        if (low_bit_first) test[0] = code[0];
        else               test[1] = code[1];
        #(PERIOD);
        test = code;
        skewed_changes = skewed_changes + 1;
    endtask

    // Pulse RST_N low
    task automatic reset_for(int count, bit high);
        quarter(high);
        rst_n = 1'b0;
        resets = resets + 1;
        cycles(count);
        quarter(high);
        rst_n = 1'b1;
    endtask

    // Settle in a mode long enough for every sequence and STEP level to show
    function automatic int dwell_of(logic [1:0] code, int extra);
        return (code == SLEW_TEST ? 3 * STEP_CYCLES : 16) + extra;
    endfunction

    // Check the outputs of a settled mode
    task automatic expect_mode(logic [1:0] code);
        logic [3:0] bus;
        bus = {frz1, frz2, sel1, sel2};
        case (code)
            NORMAL:    if (bus !== 4'b0000 || step !== 1'b0) fail($sformatf("mode 00 settled with FRZ1 FRZ2 SEL1 SEL2 at %b", bus));
            BUS_ONE:   if (bus !== 4'b0110) fail($sformatf("mode 01 settled with FRZ1 FRZ2 SEL1 SEL2 at %b", bus));
            BUS_TWO:   if (bus !== 4'b1001) fail($sformatf("mode 10 settled with FRZ1 FRZ2 SEL1 SEL2 at %b", bus));
            SLEW_TEST: if (bus !== 4'b0000) fail($sformatf("mode 11 settled with FRZ1 FRZ2 SEL1 SEL2 at %b", bus));
        endcase
    endtask

    task automatic go_to(logic [1:0] code, bit high, int extra);
        set_code(code, high);
        cycles(dwell_of(code, extra));
        expect_mode(code);
    endtask

    // Count the rises of the outputs that belong to a code
    function automatic int rises_of(logic [1:0] code);
        case (code)
            BUS_ONE:   return frz2_rises + sel1_rises;
            BUS_TWO:   return frz1_rises + sel2_rises;
            SLEW_TEST: return step_rises;
            default:   return 0;
        endcase
    endfunction

    // Run every ordered change between two codes
    task automatic run_code_changes();
        int done;
        done = 0;
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++)
                if (to != from) begin
                    go_to(from[1:0], done % 2 == 0, done);
                    go_to(to[1:0], done % 2 == 1, 2 * done);
                    done = done + 1;
                end
        $display("logic bench: %0d ordered code changes run, %0d failures so far", done, failures);
    endtask

    // Run the changes of both pins one CLK cycle apart, in both orders
    task automatic run_skewed_changes();
        logic [1:0] from, to, between;
        int earlier;
        int done;
        done = 0;
        for (int pair = 0; pair < 4; pair++)
            for (int order = 0; order < 2; order++) begin
                from = (pair == 0) ? NORMAL : (pair == 1) ? SLEW_TEST : (pair == 2) ? BUS_ONE : BUS_TWO;
                to = ~from;
                between = order ? {from[1], to[0]} : {to[1], from[0]};
                go_to(from, order == 0, pair);
                earlier = rises_of(between);
                set_code_skewed(to, order, pair % 2 == 0);
                cycles(dwell_of(to, 0));
                if (rises_of(between) != earlier)
                    fail($sformatf("code %b showed between %b and %b", between, from, to));
                expect_mode(to);
                done = done + 1;
            end
        $display("logic bench: %0d skewed changes run, %0d failures so far", done, failures);
    endtask

    // Reset in each settled mode, at both CLK levels
    task automatic run_mode_resets();
        for (int code = 0; code < 4; code++)
            for (int level = 0; level < 2; level++) begin
                go_to(code[1:0], level, code + 5 * level);
                reset_for(3, level);
                cycles(dwell_of(code[1:0], 0));
                expect_mode(code[1:0]);
            end
        $display("logic bench: resets in the four modes run, %0d failures so far", failures);
    endtask

    // Reset at each half cycle of an entry or exit sequence
    task automatic run_sequence_resets(bit entry);
        string name;
        logic [1:0] code;
        name = entry ? "entry" : "exit";
        for (int mode = 1; mode < 4; mode++)
            for (int half = 0; half < 18; half++) begin
                code = mode[1:0];
                go_to(entry ? NORMAL : code, half % 2 == 0, half);
                set_code(entry ? code : NORMAL, half % 2 == 0);
                #(half * PERIOD / 2);
                rst_n = 1'b0;
                resets = resets + 1;
                cycles(2);
                quarter(half % 2 == 1);
                rst_n = 1'b1;
                cycles(dwell_of(test, 0));
                expect_mode(test);
            end
        $display("logic bench: resets through every %s sequence run, %0d failures so far", name, failures);
    endtask

    // Hold a code for one to three cycles
    // A single cycle is never accepted, and a longer one runs its full sequence.
    task automatic run_short_codes();
        int earlier;
        for (int code = 1; code < 4; code++)
            for (int length = 1; length <= 3; length++) begin
                earlier = rises_of(code[1:0]);
                set_code(code[1:0], length % 2 == 0);
                #(length * PERIOD);
                test = NORMAL;
                cycles(dwell_of(NORMAL, 0));
                expect_mode(NORMAL);
                if (length == 1 && rises_of(code[1:0]) != earlier)
                    fail($sformatf("code %b held for one cycle was accepted", code[1:0]));
            end
        $display("logic bench: short codes run, %0d failures so far", failures);
    endtask

    // Pulse RST_N for a quarter cycle
    task automatic run_short_resets();
        for (int code = 0; code < 4; code++)
            for (int level = 0; level < 2; level++) begin
                go_to(code[1:0], level, 3 * code);
                quarter(level);
                rst_n = 1'b0;
                resets = resets + 1;
                #(PERIOD / 8);
                rst_n = 1'b1;
                cycles(dwell_of(code[1:0], 0));
                expect_mode(code[1:0]);
            end
        $display("logic bench: short resets run, %0d failures so far", failures);
    endtask

    // Drive random codes, skews, dwells and resets from a fixed seed
    // Keep the seed static, since $random can't update a variable of an automatic task.
    integer seed = SEED;

    task automatic run_random(int events);
        int choice;
        for (int event_index = 0; event_index < events; event_index++) begin
            choice = $unsigned($random(seed)) % 16;
            if (choice == 0)
                reset_for(1 + $unsigned($random(seed)) % 4, $random(seed) & 1);
            else if (choice < 4)
                set_code_skewed($random(seed) & 3, $random(seed) & 1, $random(seed) & 1);
            else
                set_code($random(seed) & 3, $random(seed) & 1);
            cycles($unsigned($random(seed)) % ((choice % 5 == 0) ? 90 : 12));
        end
        $display("logic bench: %0d random events run, %0d failures so far", events, failures);
    endtask

    // Run the cases
    initial begin
        $timeformat(-9, 0, "", 0);
        $display("logic bench: controller against its model, CLK period %0t ns", PERIOD);
        cycles(2);
        checking = 1'b1;
        cycles(2);
        quarter(1'b0);
        rst_n = 1'b1;
        cycles(8);
        expect_mode(NORMAL);

        run_code_changes();
        run_skewed_changes();
        run_mode_resets();
        run_sequence_resets(1'b0);
        run_sequence_resets(1'b1);
        run_short_codes();
        run_short_resets();
        run_random(400);

        go_to(NORMAL, 1'b0, 0);
        $display("logic bench: %0d code changes, %0d skewed, %0d resets, %0d edges compared",
                 code_changes, skewed_changes, resets, compared);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
