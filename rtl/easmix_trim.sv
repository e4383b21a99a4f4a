// ----------------------------------------------------------------------------
// easmix_trim.sv  Gain code decoder and enable buffering
// ----------------------------------------------------------------------------

module easmix_trim (
    input  logic        en,
    input  logic [3:0]  trim,
    output logic [15:0] sel,
    output logic        ena,
    output logic        enb
);

    // One-hot decode, gated by en. The AND with en comes first so that an
    // unknown trim still gives a known 0 while en is low.
    always_comb begin
        for (int code = 0; code < 16; code++) begin
            sel[code] = en && (trim == 4'(code));
        end
    end

    assign ena = en;
    assign enb = !en;

endmodule
