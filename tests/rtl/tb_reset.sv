`timescale 1ps / 1ps

module tb_reset;

  localparam int RESET_CLOCKS = 8;
  localparam int OUTPUT_BITS = 86;

  logic        ck2 = 1'b0;
  logic        clk_word = 1'b0;
  logic        reset = 1'b1;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_address = 3'd0;
  logic [31:0] reg_write_data = 32'd0;
  logic        cmp_out = 1'b0;
  logic [31:0] reg_read_data;
  logic [7:0]  ser_main;
  logic [7:0]  ser_post;
  logic [15:0] post_sel;
  logic [6:0]  trim_fingers;
  logic        cal_en;
  logic [1:0]  chop;
  logic        det_track;
  logic        det_high;
  logic        det_reset;
  logic        det_sample;
  logic        cmp_clk;
  logic [6:0]  cmp_trim;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  logic                   counting = 1'b0;
  int                     samples = 0;
  int                     strict;
  int                     count;

  tutla_logic logic_top (
    .clk_word      (clk_word),
    .ck2           (ck2),
    .reset         (reset),
    .reg_write     (reg_write),
    .reg_address   (reg_address),
    .reg_write_data(reg_write_data),
    .reg_read_data (reg_read_data),
    .cmp_out       (cmp_out),
    .ser_main      (ser_main),
    .ser_post      (ser_post),
    .post_sel      (post_sel),
    .trim_fingers  (trim_fingers),
    .cal_en        (cal_en),
    .chop          (chop),
    .det_track     (det_track),
    .det_high      (det_high),
    .det_reset     (det_reset),
    .det_sample    (det_sample),
    .cmp_clk       (cmp_clk),
    .cmp_trim      (cmp_trim)
  );

  always #250 ck2 = ~ck2;
  always @(posedge ck2) clk_word <= ~clk_word;

  assign outputs = {reg_read_data, ser_main, ser_post, post_sel, trim_fingers, cal_en, chop,
                    det_track, det_high, det_reset, det_sample, cmp_clk, cmp_trim};

  // both halves of every word clock
  always @(negedge ck2)
    if (counting) begin
      samples++;
      for (int index = 0; index < OUTPUT_BITS; index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
          unknown[index] = 1'b1;
    end

  // a comparator that finds trim 20 in the zero state and a crossing between codes 15 and 16
  always @(posedge cmp_clk)
    #100 cmp_out = chop == 2'b10 ? cmp_trim >= 7'd20 : (trim_fingers > 7'd19) ^ chop[0];

  task automatic write_register(input logic [2:0] address, input logic [31:0] data);
    @(negedge clk_word);
    reg_write = 1'b1;
    reg_address = address;
    reg_write_data = data;
    @(negedge clk_word);
    reg_write = 1'b0;
  endtask

  task automatic read_all();
    for (int address = 0; address < 8; address++) begin
      @(negedge clk_word);
      reg_address = address[2:0];
    end
  endtask

  initial begin
    if (!$value$plusargs("strict=%d", strict))
      strict = 0;

    // the retimed reset reaches the flops on the second word clock
    repeat (2) @(posedge clk_word);
    counting = 1'b1;
    repeat (RESET_CLOCKS - 2) @(posedge clk_word);
    reset <= 1'b0;
    repeat (8) @(posedge clk_word);
    read_all();

    // short calibration, data at both rates, idle and wake
    write_register(3'd3, {16'h0000, 4'd1, 12'd64});
    write_register(3'd1, 32'd5);
    write_register(3'd0, 32'h3);
    while (!cal_en) @(negedge clk_word);
    while (cal_en) @(negedge clk_word);
    read_all();
    write_register(3'd0, 32'h0);
    repeat (100) @(posedge clk_word);
    write_register(3'd0, 32'h2);
    repeat (20) @(posedge clk_word);
    write_register(3'd0, 32'h4);
    repeat (100) @(posedge clk_word);
    write_register(3'd2, 32'd9);
    write_register(3'd0, 32'hc);
    repeat (10) @(posedge clk_word);
    read_all();

    count = 0;
    for (int index = 0; index < OUTPUT_BITS; index++)
      count += unknown[index];
    $display("reset_samples = %0d", samples);
    $display("reset_unknown_outputs = %0d", count);
    if (count != 0)
      $display("unknown output bits (reg_read_data[31:0] first): %b", unknown);
    if (strict != 0 && count != 0)
      $fatal(1, "FAIL: %0d output bits unknown after reset", count);
    $finish;
  end

endmodule
