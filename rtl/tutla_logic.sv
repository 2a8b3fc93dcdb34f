module tutla_logic (
  input  logic        clk_word,
  input  logic        ck2,
  input  logic        reset,
  input  logic        reg_write,
  input  logic [2:0]  reg_address,
  input  logic [31:0] reg_write_data,
  output logic [31:0] reg_read_data,
  input  logic        cmp_out,
  output logic [7:0]  ser_main,
  output logic [7:0]  ser_post,
  output logic [15:0] post_sel,
  output logic [6:0]  trim_fingers,
  output logic        cal_en,
  output logic [1:0]  chop,
  output logic        det_track,
  output logic        det_high,
  output logic        det_reset,
  output logic        det_sample,
  output logic        cmp_clk,
  output logic [6:0]  cmp_trim
);

  logic        reset_word;
  logic        cal_start;
  logic        idle;
  logic        half_rate;
  logic        trim_override;
  logic [2:0]  ffe_k;
  logic [4:0]  trim_code;
  logic [11:0] half_period;
  logic [3:0]  settle_periods;
  logic [15:0] offset_table;
  logic [19:0] timeout;
  logic        cal_done;
  logic        cal_timeout;
  logic        cal_range;
  logic        idle_state;
  logic [4:0]  code_next;
  logic [4:0]  code0;
  logic [4:0]  code1;
  logic [4:0]  trim;
  logic [6:0]  fingers_next;
  logic        data_run;
  logic        prbs_reset;
  logic [15:0] prbs_main;
  logic [15:0] prbs_post;
  logic [15:0] main_word;
  logic [15:0] post_word;

  // the serialiser takes its half-word phase from the fall of reset, so reset is retimed to clk_word
  always_ff @(posedge clk_word)
    reset_word <= reset;

  tutla_registers registers (
    .clk_word      (clk_word),
    .reset         (reset_word),
    .reg_write     (reg_write),
    .reg_address   (reg_address),
    .reg_write_data(reg_write_data),
    .reg_read_data (reg_read_data),
    .cal_start     (cal_start),
    .idle          (idle),
    .half_rate     (half_rate),
    .trim_override (trim_override),
    .ffe_k         (ffe_k),
    .trim_code     (trim_code),
    .half_period   (half_period),
    .settle_periods(settle_periods),
    .offset_table  (offset_table),
    .timeout       (timeout),
    .cal_busy      (cal_en),
    .cal_done      (cal_done),
    .cal_timeout   (cal_timeout),
    .cal_range     (cal_range),
    .idle_state    (idle_state),
    .code0         (code0),
    .code1         (code1),
    .trim          (trim),
    .cmp_trim      (cmp_trim)
  );

  tutla_sequencer sequencer (
    .clk_word      (clk_word),
    .reset         (reset_word),
    .cal_start     (cal_start),
    .idle          (idle),
    .trim_override (trim_override),
    .ffe_k         (ffe_k),
    .trim_code     (trim_code),
    .half_period   (half_period),
    .settle_periods(settle_periods),
    .offset_table  (offset_table),
    .timeout       (timeout),
    .cmp_out       (cmp_out),
    .cal_en        (cal_en),
    .chop          (chop),
    .det_track     (det_track),
    .det_high      (det_high),
    .det_reset     (det_reset),
    .det_sample    (det_sample),
    .cmp_clk       (cmp_clk),
    .cmp_trim      (cmp_trim),
    .post_sel      (post_sel),
    .data_run      (data_run),
    .code_next     (code_next),
    .cal_done      (cal_done),
    .cal_timeout   (cal_timeout),
    .cal_range     (cal_range),
    .idle_state    (idle_state),
    .code0         (code0),
    .code1         (code1),
    .trim          (trim)
  );

  // fingers leave a register, so they change at the same edge as chop and cmp_trim
  tutla_trim_decode decode (
    .code        (code_next),
    .trim_fingers(fingers_next)
  );

  always_ff @(posedge clk_word)
    trim_fingers <= fingers_next;

  // data: prbs7, held at its seed outside data mode, or the square wave while calibrating
  assign prbs_reset = reset_word || !data_run;

  tutla_prbs7 prbs (
    .clk_word (clk_word),
    .reset    (prbs_reset),
    .half_rate(half_rate),
    .main_word(prbs_main),
    .post_word(prbs_post)
  );

  assign main_word = cal_en ? {16{det_high}} : prbs_main;
  assign post_word = cal_en ? 16'h0000 : prbs_post;

  tutla_serialiser serialiser (
    .ck2      (ck2),
    .reset    (reset_word),
    .main_word(main_word),
    .post_word(post_word),
    .ser_main (ser_main),
    .ser_post (ser_post)
  );

endmodule
