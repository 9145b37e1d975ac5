`timescale 1ns / 1ps

module trim_reg_tb;

  localparam time PERIOD = 100ns;
  localparam int WIDTH = 6;
  localparam int WORDS = 64;
  // gain 0 and trim 12
  localparam int RESET_WORD = 12;
  localparam int GAIN_BIT = 32;
  localparam int RANDOM_EDGES = 5000;

  logic sclk = 1'b0;
  logic sdi = 1'b0;
  logic sle = 1'b0;
  logic rst_n = 1'b1;
  logic sdo;
  logic gain;
  logic [4:0] trim;

  trim_reg dut (
      .sclk(sclk),
      .sdi(sdi),
      .sle(sle),
      .rst_n(rst_n),
      .sdo(sdo),
      .gain(gain),
      .trim(trim)
  );

  // reference model, newest bit at the bottom; a word is gain in bit 5, then trim[4] to trim[0]
  int held;
  int word;

  int failures = 0;
  int checks = 0;
  int loads = 0;
  int resets = 0;
  int seed = 7301;

  function automatic void model_reset();
    held = 0;
    word = RESET_WORD;
  endfunction

  function automatic void model_edge(input bit data, input bit load);
    if (load)
      word = held;
    else
      held = (held * 2 + data) % WORDS;
  endfunction

  function automatic void fail(input string message);
    failures++;
    if (failures <= 20)
      $display("mismatch at %0t ns: %s", $time, message);
  endfunction

  function automatic void compare(input string step);
    checks++;
    if ({gain, trim} !== word[5:0] || sdo !== held[5])
      fail($sformatf("%s: gain %b trim %b sdo %b, model gain %b trim %b sdo %b", step, gain, trim, sdo, word[5],
                     word[4:0], held[5]));
  endfunction

  function automatic void expect_word(input string step, input int wanted);
    checks++;
    if ({gain, trim} !== wanted[5:0])
      fail($sformatf("%s: gain %b trim %b, wanted gain %b trim %b", step, gain, trim, wanted[5], wanted[4:0]));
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

  // six data edges, gain first, then one load edge
  task automatic write(input int value);
    for (int bit_index = WIDTH - 1; bit_index >= 0; bit_index--)
      clock(value[bit_index], 1'b0);
    clock(1'b0, 1'b1);
  endtask

  // sdo shows the bit shifted in six edges earlier
  task automatic read_back(input int stored, input int next);
    for (int bit_index = WIDTH - 1; bit_index >= 0; bit_index--) begin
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
    expect_word("after reset", RESET_WORD);

    // load with no data edges
    clock(1'b0, 1'b1);
    expect_word("load of a cleared register", 0);

    // single writes: the gain bit alone, the top trim bit alone, none, all
    write(GAIN_BIT);
    expect_word("write gain 1 trim 0", GAIN_BIT);
    write(16);
    expect_word("write gain 0 trim 16", 16);
    write(0);
    expect_word("write 0", 0);
    write(63);
    expect_word("write gain 1 trim 31", 63);
    clock(1'b0, 1'b1);
    expect_word("second load without data", 63);

    // load after three data edges
    write(22);
    clock(1'b1, 1'b0);
    clock(1'b0, 1'b0);
    clock(1'b1, 1'b0);
    clock(1'b0, 1'b1);
    expect_word("load after three edges", 6'b110101);

    // reset in the middle of a write, with gain 1 held
    write(GAIN_BIT + 9);
    clock(1'b1, 1'b0);
    clock(1'b1, 1'b0);
    reset(30ns);
    expect_word("reset during a write", RESET_WORD);
    clock(1'b0, 1'b1);
    expect_word("load after a reset during a write", 0);
    write(GAIN_BIT + 27);
    expect_word("write gain 1 trim 27 after reset", GAIN_BIT + 27);

    // read-back through sdo
    read_back(GAIN_BIT + 27, 6);
    clock(1'b0, 1'b1);
    expect_word("write gain 0 trim 6 during read-back", 6);
    read_back(6, GAIN_BIT + 25);
    clock(1'b0, 1'b1);
    expect_word("write gain 1 trim 25 during read-back", GAIN_BIT + 25);

    // every word
    for (int value = 0; value < WORDS; value++) begin
      write(value);
      expect_word($sformatf("write gain %0d trim %0d", value / GAIN_BIT, value % GAIN_BIT), value);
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
