// ig-taperloop row library: behavioural models
`timescale 1ns/1ps

module tl_lv_inv_1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS,
`endif
  input A,
  output Y
);
  assign Y = ~A;
endmodule

module tl_lv_inv_2 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS,
`endif
  input A,
  output Y
);
  assign Y = ~A;
endmodule

module tl_lv_inv_4 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS,
`endif
  input A,
  output Y
);
  assign Y = ~A;
endmodule

module tl_lv_buf_2 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS,
`endif
  input A,
  output Y
);
  assign Y = A;
endmodule

module tl_hv_inv_1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS,
`endif
  input A,
  output Y
);
  assign Y = ~A;
endmodule

module tl_hv_inv_2 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS,
`endif
  input A,
  output Y
);
  assign Y = ~A;
endmodule

module tl_hv_inv_4 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS,
`endif
  input A,
  output Y
);
  assign Y = ~A;
endmodule

module tl_hv_inv_8 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS,
`endif
  input A,
  output Y
);
  assign Y = ~A;
endmodule

module tl_hv_inv_16 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS,
`endif
  input A,
  output Y
);
  assign Y = ~A;
endmodule

module tl_hv_buf_4 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS,
`endif
  input A,
  output Y
);
  assign Y = A;
endmodule

module tl_lv_tiehi (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS,
`endif
  output Y
);
  assign Y = 1'b1;
endmodule

module tl_lv_tielo (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS,
`endif
  output Y
);
  assign Y = 1'b0;
endmodule

module tl_hv_tiehi (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS,
`endif
  output Y
);
  assign Y = 1'b1;
endmodule

module tl_hv_tielo (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS,
`endif
  output Y
);
  assign Y = 1'b0;
endmodule

module tl_tap (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS
`endif
);
endmodule

module tl_fill_1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS
`endif
);
endmodule

module tl_fill_2 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS
`endif
);
endmodule

module tl_fill_4 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS
`endif
);
endmodule

module tl_lv_decap_4 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS
`endif
);
endmodule

module tl_hv_decap_4 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS
`endif
);
endmodule

module tl_ls_up_cc (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS,
`endif
  input A,
  output Y
);
  assign Y = A;
endmodule

module tl_ls_up_cm (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS,
`endif
  input A,
  output Y
);
  assign Y = A;
endmodule

module tl_ls_up_iso (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS,
`endif
  input A,
  input EN,
  output Y
);
  assign Y = A & EN;
endmodule

module tl_ls_dn (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS,
`endif
  input A,
  output Y
);
  assign Y = A;
endmodule
