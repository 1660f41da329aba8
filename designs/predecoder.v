// 2-to-4 word-line predecoder with enable and a buffered select
module predecoder (
    input  wire [1:0] address,
    input  wire       enable,
    output wire [3:0] line,
    output wire       ready
);
    assign line[0] = enable & ~address[1] & ~address[0];
    assign line[1] = enable & ~address[1] &  address[0];
    assign line[2] = enable &  address[1] & ~address[0];
    assign line[3] = enable &  address[1] &  address[0];
    assign ready   = ~(enable & (address[1] | address[0]));
endmodule
