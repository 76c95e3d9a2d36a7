`timescale 1ns/1ps

module ztc_trim_tb;

  localparam real PERIOD = 20.0;          // SCK at 50 MHz
  localparam real SKEW = 1.0;             // SCK at the second register of the chain
  localparam logic [6:0] NOMINAL = 7'd71;
  localparam int SEED = 20240517;
  localparam int RANDOM_WRITES = 300;
  localparam int RANDOM_CYCLES = 2000;

  logic rstn, sck, sdi, sld;
  logic sck_late;

  // single register
  logic       single_sdo;
  logic [6:0] single_trim;

  // chain of two, SDO of the first into SDI of the second
  logic       first_sdo, second_sdo;
  logic [6:0] first_trim, second_trim;

  ztc_trim single (.RSTN(rstn), .SCK(sck), .SDI(sdi), .SLD(sld), .SDO(single_sdo), .TRIM(single_trim));
  ztc_trim first  (.RSTN(rstn), .SCK(sck), .SDI(sdi), .SLD(sld), .SDO(first_sdo), .TRIM(first_trim));
  ztc_trim second (.RSTN(rstn), .SCK(sck_late), .SDI(first_sdo), .SLD(sld), .SDO(second_sdo), .TRIM(second_trim));

  assign #(SKEW) sck_late = sck;

  // REFERENCE MODEL
  // index 0 is the single register, 1 and 2 the chain
  logic [6:0] model_shift [3];
  logic [6:0] model_trim [3];
  logic       model_sdo [3];

  int failures = 0;
  int unknowns = 0;
  int seed = SEED;

  task automatic model_reset();
    for (int i = 0; i < 3; i++) begin
      model_shift[i] = '0;
      model_trim[i] = NOMINAL;
      model_sdo[i] = 1'b0;
    end
  endtask

  // the second register samples the first one's SDO from before this edge
  task automatic model_rise(input logic data, input logic load);
    logic [2:0] serial;
    serial = {model_sdo[1], data, data};
    for (int i = 2; i >= 0; i--)
      if (load)
        model_trim[i] = model_shift[i];
      else
        model_shift[i] = {model_shift[i][5:0], serial[i]};
  endtask

  task automatic model_fall();
    for (int i = 0; i < 3; i++)
      model_sdo[i] = model_shift[i][6];
  endtask

  // CHECKS
  function automatic logic [6:0] trim_of(input int i);
    case (i)
      0: return single_trim;
      1: return first_trim;
      default: return second_trim;
    endcase
  endfunction

  function automatic logic sdo_of(input int i);
    case (i)
      0: return single_sdo;
      1: return first_sdo;
      default: return second_sdo;
    endcase
  endfunction

  task automatic check(input string where);
    logic [7:0] seen;
    for (int i = 0; i < 3; i++) begin
      seen = {sdo_of(i), trim_of(i)};
      if (^seen === 1'bx) begin
        unknowns++;
        if (unknowns <= 10)
          $display("unknown at %0t (%s): register %0d TRIM=%b SDO=%b", $time, where, i, trim_of(i), sdo_of(i));
      end else if (trim_of(i) !== model_trim[i] || sdo_of(i) !== model_sdo[i]) begin
        failures++;
        if (failures <= 10)
          $display("mismatch at %0t (%s): register %0d TRIM=%0d SDO=%b, model TRIM=%0d SDO=%b",
                   $time, where, i, trim_of(i), sdo_of(i), model_trim[i], model_sdo[i]);
      end
    end
  endtask

  // STIMULUS
  // SDI and SLD change at the falling edge, and outputs are checked before each edge
  task automatic cycle(input logic data, input logic load);
    sdi = data;
    sld = load;
    #(PERIOD / 2 - 2);
    check("before rising edge");
    #2 sck = 1'b1;
    model_rise(data, load);
    #(PERIOD / 2 - 2);
    check("after rising edge");
    #2 sck = 1'b0;
    model_fall();
  endtask

  task automatic write_code(input logic [6:0] code);
    for (int bit_index = 6; bit_index >= 0; bit_index--)
      cycle(code[bit_index], 1'b0);
    cycle($urandom(seed) % 2, 1'b1);
  endtask

  task automatic write_chain(input logic [6:0] first_code, input logic [6:0] second_code);
    logic [13:0] stream;
    stream = {second_code, first_code};
    for (int bit_index = 13; bit_index >= 0; bit_index--)
      cycle(stream[bit_index], 1'b0);
    cycle(1'b0, 1'b1);
  endtask

  task automatic expect_codes(input logic [6:0] code, input logic [6:0] first_code, input logic [6:0] second_code);
    if (single_trim !== code || first_trim !== first_code || second_trim !== second_code) begin
      failures++;
      $display("write at %0t: TRIM %0d %0d %0d, written %0d %0d %0d",
               $time, single_trim, first_trim, second_trim, code, first_code, second_code);
    end
  endtask

  // asynchronous, half-way through a low phase of SCK
  task automatic pulse_reset();
    #3 rstn = 1'b0;
    model_reset();
    #1 check("in reset");
    #1 rstn = 1'b1;
    #1 check("after reset");
  endtask

  logic [6:0] corners [9] = '{7'd0, 7'd127, 7'd71, 7'd1, 7'd64, 7'h55, 7'h2a, 7'd70, 7'd72};

  initial begin
    logic [6:0] code, first_code, second_code;

    rstn = 1'b0;
    sck = 1'b0;
    sdi = 1'b0;
    sld = 1'b0;
    model_reset();
    #5 check("reset from time 0");
    if (single_trim !== NOMINAL) begin
      failures++;
      $display("reset code %b, expected %b", single_trim, NOMINAL);
    end
    #5 rstn = 1'b1;
    #10;

    // CORNER CODES
    foreach (corners[i]) begin
      write_code(corners[i]);
      expect_codes(corners[i], model_trim[1], model_trim[2]);
    end

    // RANDOM WRITES WITH READ-BACK
    // each write shifts the previous code out on SDO, which the model checks
    repeat (RANDOM_WRITES) begin
      code = $urandom(seed);
      write_code(code);
      expect_codes(code, model_trim[1], model_trim[2]);
    end

    // CHAIN OF TWO
    pulse_reset();
    foreach (corners[i]) begin
      write_chain(corners[i], corners[8 - i]);
      expect_codes(model_trim[0], corners[i], corners[8 - i]);
    end
    repeat (RANDOM_WRITES) begin
      first_code = $urandom(seed);
      second_code = $urandom(seed);
      write_chain(first_code, second_code);
      expect_codes(model_trim[0], first_code, second_code);
    end

    // RANDOM SDI, SLD AND RESET
    repeat (RANDOM_CYCLES) begin
      cycle($urandom(seed) % 2, ($urandom(seed) % 6) == 0);
      if (($urandom(seed) % 97) == 0)
        pulse_reset();
    end

    // RESET AFTER A WRITE
    write_code(7'd0);
    pulse_reset();
    if (single_trim !== NOMINAL) begin
      failures++;
      $display("reset after a write left TRIM at %0d", single_trim);
    end
    repeat (7) cycle(1'b0, 1'b0);

    $display("ztc_trim_tb failures = %0d", failures);
    $display("ztc_trim_tb unknowns = %0d", unknowns);
    $finish;
  end

endmodule
