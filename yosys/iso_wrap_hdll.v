// Isolation of a powered-down block's outputs, mapped onto the hdll twins.
module iso_wrap_hdll (
  input  wire       sleep,
  input  wire [1:0] data,
  output wire       held_low,
  output wire       held_high
);
  assign held_low = data[0] & ~sleep;
  assign held_high = data[1] | sleep;
endmodule
