`timescale 1ns/1ps
module ztc_trim (input RSTN, SCK, SDI, SLD, output SDO, output [6:0] TRIM)
  assign SDO = SDI
endmodule
