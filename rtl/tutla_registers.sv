module tutla_registers (
  input  logic        clk_word,
  input  logic        reset,
  input  logic        reg_write,
  input  logic [2:0]  reg_address,
  input  logic [31:0] reg_write_data,
  output logic [31:0] reg_read_data,
  output logic        cal_start,
  output logic        idle,
  output logic        half_rate,
  output logic        trim_override,
  output logic [2:0]  ffe_k,
  output logic [4:0]  trim_code,
  output logic [11:0] half_period,
  output logic [3:0]  settle_periods,
  output logic [15:0] offset_table,
  output logic [19:0] timeout,
  input  logic        cal_busy,
  input  logic        cal_done,
  input  logic        cal_timeout,
  input  logic        cal_range,
  input  logic        idle_state,
  input  logic [4:0]  code0,
  input  logic [4:0]  code1,
  input  logic [4:0]  trim,
  input  logic [6:0]  cmp_trim
);

  localparam logic [2:0] CTRL        = 3'd0;
  localparam logic [2:0] FFE         = 3'd1;
  localparam logic [2:0] TRIM        = 3'd2;
  localparam logic [2:0] CAL_CONFIG  = 3'd3;
  localparam logic [2:0] CAL_TIMEOUT = 3'd4;
  localparam logic [2:0] STATUS      = 3'd5;

  localparam logic [11:0] SHORTEST_HALF = 12'd64;

  logic [11:0] written_half;
  logic [31:0] read_next;

  // the half period is a multiple of 8 so that the track window is exactly an eighth
  assign written_half = {reg_write_data[11:3], 3'b000};

  always_ff @(posedge clk_word)
    if (reset) begin
      cal_start      <= 1'b0;
      idle           <= 1'b1;
      half_rate      <= 1'b0;
      trim_override  <= 1'b0;
      ffe_k          <= 3'd0;
      trim_code      <= 5'd16;
      half_period    <= 12'd256;
      settle_periods <= 4'd4;
      offset_table   <= 16'h0000;
      timeout        <= 20'hfffff;
    end else begin
      cal_start <= reg_write && reg_address == CTRL && reg_write_data[0];
      if (reg_write)
        case (reg_address)
          CTRL: begin
            idle          <= reg_write_data[1];
            half_rate     <= reg_write_data[2];
            trim_override <= reg_write_data[3];
          end
          FFE:  ffe_k     <= reg_write_data[2:0];
          TRIM: trim_code <= reg_write_data[4:0];
          CAL_CONFIG: begin
            half_period    <= written_half < SHORTEST_HALF ? SHORTEST_HALF : written_half;
            settle_periods <= reg_write_data[15:12] == 4'd0 ? 4'd1 : reg_write_data[15:12];
            offset_table   <= reg_write_data[31:16];
          end
          CAL_TIMEOUT: timeout <= reg_write_data[19:0];
          default: ;
        endcase
    end

  // read port, one word clock of latency
  always_comb
    case (reg_address)
      CTRL:        read_next = {28'd0, trim_override, half_rate, idle, 1'b0};
      FFE:         read_next = {29'd0, ffe_k};
      TRIM:        read_next = {27'd0, trim_code};
      CAL_CONFIG:  read_next = {offset_table, settle_periods, half_period};
      CAL_TIMEOUT: read_next = {12'd0, timeout};
      STATUS:      read_next = {5'd0, cmp_trim, trim, code1, code0, idle_state, cal_range, cal_timeout, cal_done, cal_busy};
      default:     read_next = 32'd0;
    endcase

  always_ff @(posedge clk_word)
    if (reset)
      reg_read_data <= 32'd0;
    else
      reg_read_data <= read_next;

endmodule
