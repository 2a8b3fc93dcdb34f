module tutla_lane (
  input  logic       clk_word,
  input  logic       ck2,
  input  logic       reset,
  input  logic       half_rate,
  output logic [7:0] ser_main,
  output logic [7:0] ser_post
);

  logic        reset_word;
  logic [15:0] main_word;
  logic [15:0] post_word;

  // the serialiser takes its half-word phase from the fall of reset, so reset is retimed to clk_word
  always_ff @(posedge clk_word)
    reset_word <= reset;

  tutla_prbs7 prbs (
    .clk_word (clk_word),
    .reset    (reset_word),
    .half_rate(half_rate),
    .main_word(main_word),
    .post_word(post_word)
  );

  tutla_serialiser serialiser (
    .ck2      (ck2),
    .reset    (reset_word),
    .main_word(main_word),
    .post_word(post_word),
    .ser_main (ser_main),
    .ser_post (ser_post)
  );

endmodule
