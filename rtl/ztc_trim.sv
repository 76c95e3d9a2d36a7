// Serial trim register of ztcbias: a seven-bit shift register and the load register that drives the trim switches.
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

  // The last bit leaves on the falling edge, so the next register in a chain,
  // clocked up to half a period late, still samples the old bit.
  always_ff @(negedge SCK or negedge RSTN)
    if (!RSTN)
      launch <= 1'b0;
    else
      launch <= shift[6];

  assign SDO = launch;

endmodule
