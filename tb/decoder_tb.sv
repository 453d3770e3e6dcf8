// ----------------------------------------------------------------------------
// decoder_tb.sv
// Self-checking testbench of the band decoder
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module decoder_tb;

    // Share of the band-change time given to the decoder
    localparam time SETTLE = 10ns;

    logic [2:0] code;
    wire  [6:1] sel;
    logic [6:1] expected;
    int         checks   = 0;
    int         failures = 0;

`ifdef POWER_PINS
    wire vdd = 1'b1;
    wire vss = 1'b0;
`endif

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

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    // Code 0 is the top band on sel6. Codes 6 and 7 are unused and fall back
    // to the bottom band on sel1.
    function automatic logic [6:1] select_of(input logic [2:0] value);
        case (value)
            3'd0:    select_of = 6'b100000;
            3'd1:    select_of = 6'b010000;
            3'd2:    select_of = 6'b001000;
            3'd3:    select_of = 6'b000100;
            3'd4:    select_of = 6'b000010;
            3'd5:    select_of = 6'b000001;
            3'd6:    select_of = 6'b000001;
            3'd7:    select_of = 6'b000001;
            default: select_of = 6'bxxxxxx;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Every code, every select
    // ------------------------------------------------------------------------
    initial begin
        for (int value = 0; value < 8; value++) begin
            code = value[2:0];
            #SETTLE;
            expected = select_of(code);

            for (int index = 1; index <= 6; index++) begin
                checks++;
                if (sel[index] !== expected[index]) begin
                    failures++;
                    $display("FAIL code %0d sel%0d = %b, expected %b", value, index, sel[index], expected[index]);
                end
            end

            checks++;
            if ((^sel) === 1'bx || $countones(sel) != 1) begin
                failures++;
                $display("FAIL code %0d selects %b are not one-hot", value, sel);
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
