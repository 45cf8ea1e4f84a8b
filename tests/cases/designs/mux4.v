// 4-to-1 multiplexer

module mux4 (
    input  wire [3:0] data,
    input  wire [1:0] select,
    output reg        y
);
    always @(*) begin
        case (select)
            2'd0: y = data[0];
            2'd1: y = data[1];
            2'd2: y = data[2];
            default: y = data[3];
        endcase
    end
endmodule
