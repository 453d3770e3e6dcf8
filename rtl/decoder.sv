// ----------------------------------------------------------------------------
// decoder.sv
// Band code to one-hot select decoder
// ----------------------------------------------------------------------------

module decoder (
    input  logic code2,
    input  logic code1,
    input  logic code0,
    output logic sel1,
    output logic sel2,
    output logic sel3,
    output logic sel4,
    output logic sel5,
    output logic sel6
);

    logic [2:0] code;

    assign code = {code2, code1, code0};

    // Codes 6 and 7 are unused and fall back to the sel1 band
    assign sel6 = (code == 3'd0);
    assign sel5 = (code == 3'd1);
    assign sel4 = (code == 3'd2);
    assign sel3 = (code == 3'd3);
    assign sel2 = (code == 3'd4);
    assign sel1 = (code >= 3'd5);

endmodule
