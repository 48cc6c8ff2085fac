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
    (A_T => Y_T) = (0.1219, 0.2222);
    (B_T => Y_T) = (0.1158, 0.1984);
    (A_F => Y_F) = (0.1068, 0.2885);
    (B_F => Y_F) = (0.1051, 0.2848);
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
    (A_T => Y_T) = (0.1261, 0.3436);
    (B_T => Y_T) = (0.1207, 0.2934);
    (C_T => Y_T) = (0.1161, 0.3579);
    (A_F => Y_F) = (0.1238, 0.2994);
    (B_F => Y_F) = (0.1208, 0.2955);
    (C_F => Y_F) = (0.1331, 0.2536);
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
    (A_T => Y_T) = (0.1001, 0.1927);
    (A_F => Y_F) = (0.0996, 0.1909);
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
    (A_T => Y_T) = (0.0927, 0.2020);
    (A_F => Y_F) = (0.0926, 0.2017);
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
    (A_T => Y) = (0.0993, 0.1902);
    (A_T => V) = (0.1061, 0.2856);
    (A_F => V) = (0.1036, 0.2815);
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
    (A_T => Y_T) = (0.1524, 0.4795);
    (B_T => Y_T) = (0.1557, 0.4952);
    (C_T => Y_T) = (0.1525, 0.4642);
    (A_F => Y_F) = (0.1526, 0.4803);
    (B_F => Y_F) = (0.1560, 0.4960);
    (C_F => Y_F) = (0.1528, 0.4652);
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
    (A_T => Y_T) = (0.2298, 0.6016);
    (A_F => Y_T) = (0.2231, 0.5724);
    (B_T => Y_T) = (0.2173, 0.5351);
    (B_F => Y_T) = (0.2254, 0.5628);
    (C_T => Y_T) = (0.1222, 0.2543);
    (C_F => Y_T) = (0.1302, 0.2826);
    (A_T => Y_F) = (0.2278, 0.5958);
    (A_F => Y_F) = (0.2212, 0.5664);
    (B_T => Y_F) = (0.2154, 0.5292);
    (B_F => Y_F) = (0.2235, 0.5569);
    (C_T => Y_F) = (0.1280, 0.2768);
    (C_F => Y_F) = (0.1201, 0.2490);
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
    (A_T => Y_T) = (0.1065, 0.2907);
    (B_T => Y_T) = (0.1048, 0.2870);
    (A_F => Y_F) = (0.1216, 0.2209);
    (B_F => Y_F) = (0.1153, 0.1971);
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
    (A_T => Y_T) = (0.1473, 0.1922);
    (RESET => Y_T) = (0.1447, 0.1184);
    (A_F => Y_F) = (0.1479, 0.1927);
    (RESET => Y_F) = (0.1461, 0.1192);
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
    (A_T => Y_T) = (0.1369, 0.1369);
    (RESET => Y_T) = (0.1280, 0.1571);
    (A_F => Y_F) = (0.1370, 0.1370);
    (RESET => Y_F) = (0.1283, 0.1573);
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
    (A => Y_T) = (0.1505, 0.1490);
    (RESET => Y_T) = (0.1214, 0.1806);
    (A => Y_F) = (0.1211, 0.1141);
    (RESET => Y_F) = (0.1193, 0.1798);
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
    (A_T => Y_T) = (0.1330, 0.3174);
    (A_F => Y_T) = (0.1264, 0.2882);
    (B_T => Y_T) = (0.1207, 0.2511);
    (B_F => Y_T) = (0.1287, 0.2788);
    (A_T => Y_F) = (0.1330, 0.3172);
    (A_F => Y_F) = (0.1263, 0.2876);
    (B_T => Y_F) = (0.1287, 0.2786);
    (B_F => Y_F) = (0.1206, 0.2505);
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
    (A_T => Y_T) = (0.1226, 0.3291);
    (B_T => Y_T) = (0.1201, 0.1201);
    (A_F => Y_F) = (0.1247, 0.1247);
    (B_T => Y_F) = (0.1269, 0.3520);
    (B_F => Y_F) = (0.1117, 0.3453);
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
    (A_T => Y_T) = (0.1446, 0.4847);
    (A_F => Y_T) = (0.1437, 0.4775);
    (B_T => Y_T) = (0.1333, 0.1333);
    (C_T => Y_T) = (0.1449, 0.1449);
    (A_F => Y_F) = (0.1239, 0.1239);
    (B_F => Y_F) = (0.1228, 0.1228);
    (C_F => Y_F) = (0.1288, 0.3918);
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
    (A_T => Y_T) = (0.1122, 0.3467);
    (A_F => Y_T) = (0.1234, 0.3426);
    (B_T => Y_T) = (0.1193, 0.1193);
    (A_F => Y_F) = (0.1128, 0.1128);
    (B_F => Y_F) = (0.1164, 0.3084);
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
    (A_T => Y_T) = (0.1517, 0.2702);
    (RESET => Y_T) = (0.1462, 0.1193);
    (A_F => Y_F) = (0.1499, 0.2665);
    (RESET => Y_F) = (0.1456, 0.1189);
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
    (A_T => Y_T) = (0.1307, 0.1307);
    (RESET => Y_T) = (0.1242, 0.1521);
    (A_F => Y_F) = (0.1308, 0.1308);
    (RESET => Y_F) = (0.1245, 0.1523);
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
    (A_T => Y_T) = (0.1295, 0.3648);
    (A_F => Y_T) = (0.1265, 0.3546);
    (B_T => Y_T) = (0.1245, 0.1245);
    (B_F => Y_T) = (0.1282, 0.1282);
    (A_T => Y_F) = (0.1278, 0.1278);
    (A_F => Y_F) = (0.1238, 0.1238);
    (B_T => Y_F) = (0.1291, 0.3628);
    (B_F => Y_F) = (0.1259, 0.3523);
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
    (A_T => Y_T) = (0.1379, 0.1379);
    (B_T => Y_T) = (0.1274, 0.1274);
    (CLK => Y_T) = (0.1411, 0.2399);
    (A_F => Y_F) = (0.1195, 0.1195);
    (B_F => Y_F) = (0.1200, 0.1200);
    (CLK => Y_F) = (0.1295, 0.2490);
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
    (A_T => Y_T) = (0.1440, 0.1440);
    (A_F => Y_T) = (0.1448, 0.1448);
    (B_T => Y_T) = (0.1347, 0.1347);
    (B_F => Y_T) = (0.1342, 0.1342);
    (CLK => Y_T) = (0.1529, 0.2625);
    (A_T => Y_F) = (0.1434, 0.1434);
    (A_F => Y_F) = (0.1441, 0.1441);
    (B_T => Y_F) = (0.1335, 0.1335);
    (B_F => Y_F) = (0.1341, 0.1341);
    (CLK => Y_F) = (0.1524, 0.2612);
  endspecify
endmodule
`endcelldefine
