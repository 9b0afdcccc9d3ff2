// Auctra test-mode controller

module auctra_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] test,
    output logic       frz1,
    output logic       frz2,
    output logic       sel1,
    output logic       sel2,
    output logic       step
);

    typedef enum logic [1:0] {
        NORMAL = 2'd0,
        ENTER  = 2'd1,
        SHOW   = 2'd2,
        LEAVE  = 2'd3
    } state_t;

    localparam logic [1:0] CODE_NORMAL = 2'b00;
    localparam logic [1:0] CODE_INT1   = 2'b01;
    localparam logic [1:0] CODE_INT2   = 2'b10;
    localparam logic [1:0] CODE_SLEW   = 2'b11;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] test_meta, test_sync, test_last, code;
    logic [1:0] mode;
    state_t     state;
    logic       hold1, hold2;
    logic       hold1_rise, hold1_fall, hold2_fall, hold2_rise;
    logic       show1_fall, show1_rise, show2_rise, show2_fall;
    logic [4:0] slew_count;
    logic       slew_level;

    // Synchronise the reset release
    // Assertion stays asynchronous, so the selects drop at once.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Synchronise the TEST pins
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            test_meta <= CODE_NORMAL;
            test_sync <= CODE_NORMAL;
            test_last <= CODE_NORMAL;
        end else begin
            test_meta <= test;
            test_sync <= test_meta;
            test_last <= test_sync;
        end

    // Accept a code seen on two successive edges
    // A skew of one CLK cycle between the pins therefore never shows as a third code.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                    code <= CODE_NORMAL;
        else if (test_sync == test_last) code <= test_sync;

    // Sequence the freeze and the select
    // Every mode leaves through NORMAL, so a change between bus modes runs the full exit first.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= NORMAL;
            mode  <= CODE_NORMAL;
        end else begin
            case (state)
                NORMAL:
                    if (code != CODE_NORMAL) begin
                        mode  <= code;
                        state <= ENTER;
                    end
                ENTER:
                    if (code == mode) state <= SHOW;
                    else              state <= LEAVE;
                SHOW:    if (code != mode) state <= LEAVE;
                LEAVE:   state <= NORMAL;
                default: state <= NORMAL;
            endcase
        end

    // Request each freeze
    // Gate with the raw RST_N as well, so the freeze flops are known one edge into a reset even
    // while the state is still unknown. Reset does not clear these flops, so a freeze is
    // released only at its safe edge.
    assign hold1 = rst_n && (state != NORMAL) && (mode == CODE_INT2);
    assign hold2 = rst_n && (state != NORMAL) && (mode == CODE_INT1);

    // Time FRZ1: rise on a rising edge, fall on a falling edge
    always_ff @(posedge clk) hold1_rise <= hold1;
    always_ff @(negedge clk) hold1_fall <= hold1_rise;

    assign frz1 = hold1_rise | hold1_fall;

    // Time FRZ2: rise on a falling edge, fall on a rising edge
    always_ff @(negedge clk) hold2_fall <= hold2;
    always_ff @(posedge clk) hold2_rise <= hold2_fall;

    assign frz2 = hold2_fall | hold2_rise;

    // Time SEL1 like FRZ2, one cycle inside it
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) show1_fall <= 1'b0;
        else          show1_fall <= (state == SHOW) && (mode == CODE_INT1);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) show1_rise <= 1'b0;
        else          show1_rise <= show1_fall;

    assign sel1 = show1_fall | show1_rise;

    // Time SEL2 like FRZ1, one cycle inside it
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) show2_rise <= 1'b0;
        else          show2_rise <= (state == SHOW) && (mode == CODE_INT2);

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) show2_fall <= 1'b0;
        else          show2_fall <= show2_rise;

    assign sel2 = show2_rise | show2_fall;

    // Divide CLK by 64 for the slew test
    // STEP rises on the first edge of the mode and toggles every 32 edges. Leaving the mode takes
    // it low on the next edge and a reset at once, which is safe because the clock generator
    // latches STEP only while both phases are low.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            slew_count <= 5'd0;
            slew_level <= 1'b0;
        end else if (state == SHOW && mode == CODE_SLEW) begin
            slew_count <= slew_count + 5'd1;
            if (slew_count == 5'd0) slew_level <= !slew_level;
        end else begin
            slew_count <= 5'd0;
            slew_level <= 1'b0;
        end

    assign step = slew_level;

endmodule
