// Auctra controller reset test

`timescale 1ns / 1ps

module auctra_ctrl_reset;

    localparam time PERIOD       = 200;
    localparam int  AFTER_CYCLES = 100;

    // Unknown pin values, one for each half cycle
    localparam logic [15:0] UNKNOWN = {2'bxx, 2'bzz, 2'bx0, 2'b1z, 2'bz1, 2'b0x, 2'bxz, 2'bzx};

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] test;

    logic frz1, frz2, sel1, sel2, step;

    int  unknown_outputs = 0;
    int  mode_unknowns;
    bit  watching = 1'b0;
    bit  [4:0] reported;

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

    // Run CLK at 5 MHz
    always #(PERIOD / 2) clk = !clk;

    // Count unknown outputs on every edge
    // Print the first one of each output in each mode, and count them all.
    task automatic check_one(int index, string name, logic value);
        if (value !== 1'b0 && value !== 1'b1) begin
            unknown_outputs = unknown_outputs + 1;
            mode_unknowns = mode_unknowns + 1;
            if (!reported[index])
                $display("reset test: FAIL at %0t ns, %s is %b with TEST %b and RST_N %b",
                         $time, name, value, test, rst_n);
            reported[index] = 1'b1;
        end
    endtask

    always @(clk) if (watching) begin
        #1;
        check_one(0, "FRZ1", frz1);
        check_one(1, "FRZ2", frz2);
        check_one(2, "SEL1", sel1);
        check_one(3, "SEL2", sel2);
        check_one(4, "STEP", step);
    end

    // Wait for a quarter cycle with CLK at a level
    task automatic quarter(bit high);
        if (high) @(posedge clk);
        else      @(negedge clk);
        #(PERIOD / 4);
    endtask

    // Reset from an unknown state and release into one mode
    // The outputs are watched from the second rising edge of the reset, when both freeze flops
    // have been clocked with the reset applied.
    task automatic reset_into(logic [1:0] code, bit high);
        mode_unknowns = 0;
        reported = '0;

        // Leave RST_N and the pins unknown
        for (int half = 0; half < 8; half++) begin
            #(PERIOD / 2);
            rst_n = half < 4 ? 1'bx : 1'bz;
            test = UNKNOWN[2 * half +: 2];
        end

        // Hold the reset with the pins unknown
        quarter(high);
        rst_n = 1'b0;
        for (int half = 0; half < 8; half++) begin
            if (half == 3) watching = 1'b1;
            test = UNKNOWN[14 - 2 * half +: 2];
            #(PERIOD / 2);
        end

        // Release into the mode
        quarter(!high);
        test = code;
        rst_n = 1'b1;
        repeat (AFTER_CYCLES) @(posedge clk);
        #(PERIOD / 4);
        watching = 1'b0;
        $display("reset test: mode %b entered from an unknown state, %0d unknown outputs", code, mode_unknowns);
    endtask

    // Run each mode with the reset at both CLK levels
    initial begin
        $timeformat(-9, 0, "", 0);
        $display("reset test: %0d cycles watched after each release, from power-up with every input unknown",
                 AFTER_CYCLES);
        for (int code = 0; code < 4; code++)
            reset_into(code[1:0], code % 2 == 0);
        for (int code = 3; code >= 0; code--)
            reset_into(code[1:0], code % 2 == 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
