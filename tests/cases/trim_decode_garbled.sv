module tutla_trim_decode (
  input  logic [4:0] code,
  output logic [6:0] trim_fingers
  assign trim_fingers = code;
endmodule
