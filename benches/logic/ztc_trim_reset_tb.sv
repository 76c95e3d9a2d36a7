`timescale 1ns/1ps

module ztc_trim_reset_tb;

  localparam real PERIOD = 20.0;
  localparam logic [6:0] NOMINAL = 7'd71;

  logic       rstn, sck, sdi, sld;
  logic       sdo;
  logic [6:0] trim;

  int failures = 0;
  int unknowns = 0;

  ztc_trim dut (.RSTN(rstn), .SCK(sck), .SDI(sdi), .SLD(sld), .SDO(sdo), .TRIM(trim));

  // any X or Z on an output counts, whatever the inputs are
  task automatic check(input string where, input logic [6:0] code, input logic serial);
    if (^{sdo, trim} === 1'bx) begin
      unknowns++;
      $display("unknown at %0t (%s): TRIM=%b SDO=%b", $time, where, trim, sdo);
    end else if (trim !== code || sdo !== serial) begin
      failures++;
      $display("at %0t (%s): TRIM=%0d SDO=%b, expected %0d %b", $time, where, trim, sdo, code, serial);
    end
  endtask

  task automatic clock();
    #(PERIOD / 2) sck = 1'b1;
    #(PERIOD / 2) sck = 1'b0;
    #1;
  endtask

  initial begin
    // RESET FROM TIME 0, INPUTS UNKNOWN
    rstn = 1'b0;
    sck = 1'bx;
    sdi = 1'bx;
    sld = 1'bx;
    #1 check("reset, inputs unknown", NOMINAL, 1'b0);

    // CLOCK AND DATA MOVING IN RESET
    sck = 1'b0;
    repeat (8) begin
      sdi = 1'bx;
      sld = 1'b1;
      clock();
      check("clocked in reset", NOMINAL, 1'b0);
      sdi = 1'b1;
      sld = 1'bz;
      clock();
      check("clocked in reset", NOMINAL, 1'b0);
    end

    // RELEASE WITH SCK IDLE
    sdi = 1'b0;
    sld = 1'b0;
    #5 rstn = 1'b1;
    #20 check("released", NOMINAL, 1'b0);

    // CLEARED SHIFT REGISTER
    // loading without a shift moves the cleared shift register into TRIM
    sld = 1'b1;
    clock();
    check("load after reset", 7'd0, 1'b0);
    sld = 1'b0;

    // WRITE, THEN RESET WITH SCK HIGH
    sdi = 1'b1;
    repeat (7) clock();
    check("ones shifted", 7'd0, 1'b1);
    sld = 1'b1;
    #(PERIOD / 2) sck = 1'b1;
    #1 check("ones loaded", 7'd127, 1'b1);
    #2 rstn = 1'b0;
    #1 check("reset with SCK high", NOMINAL, 1'b0);
    #(PERIOD / 2) sck = 1'b0;
    #2 rstn = 1'b1;
    sld = 1'b0;
    sdi = 1'b0;
    repeat (7) begin
      clock();
      check("zeros after reset", NOMINAL, 1'b0);
    end

    $display("ztc_trim_reset_tb failures = %0d", failures);
    $display("ztc_trim_reset_tb unknowns = %0d", unknowns);
    $finish;
  end

endmodule
