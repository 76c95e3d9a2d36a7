// Trim register with SDO launched on the rising edge of SCK, a case of the logic bench tests.
`timescale 1ns/1ps

module ztc_trim (
  input  logic       RSTN,
  input  logic       SCK,
  input  logic       SDI,
  input  logic       SLD,
  output logic       SDO,
  output logic [6:0] TRIM
);

  localparam logic [6:0] NOMINAL = 7'b1000111;  // code of the nominal resistor

  logic [6:0] shift;
  logic       launch;

  // SHIFT, MSB FIRST
  always_ff @(posedge SCK or negedge RSTN)
    if (!RSTN)
      shift <= '0;
    else if (!SLD)
      shift <= {shift[5:0], SDI};

  // LOAD
  always_ff @(posedge SCK or negedge RSTN)
    if (!RSTN)
      TRIM <= NOMINAL;
    else if (SLD)
      TRIM <= shift;

  always_ff @(posedge SCK or negedge RSTN)
    if (!RSTN)
      launch <= 1'b0;
    else
      launch <= shift[6];

  assign SDO = launch;

endmodule
