// ----------------------------------------------------------------------------
// easmix_trim_tb.sv  Self-checking testbench of the trim decoder
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module easmix_trim_tb;

    logic        en;
    logic [3:0]  trim;
    logic [15:0] sel;
    logic        ena;
    logic        enb;

    int checks   = 0;
    int failures = 0;

    easmix_trim dut (
        .en   (en),
        .trim (trim),
        .sel  (sel),
        .ena  (ena),
        .enb  (enb)
    );

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    function automatic logic [17:0] expected(logic enable, logic [3:0] code);
        logic [15:0] lines;
        lines = '0;
        if (enable === 1'b1)
            lines[code] = 1'b1;
        return {lines, enable, ~enable};
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(string step);
        logic [17:0] want;
        #1;
        want = expected(en, trim);
        checks++;
        if ({sel, ena, enb} !== want) begin
            failures++;
            $display("FAIL %s: en=%b trim=%0d sel=%b ena=%b enb=%b, expected sel=%b ena=%b enb=%b",
                     step, en, trim, sel, ena, enb, want[17:2], want[1], want[0]);
        end
    endtask

    task automatic apply(logic enable, logic [3:0] code, string step);
        en   = enable;
        trim = code;
        check(step);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        en   = 1'b0;
        trim = 4'd0;

        // Every code, enabled and disabled
        for (int code = 0; code < 16; code++) begin
            apply(1'b1, 4'(code), "code, en high");
            apply(1'b0, 4'(code), "code, en low");
        end

        // EN edges at every code
        for (int code = 0; code < 16; code++) begin
            apply(1'b0, 4'(code), "before en rise");
            apply(1'b1, 4'(code), "en rise");
            apply(1'b0, 4'(code), "en fall");
        end

        // Every TRIM change while EN is low, then the wake on the new code
        for (int from = 0; from < 16; from++) begin
            for (int to = 0; to < 16; to++) begin
                if (from == to)
                    continue;
                apply(1'b0, 4'(from), "en low, old code");
                apply(1'b0, 4'(to), "trim change, en low");
                apply(1'b1, 4'(to), "en rise after change");
            end
        end

        // Every TRIM change while EN is high
        for (int from = 0; from < 16; from++) begin
            for (int to = 0; to < 16; to++) begin
                if (from == to)
                    continue;
                apply(1'b1, 4'(from), "en high, old code");
                apply(1'b1, 4'(to), "trim change, en high");
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
