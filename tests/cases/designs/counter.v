// A 4-bit counter and a 4-bit shift register with an active-low asynchronous reset, and logic between them
module counter (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       enable,
    input  wire       serial_in,
    input  wire       select,
    input  wire [3:0] data,
    output reg  [3:0] count,
    output reg  [3:0] shift,
    output wire [3:0] mixed,
    output wire       parity
);

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            count <= 4'd0;
        else if (enable)
            count <= count + 4'd1;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            shift <= 4'd0;
        else
            shift <= {shift[2:0], serial_in ^ count[3]};

    // and-or-invert and a mux over both registers
    wire [3:0] folded = ~((count & data) | (shift & ~data));
    assign mixed  = select ? folded : (count ^ shift);
    assign parity = ^{count, shift, data};

endmodule
