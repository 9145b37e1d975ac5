`timescale 1ns / 1ps

module trim_reg_reset_tb;

  localparam time PERIOD = 100ns;
  localparam time CAL_PERIOD = 115ns;
  localparam int OUTPUT_BITS = 13;
  localparam int SEARCH_CYCLES = 260;

  // the reset pin, the tester's search pins and the comparator float until they are driven, as at power-up
  logic sclk = 1'b0;
  logic sdi = 1'b0;
  logic sle = 1'b0;
  logic rst_n = 1'bx;
  logic cal = 1'bx;
  logic cal_clk = 1'b0;
  logic rst = 1'bx;
  logic decision = 1'bx;
  logic sdo;
  logic gain;
  logic [4:0] trim;
  logic cal_done;
  logic cal_on;
  logic plate_on;
  logic plate_dir;
  logic zero;
  logic strobe;

  int power_up_unknowns;
  int reset_unknowns = 0;

  trim_reg dut (
      .sclk(sclk),
      .sdi(sdi),
      .sle(sle),
      .rst_n(rst_n),
      .cal(cal),
      .cal_clk(cal_clk),
      .rst(rst),
      .decision(decision),
      .sdo(sdo),
      .gain(gain),
      .trim(trim),
      .cal_done(cal_done),
      .cal_on(cal_on),
      .plate_on(plate_on),
      .plate_dir(plate_dir),
      .zero(zero),
      .strobe(strobe)
  );

  function automatic int unknown_bits();
    logic [OUTPUT_BITS-1:0] outputs = {sdo, gain, trim, cal_done, cal_on, plate_on, plate_dir, zero, strobe};
    int count = 0;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        count++;
    return count;
  endfunction

  function automatic void count_unknowns(input string step);
    int count = unknown_bits();
    if (count > 0)
      $display("%0d unknown output bits at %0t ns (%s): sdo %b gain %b trim %b cal_done %b controls %b", count,
               $time, step, sdo, gain, trim, cal_done, {cal_on, zero, plate_on, plate_dir, strobe});
    reset_unknowns += count;
  endfunction

  // a comparator that decides for codes above 20
  always @(posedge strobe) #5 decision = trim > 5'd20;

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

  task automatic cal_cycles(input int count);
    repeat (count) begin
      #(CAL_PERIOD / 2) cal_clk = 1'b1;
      #(CAL_PERIOD / 4) count_unknowns("cal_clk edge");
      #(CAL_PERIOD / 4) cal_clk = 1'b0;
    end
  endtask

  initial begin
    #20 power_up_unknowns = unknown_bits();

    // amplifier reset held and cal low while the register is reset
    rst_n = 1'b0;
    cal = 1'b0;
    rst = 1'b1;
    #10 count_unknowns("reset asserted");
    #40 rst_n = 1'b1;
    #10 count_unknowns("reset released");
    rst = 1'b0;

    // gain 0 trim 5, gain 1 trim 26, a load after one edge, gain 1 trim 31
    write(5);
    write(58);
    clock(1'b1, 1'b0);
    clock(1'b0, 1'b1);
    write(63);

    // one search with the comparator unknown until its first strobe, then a write
    cal_cycles(3);
    #10 cal = 1'b1;
    cal_cycles(SEARCH_CYCLES);
    #10 cal = 1'b0;
    #10 count_unknowns("cal fall");
    write(12);

    $display("power_up_unknowns = %0d", power_up_unknowns);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
