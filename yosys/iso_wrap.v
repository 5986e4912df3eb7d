// Isolation of a powered-down block's outputs, mapped onto the written library.
module iso_wrap (
  input  wire       sleep,
  input  wire [1:0] data,
  input  wire       enable,
  output wire       held_low,
  output wire       held_high,
  output wire       enable_n
);
  assign held_low = data[0] & ~sleep;
  assign held_high = data[1] | sleep;
  assign enable_n = ~enable;
endmodule
