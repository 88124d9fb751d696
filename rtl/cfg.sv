// Output range decoder

module cfg (
    input  logic [1:0] rng,
    output logic [3:0] en,
    output logic [3:0] en_b
);

    // leg groups per range code
    always_comb begin
        unique case (rng)
            2'b00:   en = 4'b0111;
            2'b01:   en = 4'b1111;
            2'b10:   en = 4'b0011;
            default: en = 4'b0001;
        endcase
    end

    assign en_b = ~en;

endmodule
