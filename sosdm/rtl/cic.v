// Third-order CIC decimator (Hogenauer) for the modulator's bitstream, R = 64
// and differential delay 1. It is third order, one more than the modulator, so
// that the sinc^3 nulls at multiples of 2 MHz remove the shaped noise that would
// fold onto the low band. R = 64 gives a word at 2 MHz, the Nyquist rate of the
// 1 MHz band, so the clock count per word is the OSR. The registers are 1 + 3 log2(64) = 19 bits
// wide and wrap around, which stays exact because a 0/1 input only gives words
// from 0 to 2^18.

// valid is declared before word because the ngspice d_cosim shim orders the
// ports as Verilator's header does, with 8-bit ports before wider ones.
module cic (
    input clk,
    input rst_n,
    input din,
    output reg valid,
    output reg [18:0] word
);

    reg [18:0] i1, i2, i3;
    reg [18:0] d1, d2, d3;
    reg [5:0] count;

    // combs
    wire [18:0] c1 = i3 - d1;
    wire [18:0] c2 = c1 - d2;
    wire [18:0] c3 = c2 - d3;

    // synchronous reset, since a negedge of rst_n is never seen when it starts low
    always @(posedge clk)
        if (!rst_n) begin
            i1 <= 0;
            i2 <= 0;
            i3 <= 0;
            d1 <= 0;
            d2 <= 0;
            d3 <= 0;
            count <= 0;
            valid <= 0;
            word <= 0;
        end else begin
            i1 <= i1 + {18'd0, din};
            i2 <= i2 + i1;
            i3 <= i3 + i2;
            count <= count + 6'd1;
            valid <= count == 6'd63;
            if (count == 6'd63) begin
                d1 <= i3;
                d2 <= c1;
                d3 <= c2;
                word <= c3;
            end
        end

endmodule
