module tutla_serialiser (
  input  logic        ck2,
  input  logic        reset,
  input  logic [15:0] main_word,
  input  logic [15:0] post_word,
  output logic [7:0]  ser_main,
  output logic [7:0]  ser_post
);

  // Every clk_word rising edge must coincide with a ck2 rising edge, and reset
  // must fall just after one of them. The words are then taken only at the ck2
  // edge halfway between two word edges, 500 ps after they change.
  logic       upper;
  logic [7:0] main_upper;
  logic [7:0] post_upper;

  always_ff @(posedge ck2)
    if (reset) begin
      upper    <= 1'b0;
      ser_main <= '0;
      ser_post <= '0;
    end else if (upper) begin
      upper    <= 1'b0;
      ser_main <= main_upper;
      ser_post <= post_upper;
    end else begin
      upper      <= 1'b1;
      ser_main   <= main_word[7:0];
      ser_post   <= post_word[7:0];
      main_upper <= main_word[15:8];
      post_upper <= post_word[15:8];
    end

endmodule
