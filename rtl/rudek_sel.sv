`timescale 1ns/1ps
// ============================================================================
// rudek_sel.sv    Select lines of the flying filter capacitor pairs
// ============================================================================

module rudek_sel (
    input  logic clk,
    input  logic rst_n,
    output logic sel1,
    output logic sel2
);

    // sel2 toggles on the rising edge, as ck2 ends
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sel2 <= 1'b1;
        else
            sel2 <= ~sel2;
    end

    // sel1 copies sel2 on the falling edge, as ck1 ends, so each ck2 sample pairs
    // with the ck1 sample after it; a reset flop to copy keeps both lines known
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            sel1 <= 1'b1;
        else
            sel1 <= sel2;
    end

endmodule
