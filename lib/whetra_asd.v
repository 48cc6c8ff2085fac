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
    (A_T => Y_T) = (0.1223, 0.2233);
    (B_T => Y_T) = (0.1168, 0.1994);
    (A_F => Y_F) = (0.1077, 0.2890);
    (B_F => Y_F) = (0.1059, 0.2854);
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
    (A_T => Y_T) = (0.0998, 0.3079);
    (B_T => Y_T) = (0.0938, 0.2704);
    (A_F => Y_F) = (0.0849, 0.4317);
    (B_F => Y_F) = (0.0838, 0.4273);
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
    (A_T => Y_T) = (0.1265, 0.3439);
    (B_T => Y_T) = (0.1217, 0.2939);
    (C_T => Y_T) = (0.1169, 0.3590);
    (A_F => Y_F) = (0.1248, 0.2998);
    (B_F => Y_F) = (0.1218, 0.2960);
    (C_F => Y_F) = (0.1337, 0.2547);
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
    (A_T => Y_T) = (0.1008, 0.1937);
    (A_F => Y_F) = (0.1003, 0.1917);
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
    (A_T => Y_T) = (0.0936, 0.2031);
    (A_F => Y_F) = (0.0935, 0.2028);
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
    (A_T => Y) = (0.1000, 0.1910);
    (A_T => V) = (0.1067, 0.2863);
    (A_F => V) = (0.1043, 0.2822);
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
    (A_T => Y_T) = (0.1528, 0.4805);
    (B_T => Y_T) = (0.1560, 0.4955);
    (C_T => Y_T) = (0.1536, 0.4650);
    (A_F => Y_F) = (0.1531, 0.4813);
    (B_F => Y_F) = (0.1563, 0.4963);
    (C_F => Y_F) = (0.1539, 0.4659);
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
    (A_T => Y_T) = (0.2300, 0.6028);
    (A_F => Y_T) = (0.2233, 0.5727);
    (B_T => Y_T) = (0.2184, 0.5359);
    (B_F => Y_T) = (0.2266, 0.5641);
    (C_T => Y_T) = (0.1232, 0.2551);
    (C_F => Y_T) = (0.1314, 0.2839);
    (A_T => Y_F) = (0.2280, 0.5969);
    (A_F => Y_F) = (0.2213, 0.5667);
    (B_T => Y_F) = (0.2165, 0.5300);
    (B_F => Y_F) = (0.2246, 0.5582);
    (C_T => Y_F) = (0.1292, 0.2780);
    (C_F => Y_F) = (0.1211, 0.2499);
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
    (A_T => Y_T) = (0.1075, 0.2913);
    (B_T => Y_T) = (0.1056, 0.2877);
    (A_F => Y_F) = (0.1220, 0.2221);
    (B_F => Y_F) = (0.1163, 0.1981);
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
    (A_T => Y_T) = (0.1479, 0.1931);
    (RESET => Y_T) = (0.1453, 0.1188);
    (A_F => Y_F) = (0.1484, 0.1936);
    (RESET => Y_F) = (0.1465, 0.1196);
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
    (A_T => Y_T) = (0.1377, 0.1377);
    (RESET => Y_T) = (0.1285, 0.1573);
    (A_F => Y_F) = (0.1377, 0.1377);
    (RESET => Y_F) = (0.1288, 0.1575);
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
    (A => Y_T) = (0.1509, 0.1494);
    (RESET => Y_T) = (0.1220, 0.1809);
    (A => Y_F) = (0.1214, 0.1144);
    (RESET => Y_F) = (0.1198, 0.1802);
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
    (A_T => Y_T) = (0.1334, 0.3184);
    (A_F => Y_T) = (0.1267, 0.2888);
    (B_T => Y_T) = (0.1217, 0.2520);
    (B_F => Y_T) = (0.1298, 0.2800);
    (A_T => Y_F) = (0.1333, 0.3181);
    (A_F => Y_F) = (0.1267, 0.2883);
    (B_T => Y_F) = (0.1298, 0.2799);
    (B_F => Y_F) = (0.1216, 0.2514);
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
    (A_T => Y_T) = (0.1231, 0.3300);
    (B_T => Y_T) = (0.1209, 0.1209);
    (A_F => Y_F) = (0.1259, 0.1259);
    (B_T => Y_F) = (0.1275, 0.3529);
    (B_F => Y_F) = (0.1125, 0.3456);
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
    (A_T => Y_T) = (0.1453, 0.4856);
    (A_F => Y_T) = (0.1442, 0.4778);
    (B_T => Y_T) = (0.1345, 0.1345);
    (C_T => Y_T) = (0.1461, 0.1461);
    (A_F => Y_F) = (0.1247, 0.1247);
    (B_F => Y_F) = (0.1240, 0.1240);
    (C_F => Y_F) = (0.1296, 0.3921);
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
    (A_T => Y_T) = (0.1459, 0.5311);
    (A_F => Y_T) = (0.1702, 0.5259);
    (B_T => Y_T) = (0.1749, 0.1749);
    (C_T => Y_T) = (0.1682, 0.1682);
    (A_F => Y_F) = (0.1795, 0.1795);
    (B_T => Y_F) = (0.1743, 0.5364);
    (B_F => Y_F) = (0.1451, 0.5324);
    (C_F => Y_F) = (0.1728, 0.1728);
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
    (A_T => Y_T) = (0.2161, 0.6836);
    (A_F => Y_T) = (0.2126, 0.6710);
    (B_T => Y_T) = (0.2156, 0.6812);
    (B_F => Y_T) = (0.2148, 0.6690);
    (C_T => Y_T) = (0.1277, 0.1277);
    (C_F => Y_T) = (0.1300, 0.1300);
    (A_T => Y_F) = (0.2162, 0.2162);
    (A_F => Y_F) = (0.2126, 0.2126);
    (B_T => Y_F) = (0.2157, 0.2157);
    (B_F => Y_F) = (0.2149, 0.2149);
    (C_T => Y_F) = (0.1313, 0.3650);
    (C_F => Y_F) = (0.1296, 0.3606);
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
    (A_T => Y_T) = (0.1132, 0.3478);
    (A_F => Y_T) = (0.1240, 0.3429);
    (B_T => Y_T) = (0.1205, 0.1205);
    (A_F => Y_F) = (0.1139, 0.1139);
    (B_F => Y_F) = (0.1170, 0.3087);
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
    (A_T => Y_T) = (0.1524, 0.2710);
    (RESET => Y_T) = (0.1467, 0.1197);
    (A_F => Y_F) = (0.1506, 0.2673);
    (RESET => Y_F) = (0.1461, 0.1194);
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
    (RESET => Y_T) = (0.1248, 0.1524);
    (A_F => Y_F) = (0.1314, 0.1314);
    (RESET => Y_F) = (0.1250, 0.1526);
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
    (A_T => Y_T) = (0.1301, 0.3658);
    (A_F => Y_T) = (0.1270, 0.3549);
    (B_T => Y_T) = (0.1253, 0.1253);
    (B_F => Y_T) = (0.1290, 0.1290);
    (A_T => Y_F) = (0.1285, 0.1285);
    (A_F => Y_F) = (0.1247, 0.1247);
    (B_T => Y_F) = (0.1297, 0.3638);
    (B_F => Y_F) = (0.1264, 0.3527);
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
    (A_T => Y_T) = (0.1385, 0.1385);
    (B_T => Y_T) = (0.1287, 0.1287);
    (CLK => Y_T) = (0.1415, 0.2410);
    (A_F => Y_F) = (0.1207, 0.1207);
    (B_F => Y_F) = (0.1213, 0.1213);
    (CLK => Y_F) = (0.1301, 0.2501);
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
    (A_T => Y_T) = (0.1445, 0.1445);
    (A_F => Y_T) = (0.1453, 0.1453);
    (B_T => Y_T) = (0.1360, 0.1360);
    (B_F => Y_T) = (0.1354, 0.1354);
    (CLK => Y_T) = (0.1535, 0.2636);
    (A_T => Y_F) = (0.1439, 0.1439);
    (A_F => Y_F) = (0.1447, 0.1447);
    (B_T => Y_F) = (0.1347, 0.1347);
    (B_F => Y_F) = (0.1353, 0.1353);
    (CLK => Y_F) = (0.1529, 0.2624);
  endspecify
endmodule
`endcelldefine
