// Whetra dual-rail ASD cells: behavioural models (asdlib.views.verilog).
// Specify delays: whetra_asd_typ_1p20V_25C tables at slew 0.12 ns, load 0.01 pF.
// Rails: 0 = {T,F}={0,1}, 1 = {1,0}, null = {0,0}; {1,1} gives x.
`timescale 1ns/1ps
`celldefine
module asdc_and2_1 (A_T, A_F, B_T, B_F, Y_T, Y_F);
  input A_T;
  input A_F;
  input B_T;
  input B_F;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  always @* begin
    case ({A_T, A_F, B_T, B_F})
      4'b0101: y = 2'b01;   // A=0 B=0
      4'b0110: y = 2'b01;   // A=0 B=1
      4'b0100: y = 2'b01;   // A=0 B=N
      4'b1001: y = 2'b01;   // A=1 B=0
      4'b1010: y = 2'b10;   // A=1 B=1
      4'b1000: y = 2'b00;   // A=1 B=N
      4'b0001: y = 2'b01;   // A=N B=0
      4'b0010: y = 2'b00;   // A=N B=1
      4'b0000: y = 2'b00;   // A=N B=N
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.1221, 0.2232);
    (B_T => Y_T) = (0.1165, 0.1992);
    (A_F => Y_F) = (0.1075, 0.2890);
    (B_F => Y_F) = (0.1058, 0.2856);
  endspecify
endmodule
`endcelldefine

`celldefine
module asdc_and2_2 (A_T, A_F, B_T, B_F, Y_T, Y_F);
  input A_T;
  input A_F;
  input B_T;
  input B_F;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  always @* begin
    case ({A_T, A_F, B_T, B_F})
      4'b0101: y = 2'b01;   // A=0 B=0
      4'b0110: y = 2'b01;   // A=0 B=1
      4'b0100: y = 2'b01;   // A=0 B=N
      4'b1001: y = 2'b01;   // A=1 B=0
      4'b1010: y = 2'b10;   // A=1 B=1
      4'b1000: y = 2'b00;   // A=1 B=N
      4'b0001: y = 2'b01;   // A=N B=0
      4'b0010: y = 2'b00;   // A=N B=1
      4'b0000: y = 2'b00;   // A=N B=N
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.0997, 0.3080);
    (B_T => Y_T) = (0.0936, 0.2704);
    (A_F => Y_F) = (0.0848, 0.4317);
    (B_F => Y_F) = (0.0837, 0.4280);
  endspecify
endmodule
`endcelldefine

`celldefine
module asdc_ao21_1 (A_T, A_F, B_T, B_F, C_T, C_F, Y_T, Y_F);
  input A_T;
  input A_F;
  input B_T;
  input B_F;
  input C_T;
  input C_F;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  always @* begin
    case ({A_T, A_F, B_T, B_F, C_T, C_F})
      6'b010101: y = 2'b01;   // A=0 B=0 C=0
      6'b010110: y = 2'b10;   // A=0 B=0 C=1
      6'b010100: y = 2'b00;   // A=0 B=0 C=N
      6'b011001: y = 2'b01;   // A=0 B=1 C=0
      6'b011010: y = 2'b10;   // A=0 B=1 C=1
      6'b011000: y = 2'b00;   // A=0 B=1 C=N
      6'b010001: y = 2'b01;   // A=0 B=N C=0
      6'b010010: y = 2'b10;   // A=0 B=N C=1
      6'b010000: y = 2'b00;   // A=0 B=N C=N
      6'b100101: y = 2'b01;   // A=1 B=0 C=0
      6'b100110: y = 2'b10;   // A=1 B=0 C=1
      6'b100100: y = 2'b00;   // A=1 B=0 C=N
      6'b101001: y = 2'b10;   // A=1 B=1 C=0
      6'b101010: y = 2'b10;   // A=1 B=1 C=1
      6'b101000: y = 2'b10;   // A=1 B=1 C=N
      6'b100001: y = 2'b00;   // A=1 B=N C=0
      6'b100010: y = 2'b10;   // A=1 B=N C=1
      6'b100000: y = 2'b00;   // A=1 B=N C=N
      6'b000101: y = 2'b01;   // A=N B=0 C=0
      6'b000110: y = 2'b10;   // A=N B=0 C=1
      6'b000100: y = 2'b00;   // A=N B=0 C=N
      6'b001001: y = 2'b00;   // A=N B=1 C=0
      6'b001010: y = 2'b10;   // A=N B=1 C=1
      6'b001000: y = 2'b00;   // A=N B=1 C=N
      6'b000001: y = 2'b00;   // A=N B=N C=0
      6'b000010: y = 2'b10;   // A=N B=N C=1
      6'b000000: y = 2'b00;   // A=N B=N C=N
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.1263, 0.3445);
    (B_T => Y_T) = (0.1215, 0.2944);
    (C_T => Y_T) = (0.1168, 0.3587);
    (A_F => Y_F) = (0.1245, 0.2999);
    (B_F => Y_F) = (0.1215, 0.2964);
    (C_F => Y_F) = (0.1335, 0.2546);
  endspecify
endmodule
`endcelldefine

`celldefine
module asdc_buf_1 (A_T, A_F, Y_T, Y_F);
  input A_T;
  input A_F;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  always @* begin
    case ({A_T, A_F})
      2'b01: y = 2'b01;   // A=0
      2'b10: y = 2'b10;   // A=1
      2'b00: y = 2'b00;   // A=N
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.1007, 0.1935);
    (A_F => Y_F) = (0.1002, 0.1915);
  endspecify
endmodule
`endcelldefine

`celldefine
module asdc_buf_2 (A_T, A_F, Y_T, Y_F);
  input A_T;
  input A_F;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  always @* begin
    case ({A_T, A_F})
      2'b01: y = 2'b01;   // A=0
      2'b10: y = 2'b10;   // A=1
      2'b00: y = 2'b00;   // A=N
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.0934, 0.2030);
    (A_F => Y_F) = (0.0934, 0.2028);
  endspecify
endmodule
`endcelldefine

`celldefine
module asdc_d2s_1 (A_T, A_F, Y, V);
  input A_T;
  input A_F;
  output Y;
  output V;
  reg [1:0] y;   // {Y, V}
  always @* begin
    case ({A_T, A_F})
      2'b01: y = 2'b01;   // A=0
      2'b10: y = 2'b11;   // A=1
      2'b00: y = 2'b00;   // A=N
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y = y[1];
  assign V = y[0];
  specify
    (A_T => Y) = (0.0999, 0.1908);
    (A_T => V) = (0.1066, 0.2861);
    (A_F => V) = (0.1042, 0.2824);
  endspecify
endmodule
`endcelldefine

`celldefine
module asdc_facarry_1 (A_T, A_F, B_T, B_F, C_T, C_F, Y_T, Y_F);
  input A_T;
  input A_F;
  input B_T;
  input B_F;
  input C_T;
  input C_F;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  always @* begin
    case ({A_T, A_F, B_T, B_F, C_T, C_F})
      6'b010101: y = 2'b01;   // A=0 B=0 C=0
      6'b010110: y = 2'b01;   // A=0 B=0 C=1
      6'b010100: y = 2'b01;   // A=0 B=0 C=N
      6'b011001: y = 2'b01;   // A=0 B=1 C=0
      6'b011010: y = 2'b10;   // A=0 B=1 C=1
      6'b011000: y = 2'b00;   // A=0 B=1 C=N
      6'b010001: y = 2'b01;   // A=0 B=N C=0
      6'b010010: y = 2'b00;   // A=0 B=N C=1
      6'b010000: y = 2'b00;   // A=0 B=N C=N
      6'b100101: y = 2'b01;   // A=1 B=0 C=0
      6'b100110: y = 2'b10;   // A=1 B=0 C=1
      6'b100100: y = 2'b00;   // A=1 B=0 C=N
      6'b101001: y = 2'b10;   // A=1 B=1 C=0
      6'b101010: y = 2'b10;   // A=1 B=1 C=1
      6'b101000: y = 2'b10;   // A=1 B=1 C=N
      6'b100001: y = 2'b00;   // A=1 B=N C=0
      6'b100010: y = 2'b10;   // A=1 B=N C=1
      6'b100000: y = 2'b00;   // A=1 B=N C=N
      6'b000101: y = 2'b01;   // A=N B=0 C=0
      6'b000110: y = 2'b00;   // A=N B=0 C=1
      6'b000100: y = 2'b00;   // A=N B=0 C=N
      6'b001001: y = 2'b00;   // A=N B=1 C=0
      6'b001010: y = 2'b10;   // A=N B=1 C=1
      6'b001000: y = 2'b00;   // A=N B=1 C=N
      6'b000001: y = 2'b00;   // A=N B=N C=0
      6'b000010: y = 2'b00;   // A=N B=N C=1
      6'b000000: y = 2'b00;   // A=N B=N C=N
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.1526, 0.4803);
    (B_T => Y_T) = (0.1558, 0.4961);
    (C_T => Y_T) = (0.1533, 0.4654);
    (A_F => Y_F) = (0.1529, 0.4812);
    (B_F => Y_F) = (0.1561, 0.4969);
    (C_F => Y_F) = (0.1536, 0.4663);
  endspecify
endmodule
`endcelldefine

`celldefine
module asdc_fasum_1 (A_T, A_F, B_T, B_F, C_T, C_F, Y_T, Y_F);
  input A_T;
  input A_F;
  input B_T;
  input B_F;
  input C_T;
  input C_F;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  always @* begin
    case ({A_T, A_F, B_T, B_F, C_T, C_F})
      6'b010101: y = 2'b01;   // A=0 B=0 C=0
      6'b010110: y = 2'b10;   // A=0 B=0 C=1
      6'b010100: y = 2'b00;   // A=0 B=0 C=N
      6'b011001: y = 2'b10;   // A=0 B=1 C=0
      6'b011010: y = 2'b01;   // A=0 B=1 C=1
      6'b011000: y = 2'b00;   // A=0 B=1 C=N
      6'b010001: y = 2'b00;   // A=0 B=N C=0
      6'b010010: y = 2'b00;   // A=0 B=N C=1
      6'b010000: y = 2'b00;   // A=0 B=N C=N
      6'b100101: y = 2'b10;   // A=1 B=0 C=0
      6'b100110: y = 2'b01;   // A=1 B=0 C=1
      6'b100100: y = 2'b00;   // A=1 B=0 C=N
      6'b101001: y = 2'b01;   // A=1 B=1 C=0
      6'b101010: y = 2'b10;   // A=1 B=1 C=1
      6'b101000: y = 2'b00;   // A=1 B=1 C=N
      6'b100001: y = 2'b00;   // A=1 B=N C=0
      6'b100010: y = 2'b00;   // A=1 B=N C=1
      6'b100000: y = 2'b00;   // A=1 B=N C=N
      6'b000101: y = 2'b00;   // A=N B=0 C=0
      6'b000110: y = 2'b00;   // A=N B=0 C=1
      6'b000100: y = 2'b00;   // A=N B=0 C=N
      6'b001001: y = 2'b00;   // A=N B=1 C=0
      6'b001010: y = 2'b00;   // A=N B=1 C=1
      6'b001000: y = 2'b00;   // A=N B=1 C=N
      6'b000001: y = 2'b00;   // A=N B=N C=0
      6'b000010: y = 2'b00;   // A=N B=N C=1
      6'b000000: y = 2'b00;   // A=N B=N C=N
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.2297, 0.6019);
    (A_F => Y_T) = (0.2230, 0.5725);
    (B_T => Y_T) = (0.2180, 0.5354);
    (B_F => Y_T) = (0.2261, 0.5631);
    (C_T => Y_T) = (0.1230, 0.2552);
    (C_F => Y_T) = (0.1311, 0.2836);
    (A_T => Y_F) = (0.2277, 0.5960);
    (A_F => Y_F) = (0.2210, 0.5666);
    (B_T => Y_F) = (0.2161, 0.5295);
    (B_F => Y_F) = (0.2241, 0.5573);
    (C_T => Y_F) = (0.1289, 0.2777);
    (C_F => Y_F) = (0.1208, 0.2500);
  endspecify
endmodule
`endcelldefine

`celldefine
module asdc_or2_1 (A_T, A_F, B_T, B_F, Y_T, Y_F);
  input A_T;
  input A_F;
  input B_T;
  input B_F;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  always @* begin
    case ({A_T, A_F, B_T, B_F})
      4'b0101: y = 2'b01;   // A=0 B=0
      4'b0110: y = 2'b10;   // A=0 B=1
      4'b0100: y = 2'b00;   // A=0 B=N
      4'b1001: y = 2'b10;   // A=1 B=0
      4'b1010: y = 2'b10;   // A=1 B=1
      4'b1000: y = 2'b10;   // A=1 B=N
      4'b0001: y = 2'b00;   // A=N B=0
      4'b0010: y = 2'b10;   // A=N B=1
      4'b0000: y = 2'b00;   // A=N B=N
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.1073, 0.2913);
    (B_T => Y_T) = (0.1055, 0.2879);
    (A_F => Y_F) = (0.1218, 0.2219);
    (B_F => Y_F) = (0.1160, 0.1979);
  endspecify
endmodule
`endcelldefine

`celldefine
module asdc_rcell_1 (A_T, A_F, RESET, Y_T, Y_F);
  input A_T;
  input A_F;
  input RESET;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  always @* begin
    case ({A_T, A_F, RESET})
      3'b010: y = 2'b01;   // A=0 RESET=0
      3'b100: y = 2'b10;   // A=1 RESET=0
      3'b000: y = 2'b00;   // A=N RESET=0
      3'b011: y = 2'b00;   // A=0 RESET=1
      3'b101: y = 2'b00;   // A=1 RESET=1
      3'b001: y = 2'b00;   // A=N RESET=1
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.1479, 0.1930);
    (RESET => Y_T) = (0.1450, 0.1189);
    (A_F => Y_F) = (0.1485, 0.1934);
    (RESET => Y_F) = (0.1462, 0.1197);
  endspecify
endmodule
`endcelldefine

`celldefine
module asdc_rreg_1 (A_T, A_F, RESET, Y_T, Y_F);
  input A_T;
  input A_F;
  input RESET;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  initial y = 2'bxx;
  always @(A_T or A_F or RESET) begin
    if (RESET === 1'b1) y = 2'b00;                      // RESET: null
    else if (RESET !== 1'b0) y = 2'bxx;
    else case ({A_T, A_F})
      2'b10: y = 2'b10;                                  // set to 1
      2'b01: y = 2'b01;                                  // set to 0
      2'b00: y = y;                                      // null input: hold
      default: y = 2'bxx;                                // {1,1} or unknown
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.1375, 0.1375);
    (RESET => Y_T) = (0.1282, 0.1576);
    (A_F => Y_F) = (0.1376, 0.1376);
    (RESET => Y_F) = (0.1284, 0.1578);
  endspecify
endmodule
`endcelldefine

`celldefine
module asdc_s2d_1 (A, RESET, Y_T, Y_F);
  input A;
  input RESET;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  always @* begin
    case ({A, RESET})
      2'b00: y = 2'b01;   // A=0 RESET=0
      2'b10: y = 2'b10;   // A=1 RESET=0
      2'b01: y = 2'b00;   // A=0 RESET=1
      2'b11: y = 2'b00;   // A=1 RESET=1
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A => Y_T) = (0.1508, 0.1493);
    (RESET => Y_T) = (0.1217, 0.1812);
    (A => Y_F) = (0.1214, 0.1145);
    (RESET => Y_F) = (0.1195, 0.1805);
  endspecify
endmodule
`endcelldefine

`celldefine
module asdc_xor2_1 (A_T, A_F, B_T, B_F, Y_T, Y_F);
  input A_T;
  input A_F;
  input B_T;
  input B_F;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  always @* begin
    case ({A_T, A_F, B_T, B_F})
      4'b0101: y = 2'b01;   // A=0 B=0
      4'b0110: y = 2'b10;   // A=0 B=1
      4'b0100: y = 2'b00;   // A=0 B=N
      4'b1001: y = 2'b10;   // A=1 B=0
      4'b1010: y = 2'b01;   // A=1 B=1
      4'b1000: y = 2'b00;   // A=1 B=N
      4'b0001: y = 2'b00;   // A=N B=0
      4'b0010: y = 2'b00;   // A=N B=1
      4'b0000: y = 2'b00;   // A=N B=N
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.1332, 0.3183);
    (A_F => Y_T) = (0.1265, 0.2891);
    (B_T => Y_T) = (0.1215, 0.2521);
    (B_F => Y_T) = (0.1295, 0.2796);
    (A_T => Y_F) = (0.1331, 0.3182);
    (A_F => Y_F) = (0.1264, 0.2885);
    (B_T => Y_F) = (0.1296, 0.2795);
    (B_F => Y_F) = (0.1214, 0.2515);
  endspecify
endmodule
`endcelldefine

`celldefine
module asdd_and2_1 (A_T, A_F, B_T, B_F, Y_T, Y_F);
  input A_T;
  input A_F;
  input B_T;
  input B_F;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  initial y = {2{1'bx}};
  always @(A_T or A_F or B_T or B_F) begin
    case ({A_T, A_F, B_T, B_F})
      4'b0101: y = {y[1], 1'b1};   // A=0 B=0
      4'b0110: y = {y[1], 1'b1};   // A=0 B=1
      4'b0100: y = {y[1], 1'b0};   // A=0 B=N
      4'b1001: y = {y[1], 1'b1};   // A=1 B=0
      4'b1010: y = {1'b1, y[0]};   // A=1 B=1
      4'b1000: y = {y[1], 1'b0};   // A=1 B=N
      4'b0001: y = {1'b0, 1'b1};   // A=N B=0
      4'b0010: y = {1'b0, y[0]};   // A=N B=1
      4'b0000: y = {1'b0, 1'b0};   // A=N B=N
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.1229, 0.3299);
    (B_T => Y_T) = (0.1207, 0.1207);
    (A_F => Y_F) = (0.1256, 0.1256);
    (B_T => Y_F) = (0.1273, 0.3526);
    (B_F => Y_F) = (0.1123, 0.3462);
  endspecify
endmodule
`endcelldefine

`celldefine
module asdd_ao21_1 (A_T, A_F, B_T, B_F, C_T, C_F, Y_T, Y_F);
  input A_T;
  input A_F;
  input B_T;
  input B_F;
  input C_T;
  input C_F;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  initial y = {2{1'bx}};
  always @(A_T or A_F or B_T or B_F or C_T or C_F) begin
    case ({A_T, A_F, B_T, B_F, C_T, C_F})
      6'b010101: y = {y[1], 1'b1};   // A=0 B=0 C=0
      6'b010110: y = {1'b1, y[0]};   // A=0 B=0 C=1
      6'b010100: y = {y[1], 1'b0};   // A=0 B=0 C=N
      6'b011001: y = {y[1], 1'b1};   // A=0 B=1 C=0
      6'b011010: y = {1'b1, y[0]};   // A=0 B=1 C=1
      6'b011000: y = {y[1], 1'b0};   // A=0 B=1 C=N
      6'b010001: y = {y[1], 1'b1};   // A=0 B=N C=0
      6'b010010: y = {1'b1, y[0]};   // A=0 B=N C=1
      6'b010000: y = {y[1], 1'b0};   // A=0 B=N C=N
      6'b100101: y = {y[1], 1'b1};   // A=1 B=0 C=0
      6'b100110: y = {1'b1, y[0]};   // A=1 B=0 C=1
      6'b100100: y = {y[1], 1'b0};   // A=1 B=0 C=N
      6'b101001: y = {1'b1, y[0]};   // A=1 B=1 C=0
      6'b101010: y = {1'b1, y[0]};   // A=1 B=1 C=1
      6'b101000: y = {1'b1, 1'b0};   // A=1 B=1 C=N
      6'b100001: y = {y[1], y[0]};   // A=1 B=N C=0
      6'b100010: y = {1'b1, y[0]};   // A=1 B=N C=1
      6'b100000: y = {y[1], 1'b0};   // A=1 B=N C=N
      6'b000101: y = {1'b0, 1'b1};   // A=N B=0 C=0
      6'b000110: y = {1'b0, y[0]};   // A=N B=0 C=1
      6'b000100: y = {1'b0, 1'b0};   // A=N B=0 C=N
      6'b001001: y = {1'b0, y[0]};   // A=N B=1 C=0
      6'b001010: y = {1'b0, y[0]};   // A=N B=1 C=1
      6'b001000: y = {1'b0, 1'b0};   // A=N B=1 C=N
      6'b000001: y = {1'b0, y[0]};   // A=N B=N C=0
      6'b000010: y = {1'b0, y[0]};   // A=N B=N C=1
      6'b000000: y = {1'b0, 1'b0};   // A=N B=N C=N
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.1451, 0.4855);
    (A_F => Y_T) = (0.1441, 0.4784);
    (B_T => Y_T) = (0.1342, 0.1342);
    (C_T => Y_T) = (0.1458, 0.1458);
    (A_F => Y_F) = (0.1244, 0.1244);
    (B_F => Y_F) = (0.1237, 0.1237);
    (C_F => Y_F) = (0.1293, 0.3927);
  endspecify
endmodule
`endcelldefine

`celldefine
module asdd_facarry_1 (A_T, A_F, B_T, B_F, C_T, C_F, Y_T, Y_F);
  input A_T;
  input A_F;
  input B_T;
  input B_F;
  input C_T;
  input C_F;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  initial y = {2{1'bx}};
  always @(A_T or A_F or B_T or B_F or C_T or C_F) begin
    case ({A_T, A_F, B_T, B_F, C_T, C_F})
      6'b010101: y = {y[1], 1'b1};   // A=0 B=0 C=0
      6'b010110: y = {y[1], 1'b1};   // A=0 B=0 C=1
      6'b010100: y = {y[1], 1'b1};   // A=0 B=0 C=N
      6'b011001: y = {y[1], 1'b1};   // A=0 B=1 C=0
      6'b011010: y = {1'b1, y[0]};   // A=0 B=1 C=1
      6'b011000: y = {y[1], y[0]};   // A=0 B=1 C=N
      6'b010001: y = {y[1], 1'b0};   // A=0 B=N C=0
      6'b010010: y = {y[1], 1'b0};   // A=0 B=N C=1
      6'b010000: y = {y[1], 1'b0};   // A=0 B=N C=N
      6'b100101: y = {y[1], 1'b1};   // A=1 B=0 C=0
      6'b100110: y = {1'b1, y[0]};   // A=1 B=0 C=1
      6'b100100: y = {y[1], y[0]};   // A=1 B=0 C=N
      6'b101001: y = {1'b1, y[0]};   // A=1 B=1 C=0
      6'b101010: y = {1'b1, y[0]};   // A=1 B=1 C=1
      6'b101000: y = {1'b1, y[0]};   // A=1 B=1 C=N
      6'b100001: y = {y[1], 1'b0};   // A=1 B=N C=0
      6'b100010: y = {1'b1, 1'b0};   // A=1 B=N C=1
      6'b100000: y = {y[1], 1'b0};   // A=1 B=N C=N
      6'b000101: y = {1'b0, 1'b1};   // A=N B=0 C=0
      6'b000110: y = {1'b0, y[0]};   // A=N B=0 C=1
      6'b000100: y = {1'b0, y[0]};   // A=N B=0 C=N
      6'b001001: y = {1'b0, y[0]};   // A=N B=1 C=0
      6'b001010: y = {1'b0, y[0]};   // A=N B=1 C=1
      6'b001000: y = {1'b0, y[0]};   // A=N B=1 C=N
      6'b000001: y = {1'b0, 1'b0};   // A=N B=N C=0
      6'b000010: y = {1'b0, 1'b0};   // A=N B=N C=1
      6'b000000: y = {1'b0, 1'b0};   // A=N B=N C=N
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.1456, 0.5310);
    (A_F => Y_T) = (0.1699, 0.5265);
    (B_T => Y_T) = (0.1746, 0.1746);
    (C_T => Y_T) = (0.1679, 0.1679);
    (A_F => Y_F) = (0.1793, 0.1793);
    (B_T => Y_F) = (0.1741, 0.5364);
    (B_F => Y_F) = (0.1449, 0.5330);
    (C_F => Y_F) = (0.1725, 0.1725);
  endspecify
endmodule
`endcelldefine

`celldefine
module asdd_fasum_1 (A_T, A_F, B_T, B_F, C_T, C_F, Y_T, Y_F);
  input A_T;
  input A_F;
  input B_T;
  input B_F;
  input C_T;
  input C_F;
  output Y_T;
  output Y_F;
  reg [1:0] w;   // {W_T, W_F}, inside the cell
  initial w = 2'bxx;
  reg [1:0] y;   // {Y_T, Y_F}
  initial y = {2{1'bx}};
  always @(A_T or A_F or B_T or B_F or C_T or C_F) begin
    case ({A_T, A_F, B_T, B_F})
      4'b0101: w = {w[1], 1'b1};   // A=0 B=0
      4'b0110: w = {1'b1, w[0]};   // A=0 B=1
      4'b0100: w = {w[1], 1'b0};   // A=0 B=N
      4'b1001: w = {1'b1, w[0]};   // A=1 B=0
      4'b1010: w = {w[1], 1'b1};   // A=1 B=1
      4'b1000: w = {w[1], 1'b0};   // A=1 B=N
      4'b0001: w = {1'b0, w[0]};   // A=N B=0
      4'b0010: w = {1'b0, w[0]};   // A=N B=1
      4'b0000: w = {1'b0, 1'b0};   // A=N B=N
      default: w = {2{1'bx}};   // a {1,1} or unknown input
    endcase
    case ({w[1], w[0], C_T, C_F})
      4'b0101: y = {y[1], 1'b1};   // W=0 C=0
      4'b0110: y = {1'b1, y[0]};   // W=0 C=1
      4'b0100: y = {y[1], 1'b0};   // W=0 C=N
      4'b1001: y = {1'b1, y[0]};   // W=1 C=0
      4'b1010: y = {y[1], 1'b1};   // W=1 C=1
      4'b1000: y = {y[1], 1'b0};   // W=1 C=N
      4'b0001: y = {1'b0, y[0]};   // W=N C=0
      4'b0010: y = {1'b0, y[0]};   // W=N C=1
      4'b0000: y = {1'b0, 1'b0};   // W=N C=N
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.2157, 0.6832);
    (A_F => Y_T) = (0.2121, 0.6714);
    (B_T => Y_T) = (0.2152, 0.6806);
    (B_F => Y_T) = (0.2144, 0.6690);
    (C_T => Y_T) = (0.1275, 0.1275);
    (C_F => Y_T) = (0.1298, 0.1298);
    (A_T => Y_F) = (0.2158, 0.2158);
    (A_F => Y_F) = (0.2122, 0.2122);
    (B_T => Y_F) = (0.2153, 0.2153);
    (B_F => Y_F) = (0.2145, 0.2145);
    (C_T => Y_F) = (0.1311, 0.3649);
    (C_F => Y_F) = (0.1294, 0.3612);
  endspecify
endmodule
`endcelldefine

`celldefine
module asdd_or2_1 (A_T, A_F, B_T, B_F, Y_T, Y_F);
  input A_T;
  input A_F;
  input B_T;
  input B_F;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  initial y = {2{1'bx}};
  always @(A_T or A_F or B_T or B_F) begin
    case ({A_T, A_F, B_T, B_F})
      4'b0101: y = {y[1], 1'b1};   // A=0 B=0
      4'b0110: y = {1'b1, y[0]};   // A=0 B=1
      4'b0100: y = {y[1], 1'b0};   // A=0 B=N
      4'b1001: y = {1'b1, y[0]};   // A=1 B=0
      4'b1010: y = {1'b1, y[0]};   // A=1 B=1
      4'b1000: y = {1'b1, 1'b0};   // A=1 B=N
      4'b0001: y = {1'b0, y[0]};   // A=N B=0
      4'b0010: y = {1'b0, y[0]};   // A=N B=1
      4'b0000: y = {1'b0, 1'b0};   // A=N B=N
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.1129, 0.3475);
    (A_F => Y_T) = (0.1238, 0.3435);
    (B_T => Y_T) = (0.1202, 0.1202);
    (A_F => Y_F) = (0.1136, 0.1136);
    (B_F => Y_F) = (0.1168, 0.3092);
  endspecify
endmodule
`endcelldefine

`celldefine
module asdd_rcell_1 (A_T, A_F, RESET, Y_T, Y_F);
  input A_T;
  input A_F;
  input RESET;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  initial y = {2{1'bx}};
  always @(A_T or A_F or RESET) begin
    case ({A_T, A_F, RESET})
      3'b010: y = {y[1], 1'b1};   // A=0 RESET=0
      3'b100: y = {1'b1, y[0]};   // A=1 RESET=0
      3'b000: y = {1'b0, 1'b0};   // A=N RESET=0
      3'b011: y = {1'b0, 1'b0};   // A=0 RESET=1
      3'b101: y = {1'b0, 1'b0};   // A=1 RESET=1
      3'b001: y = {1'b0, 1'b0};   // A=N RESET=1
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.1523, 0.2707);
    (RESET => Y_T) = (0.1464, 0.1198);
    (A_F => Y_F) = (0.1505, 0.2673);
    (RESET => Y_F) = (0.1458, 0.1194);
  endspecify
endmodule
`endcelldefine

`celldefine
module asdd_rreg_1 (A_T, A_F, RESET, Y_T, Y_F);
  input A_T;
  input A_F;
  input RESET;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  initial y = 2'bxx;
  always @(A_T or A_F or RESET) begin
    if (RESET === 1'b1) y = 2'b00;                      // RESET: null
    else if (RESET !== 1'b0) y = 2'bxx;
    else case ({A_T, A_F})
      2'b10: y = 2'b10;                                  // set to 1
      2'b01: y = 2'b01;                                  // set to 0
      2'b00: y = y;                                      // null input: hold
      default: y = 2'bxx;                                // {1,1} or unknown
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.1314, 0.1314);
    (RESET => Y_T) = (0.1244, 0.1526);
    (A_F => Y_F) = (0.1315, 0.1315);
    (RESET => Y_F) = (0.1247, 0.1529);
  endspecify
endmodule
`endcelldefine

`celldefine
module asdd_xor2_1 (A_T, A_F, B_T, B_F, Y_T, Y_F);
  input A_T;
  input A_F;
  input B_T;
  input B_F;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  initial y = {2{1'bx}};
  always @(A_T or A_F or B_T or B_F) begin
    case ({A_T, A_F, B_T, B_F})
      4'b0101: y = {y[1], 1'b1};   // A=0 B=0
      4'b0110: y = {1'b1, y[0]};   // A=0 B=1
      4'b0100: y = {y[1], 1'b0};   // A=0 B=N
      4'b1001: y = {1'b1, y[0]};   // A=1 B=0
      4'b1010: y = {y[1], 1'b1};   // A=1 B=1
      4'b1000: y = {y[1], 1'b0};   // A=1 B=N
      4'b0001: y = {1'b0, y[0]};   // A=N B=0
      4'b0010: y = {1'b0, y[0]};   // A=N B=1
      4'b0000: y = {1'b0, 1'b0};   // A=N B=N
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.1299, 0.3656);
    (A_F => Y_T) = (0.1268, 0.3555);
    (B_T => Y_T) = (0.1251, 0.1251);
    (B_F => Y_T) = (0.1288, 0.1288);
    (A_T => Y_F) = (0.1283, 0.1283);
    (A_F => Y_F) = (0.1245, 0.1245);
    (B_T => Y_F) = (0.1295, 0.3636);
    (B_F => Y_F) = (0.1262, 0.3533);
  endspecify
endmodule
`endcelldefine

`celldefine
module dcvs_and2_1 (A_T, A_F, B_T, B_F, CLK, Y_T, Y_F);
  input A_T;
  input A_F;
  input B_T;
  input B_F;
  input CLK;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  initial y = {2{1'bx}};
  always @(A_T or A_F or B_T or B_F or CLK) begin
    case ({A_T, A_F, B_T, B_F, CLK})
      5'b01011: y = {y[1], 1'b1};   // A=0 B=0 CLK=1
      5'b01101: y = {y[1], 1'b1};   // A=0 B=1 CLK=1
      5'b01001: y = {y[1], 1'b1};   // A=0 B=N CLK=1
      5'b10011: y = {y[1], 1'b1};   // A=1 B=0 CLK=1
      5'b10101: y = {1'b1, y[0]};   // A=1 B=1 CLK=1
      5'b10001: y = {y[1], y[0]};   // A=1 B=N CLK=1
      5'b00011: y = {y[1], 1'b1};   // A=N B=0 CLK=1
      5'b00101: y = {y[1], y[0]};   // A=N B=1 CLK=1
      5'b00001: y = {y[1], y[0]};   // A=N B=N CLK=1
      5'b01010: y = {1'b0, 1'b0};   // A=0 B=0 CLK=0
      5'b01100: y = {1'b0, 1'b0};   // A=0 B=1 CLK=0
      5'b01000: y = {1'b0, 1'b0};   // A=0 B=N CLK=0
      5'b10010: y = {1'b0, 1'b0};   // A=1 B=0 CLK=0
      5'b10100: y = {1'b0, 1'b0};   // A=1 B=1 CLK=0
      5'b10000: y = {1'b0, 1'b0};   // A=1 B=N CLK=0
      5'b00010: y = {1'b0, 1'b0};   // A=N B=0 CLK=0
      5'b00100: y = {1'b0, 1'b0};   // A=N B=1 CLK=0
      5'b00000: y = {1'b0, 1'b0};   // A=N B=N CLK=0
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.1382, 0.1382);
    (B_T => Y_T) = (0.1284, 0.1284);
    (CLK => Y_T) = (0.1413, 0.2409);
    (A_F => Y_F) = (0.1204, 0.1204);
    (B_F => Y_F) = (0.1210, 0.1210);
    (CLK => Y_F) = (0.1298, 0.2500);
  endspecify
endmodule
`endcelldefine

`celldefine
module dcvs_xor2_1 (A_T, A_F, B_T, B_F, CLK, Y_T, Y_F);
  input A_T;
  input A_F;
  input B_T;
  input B_F;
  input CLK;
  output Y_T;
  output Y_F;
  reg [1:0] y;   // {Y_T, Y_F}
  initial y = {2{1'bx}};
  always @(A_T or A_F or B_T or B_F or CLK) begin
    case ({A_T, A_F, B_T, B_F, CLK})
      5'b01011: y = {y[1], 1'b1};   // A=0 B=0 CLK=1
      5'b01101: y = {1'b1, y[0]};   // A=0 B=1 CLK=1
      5'b01001: y = {y[1], y[0]};   // A=0 B=N CLK=1
      5'b10011: y = {1'b1, y[0]};   // A=1 B=0 CLK=1
      5'b10101: y = {y[1], 1'b1};   // A=1 B=1 CLK=1
      5'b10001: y = {y[1], y[0]};   // A=1 B=N CLK=1
      5'b00011: y = {y[1], y[0]};   // A=N B=0 CLK=1
      5'b00101: y = {y[1], y[0]};   // A=N B=1 CLK=1
      5'b00001: y = {y[1], y[0]};   // A=N B=N CLK=1
      5'b01010: y = {1'b0, 1'b0};   // A=0 B=0 CLK=0
      5'b01100: y = {1'b0, 1'b0};   // A=0 B=1 CLK=0
      5'b01000: y = {1'b0, 1'b0};   // A=0 B=N CLK=0
      5'b10010: y = {1'b0, 1'b0};   // A=1 B=0 CLK=0
      5'b10100: y = {1'b0, 1'b0};   // A=1 B=1 CLK=0
      5'b10000: y = {1'b0, 1'b0};   // A=1 B=N CLK=0
      5'b00010: y = {1'b0, 1'b0};   // A=N B=0 CLK=0
      5'b00100: y = {1'b0, 1'b0};   // A=N B=1 CLK=0
      5'b00000: y = {1'b0, 1'b0};   // A=N B=N CLK=0
      default: y = {2{1'bx}};   // a {1,1} or unknown input
    endcase
  end
  assign Y_T = y[1];
  assign Y_F = y[0];
  specify
    (A_T => Y_T) = (0.1443, 0.1443);
    (A_F => Y_T) = (0.1451, 0.1451);
    (B_T => Y_T) = (0.1357, 0.1357);
    (B_F => Y_T) = (0.1351, 0.1351);
    (CLK => Y_T) = (0.1532, 0.2636);
    (A_T => Y_F) = (0.1437, 0.1437);
    (A_F => Y_F) = (0.1445, 0.1445);
    (B_T => Y_F) = (0.1344, 0.1344);
    (B_F => Y_F) = (0.1350, 0.1350);
    (CLK => Y_F) = (0.1527, 0.2623);
  endspecify
endmodule
`endcelldefine
