// ----------------------------------------------------------------------------
// easmix_trim_reset.sv  Unknown inputs, then EN low, in Icarus
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module easmix_trim_reset;

    reg        en;
    reg  [3:0] trim;
    wire [15:0] sel;
    wire        ena;
    wire        enb;

    integer outputs = 0;
    integer unknown = 0;
    integer bit_index;
    integer line;

    easmix_trim dut (
        .en   (en),
        .trim (trim),
        .sel  (sel),
        .ena  (ena),
        .enb  (enb)
    );

    // ------------------------------------------------------------------------
    // Count outputs that are not at their disabled level
    // ------------------------------------------------------------------------

    task count_disabled(input [8*24-1:0] step);
        begin
            #5;
            for (line = 0; line < 16; line = line + 1) begin
                outputs = outputs + 1;
                if (sel[line] !== 1'b0) begin
                    unknown = unknown + 1;
                    $display("unknown %0s: sel[%0d] = %b", step, line, sel[line]);
                end
            end
            outputs = outputs + 2;
            if (ena !== 1'b0) begin
                unknown = unknown + 1;
                $display("unknown %0s: ena = %b", step, ena);
            end
            if (enb !== 1'b1) begin
                unknown = unknown + 1;
                $display("unknown %0s: enb = %b", step, enb);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        en   = 1'bx;
        trim = 4'bxxxx;
        #5;

        en = 1'b0;
        count_disabled("trim all unknown");

        // One unknown TRIM bit at a time, the others at both levels
        for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin
            trim = 4'b0000;
            trim[bit_index] = 1'bx;
            count_disabled("one trim bit unknown");
            trim = 4'b1111;
            trim[bit_index] = 1'bx;
            count_disabled("one trim bit unknown");
        end

        $display("outputs = %0d", outputs);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
