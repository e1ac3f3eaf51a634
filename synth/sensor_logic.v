// Sensor block: a majority vote of three sensor bits, the parity of a data word with the vote, and an alarm when the word passes a set level.
module sensor_logic (
    input  wire [2:0] vote,
    input  wire [3:0] word,
    input  wire [2:0] level,
    output wire       agree,
    output wire       parity,
    output wire       alarm
);

    wire majority = (vote[0] & vote[1]) | (vote[0] & vote[2]) | (vote[1] & vote[2]);

    assign agree  = majority;
    assign parity = ^word ^ majority;
    assign alarm  = majority & (word[3:1] > level);

endmodule
