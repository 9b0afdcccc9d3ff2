// Auctra controller reference model

// The model counts clock edges and keeps, for each output, the edge on which it rises and the edge
// on which it falls. The sequencer writes those edges from the test-mode rules whenever it moves,
// and every output is read from them on each edge.
module auctra_ctrl_model #(
    parameter int STEP_CYCLES = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] test,
    output logic       frz1,
    output logic       frz2,
    output logic       sel1,
    output logic       sel2,
    output logic       step
);

    localparam logic [1:0] NORMAL    = 2'b00;
    localparam logic [1:0] BUS_ONE   = 2'b01;
    localparam logic [1:0] BUS_TWO   = 2'b10;
    localparam logic [1:0] SLEW_TEST = 2'b11;
    localparam int         NEVER     = 32'h3fffffff;

    typedef enum {IDLE, ENGAGE, HOLD, RELEASE} stage_t;

    // Edge count and sequencer
    int         edges;
    int         released_for;
    logic [1:0] samples [0:2];
    logic [1:0] accepted;
    logic [1:0] shown;
    stage_t     stage;

    // Rise and fall edges of each output
    int frz1_on, frz1_off;
    int frz2_on, frz2_off;
    int sel1_on, sel1_off;
    int sel2_on, sel2_off;
    int step_on, step_off;

    // Start with every output low
    initial begin
        edges = 0;
        clear_logic();
        cancel_all();
        {frz1, frz2, sel1, sel2, step} = 5'b0;
    end

    task automatic clear_logic();
        released_for = 0;
        samples[0] = NORMAL;
        samples[1] = NORMAL;
        samples[2] = NORMAL;
        accepted = NORMAL;
        shown = NORMAL;
        stage = IDLE;
    endtask

    task automatic cancel_all();
        frz1_on = NEVER;
        frz1_off = NEVER;
        frz2_on = NEVER;
        frz2_off = NEVER;
        sel1_on = NEVER;
        sel1_off = NEVER;
        sel2_on = NEVER;
        sel2_off = NEVER;
        step_on = NEVER;
        step_off = NEVER;
    endtask

    function automatic logic lasting(int on, int off);
        return edges >= on && edges < off;
    endfunction

    // Read STEP from the edges since it first rose
    // Every level lasts STEP_CYCLES rising edges, and a falling edge keeps the level of the rising
    // edge before it.
    function automatic logic step_level();
        if (!lasting(step_on, step_off)) return 1'b0;
        return ((edges - step_on) / (2 * STEP_CYCLES)) % 2 == 0;
    endfunction

    task automatic show_outputs();
        frz1 = lasting(frz1_on, frz1_off);
        frz2 = lasting(frz2_on, frz2_off);
        sel1 = lasting(sel1_on, sel1_off);
        sel2 = lasting(sel2_on, sel2_off);
        step = step_level();
    endtask

    // Engage a mode on this rising edge
    // FRZ2 rises on the next falling edge and FRZ1 on the next rising edge, each the edge that
    // moves the gated clock the same way as CLK.
    task automatic engage(logic [1:0] mode);
        case (mode)
            BUS_ONE: begin
                frz2_on = edges + 1;
                frz2_off = NEVER;
                sel1_on = NEVER;
            end
            BUS_TWO: begin
                frz1_on = edges + 2;
                frz1_off = NEVER;
                sel2_on = NEVER;
            end
            default: step_on = NEVER;
        endcase
    endtask

    // Hold a mode from this rising edge
    // Each select rises one CLK cycle after its freeze, and STEP rises on the next rising edge.
    task automatic hold(logic [1:0] mode);
        case (mode)
            BUS_ONE: begin
                sel1_on = edges + 1;
                sel1_off = NEVER;
            end
            BUS_TWO: begin
                sel2_on = edges + 2;
                sel2_off = NEVER;
            end
            default: begin
                step_on = edges + 2;
                step_off = NEVER;
            end
        endcase
    endtask

    // Release a mode from this rising edge
    // Each select falls on its own edge type one CLK cycle before its freeze, and STEP falls on
    // the next rising edge that no longer finds the mode held.
    task automatic let_go(logic [1:0] mode);
        case (mode)
            BUS_ONE: begin
                sel1_off = edges + 2;
                frz2_off = edges + 4;
            end
            BUS_TWO: begin
                sel2_off = edges + 3;
                frz1_off = edges + 5;
            end
            default: step_off = edges + 2;
        endcase
    endtask

    // Move the sequencer on a rising edge
    // A new code is taken only from idle, so every change between codes releases the old mode
    // first.
    task automatic advance();
        case (stage)
            IDLE:
                if (accepted != NORMAL) begin
                    shown = accepted;
                    engage(shown);
                    stage = ENGAGE;
                end
            ENGAGE:
                if (accepted == shown) begin
                    hold(shown);
                    stage = HOLD;
                end else begin
                    let_go(shown);
                    stage = RELEASE;
                end
            HOLD:
                if (accepted != shown) begin
                    let_go(shown);
                    stage = RELEASE;
                end
            RELEASE:
                stage = IDLE;
        endcase
    endtask

    // Accept the synchronised code once two successive samples agree
    // samples[1] is the pins two rising edges ago, past the two synchroniser flip-flops.
    task automatic sample_pins();
        if (samples[1] == samples[2]) accepted = samples[1];
        samples[2] = samples[1];
        samples[1] = samples[0];
        samples[0] = test;
    endtask

    // Run the rising edge
    // The logic starts on the third rising edge after RST_N rises, past the reset synchroniser.
    always @(posedge clk) begin
        edges = edges + 1;
        show_outputs();
        if (rst_n === 1'b1) begin
            if (released_for >= 2) begin
                advance();
                sample_pins();
            end else begin
                released_for = released_for + 1;
            end
        end
    end

    // Run the falling edge
    always @(negedge clk) begin
        edges = edges + 1;
        show_outputs();
    end

    // Apply a reset at once
    // The selects and STEP drop now and never rise from a plan made before the reset. A freeze
    // that is up is released on its own edge type after the next edge of the other type, and one
    // that has not risen yet never rises.
    always @(negedge rst_n) begin
        clear_logic();
        sel1_on = NEVER;
        sel2_on = NEVER;
        step_on = NEVER;

        if (frz1) frz1_off = min(frz1_off, clk ? edges + 3 : edges + 2);
        else      frz1_on = NEVER;

        if (frz2) frz2_off = min(frz2_off, clk ? edges + 2 : edges + 3);
        else      frz2_on = NEVER;

        show_outputs();
    end

    function automatic int min(int a, int b);
        return a < b ? a : b;
    endfunction

endmodule
