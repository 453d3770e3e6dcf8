// ----------------------------------------------------------------------------
// decoder_reset_tb.sv
// Decoder outputs after power-up with a defined code
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module decoder_reset_tb;

    // Share of the band-change time given to the decoder
    localparam time SETTLE = 10ns;

    // Supplies are at their rails from time zero
    wire vdd = 1'b1;
    wire vss = 1'b0;

    int outputs = 0;
    int unknown = 0;

    // ------------------------------------------------------------------------
    // One decoder for each code, held from time zero
    // ------------------------------------------------------------------------
    for (genvar value = 0; value < 8; value++) begin : power_up
        logic [2:0] code = value;
        wire  [6:1] sel;

        decoder dut (
`ifdef POWER_PINS
            .`VDD_PORT(vdd),
            .`VSS_PORT(vss),
`endif
            .code2(code[2]),
            .code1(code[1]),
            .code0(code[0]),
            .sel1 (sel[1]),
            .sel2 (sel[2]),
            .sel3 (sel[3]),
            .sel4 (sel[4]),
            .sel5 (sel[5]),
            .sel6 (sel[6])
        );

        initial begin
            #SETTLE;
            for (int index = 1; index <= 6; index++) begin
                outputs++;
                // Icarus gives $isunknown of a bit select with a variable
                // index as 1, so each bit is compared with 0 and 1 instead.
                if (sel[index] !== 1'b0 && sel[index] !== 1'b1) begin
                    unknown++;
                    $display("UNKNOWN code %0d sel%0d = %b", value, index, sel[index]);
                end
            end
        end
    end

    initial begin
        #(SETTLE + 1ns);
        $display("outputs = %0d", outputs);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
