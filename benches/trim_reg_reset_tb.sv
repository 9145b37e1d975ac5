`timescale 1ns / 1ps

module trim_reg_reset_tb;

  localparam time PERIOD = 100ns;

  // the reset pin floats until it is driven, as at power-up
  logic sclk = 1'b0;
  logic sdi = 1'b0;
  logic sle = 1'b0;
  logic rst_n = 1'bx;
  logic sdo;
  logic gain;
  logic [4:0] trim;

  int power_up_unknowns;
  int reset_unknowns = 0;

  trim_reg dut (
      .sclk(sclk),
      .sdi(sdi),
      .sle(sle),
      .rst_n(rst_n),
      .sdo(sdo),
      .gain(gain),
      .trim(trim)
  );

  function automatic int unknown_bits();
    int count = 0;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (trim[bit_index] !== 1'b0 && trim[bit_index] !== 1'b1)
        count++;
    if (gain !== 1'b0 && gain !== 1'b1)
      count++;
    if (sdo !== 1'b0 && sdo !== 1'b1)
      count++;
    return count;
  endfunction

  function automatic void count_unknowns(input string step);
    int count = unknown_bits();
    if (count > 0)
      $display("%0d unknown output bits at %0t ns (%s): gain %b trim %b sdo %b", count, $time, step, gain, trim,
               sdo);
    reset_unknowns += count;
  endfunction

  task automatic clock(input bit data, input bit load);
    sdi = data;
    sle = load;
    #(PERIOD / 2) sclk = 1'b1;
    #(PERIOD / 4) count_unknowns(load ? "load edge" : "data edge");
    #(PERIOD / 4) sclk = 1'b0;
    sle = 1'b0;
  endtask

  // six data edges, gain first, then one load edge
  task automatic write(input int value);
    for (int bit_index = 5; bit_index >= 0; bit_index--)
      clock(value[bit_index], 1'b0);
    clock(1'b0, 1'b1);
  endtask

  initial begin
    #20 power_up_unknowns = unknown_bits();

    rst_n = 1'b0;
    #10 count_unknowns("reset asserted");
    #40 rst_n = 1'b1;
    #10 count_unknowns("reset released");

    // gain 0 trim 5, gain 1 trim 26, a load after one edge, gain 1 trim 31
    write(5);
    write(58);
    clock(1'b1, 1'b0);
    clock(1'b0, 1'b1);
    write(63);

    $display("power_up_unknowns = %0d", power_up_unknowns);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
