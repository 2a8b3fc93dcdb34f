module tutla_sequencer (
  input  logic        clk_word,
  input  logic        reset,
  input  logic        cal_start,
  input  logic        idle,
  input  logic        trim_override,
  input  logic [2:0]  ffe_k,
  input  logic [4:0]  trim_code,
  input  logic [11:0] half_period,
  input  logic [3:0]  settle_periods,
  input  logic [15:0] offset_table,
  input  logic [19:0] timeout,
  input  logic        cmp_out,
  output logic        cal_en,
  output logic [1:0]  chop,
  output logic        det_track,
  output logic        det_high,
  output logic        det_reset,
  output logic        det_sample,
  output logic        cmp_clk,
  output logic [6:0]  cmp_trim,
  output logic [15:0] post_sel,
  output logic        data_run,
  output logic [4:0]  code_next,
  output logic        cal_done,
  output logic        cal_timeout,
  output logic        cal_range,
  output logic        idle_state,
  output logic [4:0]  code0,
  output logic [4:0]  code1,
  output logic [4:0]  trim
);

  localparam logic [2:0] DATA        = 3'd0;
  localparam logic [2:0] START       = 3'd1;
  localparam logic [2:0] NULL_OFFSET = 3'd2;
  localparam logic [2:0] PHASE0      = 3'd3;
  localparam logic [2:0] PHASE1      = 3'd4;

  // chop[0] is pin chop0, chop[1] is pin chop1
  localparam logic [1:0] CHOP_PHASE0 = 2'b00;
  localparam logic [1:0] CHOP_PHASE1 = 2'b01;
  localparam logic [1:0] CHOP_ZERO   = 2'b10;

  localparam logic [4:0]  TOP_CODE    = 5'd31;
  localparam logic [4:0]  RESET_CODE  = 5'd16;
  localparam logic [6:0]  NULL_START  = 7'd63;
  localparam logic [6:0]  NULL_MSB    = 7'd64;
  localparam logic [15:0] IDLE_SELECT = 16'h00ff;

  logic [2:0]  state, state_next;
  logic [11:0] tick, tick_next;
  logic [4:0]  half, half_next;
  logic [19:0] elapsed, elapsed_next;
  logic [4:0]  search, search_next;
  logic [1:0]  chop_next;
  logic [6:0]  cmp_trim_next;
  logic [6:0]  weight, weight_next;
  logic [4:0]  trim_next, code0_next, code1_next;
  logic        done_next, timeout_next, range_next;
  logic [1:0]  cmp_sync;

  logic [11:0] last_tick;
  logic [11:0] track_start;
  logic [4:0]  last_half;
  logic        read_point;
  logic        decided;
  logic        above;
  logic        calibrating_next;
  logic [5:0]  code_sum;
  logic [4:0]  mean;
  logic [3:0]  offset;
  logic [6:0]  loaded_wide;
  logic [4:0]  loaded;
  logic [15:0] data_select;

  // step timing
  assign last_tick   = half_period - 12'd1;
  assign track_start = half_period - (half_period >> 3);
  assign last_half   = {settle_periods, 1'b0} - 5'd1;

  always_comb begin
    if (state == DATA) begin
      tick_next = 12'd0;
      half_next = 5'd0;
    end else if (tick >= last_tick) begin
      tick_next = 12'd0;
      half_next = half >= last_half ? 5'd0 : half + 5'd1;
    end else begin
      tick_next = tick + 12'd1;
      half_next = half;
    end
  end

  // the comparator's latch settles within the strobe, long before the read at offset 16
  always_ff @(posedge clk_word)
    if (reset)
      cmp_sync <= 2'b00;
    else
      cmp_sync <= {cmp_sync[0], cmp_out};

  assign read_point = half_next == 5'd0 && tick_next == 12'd16;
  assign decided    = cmp_sync[1];
  assign above      = state == PHASE1 ? !decided : decided;

  // loaded code: mean rounded down, plus the offset of the mean's quarter of the range
  assign code_sum    = {1'b0, code0} + {1'b0, code1};
  assign mean        = code_sum[5:1];
  assign offset      = offset_table[mean[4:3] * 4 +: 4];
  assign loaded_wide = {2'b00, mean} + {{3{offset[3]}}, offset};
  assign loaded      = loaded_wide[6] ? 5'd0 : loaded_wide[5] ? 5'd31 : loaded_wide[4:0];

  always_comb begin
    state_next    = state;
    elapsed_next  = elapsed;
    search_next   = search;
    weight_next   = weight;
    chop_next     = chop;
    cmp_trim_next = cmp_trim;
    trim_next     = trim;
    code0_next    = code0;
    code1_next    = code1;
    done_next     = cal_done;
    timeout_next  = cal_timeout;
    range_next    = cal_range;

    case (state)
      DATA:
        if (cal_start) begin
          state_next   = START;
          elapsed_next = 20'd0;
          code0_next   = TOP_CODE;
          code1_next   = TOP_CODE;
          done_next    = 1'b0;
          timeout_next = 1'b0;
          range_next   = 1'b0;
        end

      START:
        // the strobe of this step belongs to nothing
        if (read_point) begin
          state_next    = NULL_OFFSET;
          chop_next     = CHOP_ZERO;
          cmp_trim_next = NULL_START;
          weight_next   = NULL_MSB;
          search_next   = TOP_CODE;
        end

      // each trial lies one code below the bit being decided, so a 1 leaves the bit clear and a 0 sets it, and the
      // result is the lowest code that reads 1; it holds at 0 or 127 when the offset lies beyond the trim range
      NULL_OFFSET:
        if (read_point) begin
          if (weight == 7'd1) begin
            state_next    = PHASE0;
            chop_next     = CHOP_PHASE0;
            search_next   = TOP_CODE;
            cmp_trim_next = decided ? cmp_trim : cmp_trim + 7'd1;
          end else
            cmp_trim_next = decided ? cmp_trim - (weight >> 1) : cmp_trim + (weight >> 1);
          weight_next = weight >> 1;
        end

      PHASE0:
        if (read_point) begin
          code0_next = search;
          if (!above && search == TOP_CODE) begin
            state_next = DATA;
            range_next = 1'b1;
          end else if (!above) begin
            state_next  = PHASE1;
            chop_next   = CHOP_PHASE1;
            search_next = TOP_CODE;
          end else if (search == 5'd0) begin
            state_next   = DATA;
            timeout_next = 1'b1;
          end else
            search_next = search - 5'd1;
        end

      PHASE1:
        if (read_point) begin
          if (above)
            code1_next = search;
          if (!above && search == TOP_CODE) begin
            state_next = DATA;
            range_next = 1'b1;
          end else if (!above) begin
            state_next = DATA;
            done_next  = 1'b1;
            trim_next  = loaded;
          end else if (search == 5'd0) begin
            state_next   = DATA;
            timeout_next = 1'b1;
          end else
            search_next = search - 5'd1;
        end

      default:
        state_next = DATA;
    endcase

    // the time-out counter stops the whole calibration wherever it is
    if (state != DATA) begin
      elapsed_next = elapsed + 20'd1;
      if (elapsed >= timeout) begin
        state_next   = DATA;
        timeout_next = 1'b1;
        done_next    = 1'b0;
        trim_next    = trim;
      end
    end

    calibrating_next = state_next != DATA;
    if (!calibrating_next) begin
      chop_next = CHOP_ZERO;
      if (trim_override)
        trim_next = trim_code;
    end
    code_next = reset ? RESET_CODE : calibrating_next ? search_next : trim_next;
  end

  // post_sel: k segments on the post stream, eight against eight in idle, none while calibrating
  always_comb
    for (int segment = 0; segment < 16; segment++)
      data_select[segment] = segment < ffe_k;

  always_ff @(posedge clk_word)
    if (reset) begin
      state       <= DATA;
      tick        <= 12'd0;
      half        <= 5'd0;
      elapsed     <= 20'd0;
      search      <= TOP_CODE;
      weight      <= NULL_MSB;
      chop        <= CHOP_ZERO;
      cmp_trim    <= 7'd0;
      trim        <= RESET_CODE;
      code0       <= TOP_CODE;
      code1       <= TOP_CODE;
      cal_done    <= 1'b0;
      cal_timeout <= 1'b0;
      cal_range   <= 1'b0;
      cal_en      <= 1'b0;
      det_track   <= 1'b0;
      det_high    <= 1'b0;
      det_reset   <= 1'b0;
      det_sample  <= 1'b0;
      cmp_clk     <= 1'b0;
      post_sel    <= IDLE_SELECT;
      idle_state  <= 1'b1;
      data_run    <= 1'b0;
    end else begin
      state       <= state_next;
      tick        <= tick_next;
      half        <= half_next;
      elapsed     <= elapsed_next;
      search      <= search_next;
      weight      <= weight_next;
      chop        <= chop_next;
      cmp_trim    <= cmp_trim_next;
      trim        <= trim_next;
      code0       <= code0_next;
      code1       <= code1_next;
      cal_done    <= done_next;
      cal_timeout <= timeout_next;
      cal_range   <= range_next;
      cal_en      <= calibrating_next;
      det_track   <= calibrating_next && tick_next >= track_start;
      det_high    <= calibrating_next && !half_next[0];
      det_reset   <= calibrating_next && half_next == 5'd0 && tick_next >= 12'd20 && tick_next < 12'd28;
      det_sample  <= calibrating_next && half_next == 5'd0 && tick_next < 12'd8;
      cmp_clk     <= calibrating_next && half_next == 5'd0 && tick_next >= 12'd10 && tick_next < 12'd14;
      post_sel    <= calibrating_next ? 16'h0000 : idle ? IDLE_SELECT : data_select;
      idle_state  <= !calibrating_next && idle;
      data_run    <= !calibrating_next && !idle;
    end

endmodule
