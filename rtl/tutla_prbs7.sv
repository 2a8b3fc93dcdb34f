module tutla_prbs7 (
  input  logic        clk_word,
  input  logic        reset,
  input  logic        half_rate,
  output logic [15:0] main_word,
  output logic [15:0] post_word
);

  localparam logic [6:0] SEED = 7'h7f;

  // history[j] is the prbs bit sent j + 1 bits ago
  logic [6:0]  history;
  logic [15:0] fresh;
  logic [15:0] next_main;
  logic [15:0] next_post;
  logic [6:0]  next_history;

  // x^7 + x^6 + 1 with x as one bit of delay, so b[n] = b[n-6] ^ b[n-7]
  function automatic logic [15:0] advance(input logic [6:0] start);
    logic [6:0] shift;
    shift = start;
    for (int i = 0; i < 16; i++) begin
      advance[i] = shift[5] ^ shift[6];
      shift = {shift[5:0], advance[i]};
    end
  endfunction

  assign fresh = advance(history);

  // 8 Gb/s sends eight prbs bits a word, each twice
  always_comb begin
    for (int i = 0; i < 16; i++)
      next_main[i] = half_rate ? fresh[i / 2] : fresh[i];
    for (int j = 0; j < 7; j++)
      next_history[j] = half_rate ? fresh[7 - j] : fresh[15 - j];
  end

  assign next_post = half_rate ? {next_main[13:0], main_word[15:14]} : {next_main[14:0], main_word[15]};

  always_ff @(posedge clk_word)
    if (reset) begin
      history   <= SEED;
      main_word <= '0;
      post_word <= '0;
    end else begin
      history   <= next_history;
      main_word <= next_main;
      post_word <= next_post;
    end

endmodule
