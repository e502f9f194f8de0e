// An 8-bit adder between registers, with a carry in and out and a zero flag, and an active-low
// asynchronous reset: the carry chain gives the path check a long flop-to-flop path
module adder (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [7:0] a_in,
    input  wire [7:0] b_in,
    input  wire       carry_in,
    output reg  [7:0] sum,
    output reg        carry_out,
    output reg        zero
);

    reg [7:0] a;
    reg [7:0] b;
    reg       carry;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            a <= 8'd0;
            b <= 8'd0;
            carry <= 1'b0;
        end else begin
            a <= a_in;
            b <= b_in;
            carry <= carry_in;
        end

    // the zero flag waits on the last sum bit
    wire [8:0] total = a + b + carry;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sum <= 8'd0;
            carry_out <= 1'b0;
            zero <= 1'b0;
        end else begin
            sum <= total[7:0];
            carry_out <= total[8];
            zero <= total[7:0] == 8'd0;
        end

endmodule
