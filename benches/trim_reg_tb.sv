`timescale 1ns / 1ps

module trim_reg_tb;

  localparam time PERIOD = 100ns;
  localparam int RESET_CODE = 12;
  localparam int RANDOM_EDGES = 5000;

  logic sclk = 1'b0;
  logic sdi = 1'b0;
  logic sle = 1'b0;
  logic rst_n = 1'b1;
  logic sdo;
  logic [4:0] trim;

  trim_reg dut (
      .sclk(sclk),
      .sdi(sdi),
      .sle(sle),
      .rst_n(rst_n),
      .sdo(sdo),
      .trim(trim)
  );

  // reference model, newest bit at the bottom
  int held;
  int code;

  int failures = 0;
  int checks = 0;
  int loads = 0;
  int resets = 0;
  int seed = 7301;

  function automatic void model_reset();
    held = 0;
    code = RESET_CODE;
  endfunction

  function automatic void model_edge(input bit data, input bit load);
    if (load)
      code = held;
    else
      held = (held * 2 + data) % 32;
  endfunction

  function automatic void fail(input string message);
    failures++;
    if (failures <= 20)
      $display("mismatch at %0t ns: %s", $time, message);
  endfunction

  function automatic void compare(input string step);
    checks++;
    if (trim !== code[4:0] || sdo !== held[4])
      fail($sformatf("%s: trim %b sdo %b, model trim %b sdo %b", step, trim, sdo, code[4:0], held[4]));
  endfunction

  function automatic void expect_trim(input string step, input int wanted);
    checks++;
    if (trim !== wanted[4:0])
      fail($sformatf("%s: trim %b, wanted %b", step, trim, wanted[4:0]));
  endfunction

  // one sclk period, inputs set half a period ahead of the rising edge
  task automatic clock(input bit data, input bit load);
    sdi = data;
    sle = load;
    #(PERIOD / 2) sclk = 1'b1;
    if (rst_n === 1'b1)
      model_edge(data, load);
    if (load)
      loads++;
    #(PERIOD / 4) compare(load ? "load edge" : "data edge");
    #(PERIOD / 4) sclk = 1'b0;
    sle = 1'b0;
    #1 compare("falling edge");
  endtask

  // asserted and released while sclk is low
  task automatic reset(input time width);
    #(PERIOD / 8) rst_n = 1'b0;
    model_reset();
    resets++;
    #(width) compare("reset");
    rst_n = 1'b1;
    #(PERIOD / 8) compare("reset release");
  endtask

  task automatic write(input int value);
    for (int bit_index = 4; bit_index >= 0; bit_index--)
      clock(value[bit_index], 1'b0);
    clock(1'b0, 1'b1);
  endtask

  // sdo shows the bit shifted in five edges earlier
  task automatic read_back(input int stored, input int next);
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      checks++;
      if (sdo !== stored[bit_index])
        fail($sformatf("read-back bit %0d: sdo %b, wanted %b", bit_index, sdo, stored[bit_index]));
      clock(next[bit_index], 1'b0);
    end
  endtask

  initial begin
    int draw;

    model_reset();
    reset(20ns);
    expect_trim("after reset", RESET_CODE);

    // load with no data edges
    clock(1'b0, 1'b1);
    expect_trim("load of a cleared register", 0);

    // single writes
    write(16);
    expect_trim("write 16", 16);
    write(0);
    expect_trim("write 0", 0);
    write(31);
    expect_trim("write 31", 31);
    clock(1'b0, 1'b1);
    expect_trim("second load without data", 31);

    // load after three data edges
    write(22);
    clock(1'b1, 1'b0);
    clock(1'b0, 1'b0);
    clock(1'b1, 1'b0);
    clock(1'b0, 1'b1);
    expect_trim("load after three edges", 5'b10101);

    // reset in the middle of a write
    write(9);
    clock(1'b1, 1'b0);
    clock(1'b1, 1'b0);
    reset(30ns);
    expect_trim("reset during a write", RESET_CODE);
    clock(1'b0, 1'b1);
    expect_trim("load after a reset during a write", 0);
    write(27);
    expect_trim("write 27 after reset", 27);

    // read-back through sdo
    read_back(27, 6);
    clock(1'b0, 1'b1);
    expect_trim("write 6 during read-back", 6);
    read_back(6, 25);
    clock(1'b0, 1'b1);
    expect_trim("write 25 during read-back", 25);

    // every code
    for (int value = 0; value < 32; value++) begin
      write(value);
      expect_trim($sformatf("write %0d", value), value);
    end

    // random edges, loads and resets
    for (int step = 0; step < RANDOM_EDGES; step++) begin
      draw = $random(seed);
      if (draw[15:8] == 8'd0)
        reset(PERIOD / 8 + draw[20:16] * 1ns);
      else
        clock(draw[0], draw[6:4] == 3'd0);
    end

    $display("checks = %0d", checks);
    $display("loads = %0d", loads);
    $display("resets = %0d", resets);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
