`timescale 1ps / 1ps

module tb_bit_order;

  localparam int LEAD_CYCLES = 4;
  localparam int WORDS = 300;
  localparam int SHOWN = 10;

  logic       ck2 = 1'b0;
  logic       clk_word = 1'b0;
  logic       reset = 1'b1;
  logic       half_rate = 1'b0;
  logic [7:0] ser_main;
  logic [7:0] ser_post;

  logic [6:0] reference;
  logic       expected_main;
  logic       expected_post;
  logic       line_previous;
  logic       line_before;
  int         failures = 0;
  int         checked = 0;

  tutla_lane lane (
    .clk_word (clk_word),
    .ck2      (ck2),
    .reset    (reset),
    .half_rate(half_rate),
    .ser_main (ser_main),
    .ser_post (ser_post)
  );

  // clk_word rises on every other rising edge of ck2
  always #250 ck2 = ~ck2;
  always @(posedge ck2) clk_word <= ~clk_word;

  // reference[6] is the newest bit, so b[n] = b[n-6] ^ b[n-7]
  function automatic logic reference_bit();
    logic bit_out;
    bit_out = reference[1] ^ reference[0];
    reference = {bit_out, reference[6:1]};
    return bit_out;
  endfunction

  task automatic check(input string stream, input int cycle, input int index, input logic got, input logic want);
    checked++;
    if (got !== want) begin
      failures++;
      if (failures <= SHOWN)
        $display("%s half_rate=%0d cycle %0d h%0d: got %b, expected %b", stream, half_rate, cycle, index, got, want);
    end
  endtask

  task automatic run(input logic rate);
    half_rate = rate;
    reset = 1'b1;
    repeat (4) @(posedge clk_word);
    reset <= 1'b0;

    reference = 7'h7f;
    line_previous = 1'b0;
    line_before = 1'b0;
    for (int cycle = 0; cycle < LEAD_CYCLES + 2 * WORDS; cycle++) begin
      @(posedge ck2);
      @(negedge ck2);
      for (int index = 0; index < 8; index++) begin
        if (cycle < LEAD_CYCLES)
          expected_main = 1'b0;
        else if (!rate || index % 2 == 0)
          expected_main = reference_bit();
        expected_post = rate ? line_before : line_previous;
        check("main", cycle, index, ser_main[index], expected_main);
        check("post", cycle, index, ser_post[index], expected_post);
        line_before = line_previous;
        line_previous = expected_main;
      end
    end
  endtask

  initial begin
    run(1'b0);
    run(1'b1);
    if (failures == 0)
      $display("PASS: %0d line bits checked, %0d words at each rate", checked, WORDS);
    else
      $fatal(1, "FAIL: %0d of %0d line bits wrong", failures, checked);
    $finish;
  end

endmodule
