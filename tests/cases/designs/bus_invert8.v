// Inverted 8-bit bus, held low while enable is low

module bus_invert8 (
    input  wire [7:0] data,
    input  wire       enable,
    output wire [7:0] y_n
);
    assign y_n = ~data & {8{enable}};
endmodule
