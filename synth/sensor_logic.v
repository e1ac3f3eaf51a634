// Sensor block: a majority vote of three sensor bits, the parity of a data word with the vote, an alarm when the word passes a set level, and the word and level held back unless the sensors agree.
module sensor_logic (
    input  wire [2:0] vote,
    input  wire [3:0] word,
    input  wire [2:0] level,
    output wire       agree,
    output wire       parity,
    output wire       alarm,
    output wire [6:0] held
);

    wire majority = (vote[0] & vote[1]) | (vote[0] & vote[2]) | (vote[1] & vote[2]);

    assign agree  = majority;
    assign parity = ^word ^ majority;
    assign alarm  = majority & (word[3:1] > level);
    assign held   = {level, word} & {7{majority}};

endmodule
