// Sinc3 decimator: a third-order CIC filter that turns the modulator's bitstream into one unsigned 22-bit word
// for every 128 bits, from 0 for a stream of zeros to 2^21 for a stream of ones.
// Three integrators run at the bit rate and three combs at the word rate, all modulo 2^22, which is exact because
// every word lies inside the 22-bit range. DIN is sampled on the rising edge of CLK, half a period after the
// retiming flip-flop moves it; the first bit after a synchronous reset starts word 0, and STROBE is high for the
// period after each new word.
`timescale 1ns / 1ps

module sinc3 (
    input  wire        clk,
    input  wire        reset,
    input  wire        din,
    output reg  [21:0] word,
    output reg         strobe
);

    localparam WIDTH = 22;
    localparam [6:0] LAST_BIT = 7'd127;

    reg [6:0]       count;
    reg [WIDTH-1:0] first;
    reg [WIDTH-1:0] second;
    reg [WIDTH-1:0] third;
    reg [WIDTH-1:0] first_delay;
    reg [WIDTH-1:0] second_delay;
    reg [WIDTH-1:0] third_delay;

    // integrators, the new bit included
    wire [WIDTH-1:0] first_next  = first + {{(WIDTH - 1){1'b0}}, din};
    wire [WIDTH-1:0] second_next = second + first_next;
    wire [WIDTH-1:0] third_next  = third + second_next;

    // combs
    wire [WIDTH-1:0] first_comb  = third_next - first_delay;
    wire [WIDTH-1:0] second_comb = first_comb - second_delay;
    wire [WIDTH-1:0] third_comb  = second_comb - third_delay;

    always @(posedge clk) begin
        if (reset) begin
            count        <= 7'd0;
            first        <= {WIDTH{1'b0}};
            second       <= {WIDTH{1'b0}};
            third        <= {WIDTH{1'b0}};
            first_delay  <= {WIDTH{1'b0}};
            second_delay <= {WIDTH{1'b0}};
            third_delay  <= {WIDTH{1'b0}};
            word         <= {WIDTH{1'b0}};
            strobe       <= 1'b0;
        end else begin
            first  <= first_next;
            second <= second_next;
            third  <= third_next;
            count  <= count + 7'd1;
            strobe <= count == LAST_BIT;

            if (count == LAST_BIT) begin
                first_delay  <= third_next;
                second_delay <= first_comb;
                third_delay  <= second_comb;
                word         <= third_comb;
            end
        end
    end

endmodule
