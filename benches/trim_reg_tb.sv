`timescale 1ns / 1ps

module trim_reg_tb;

  localparam time PERIOD = 100ns;
  localparam int WIDTH = 6;
  localparam int WORDS = 64;
  // gain 0 and trim 12
  localparam int RESET_WORD = 12;
  localparam int GAIN_BIT = 32;
  localparam int RANDOM_EDGES = 5000;

  // search sequence in cal_clk cycles
  localparam int FIRST_ZERO = 24;
  localparam int ZERO = 10;
  localparam int SETTLE = 8;
  localparam int SYNCHRONISER = 3;
  localparam int SEARCH_EDGES = SYNCHRONISER + FIRST_ZERO + 4 * ZERO + 5 * (SETTLE + 4);
  localparam int SEARCHES = 60;
  localparam int IDLE_CYCLES = 300;

  // comparator threshold in MHz and latch delay after the strobe edge
  localparam real THRESHOLD = 1.0;
  localparam time LATCH = 5ns;

  logic sclk = 1'b0;
  logic sdi = 1'b0;
  logic sle = 1'b0;
  logic rst_n = 1'b1;
  logic cal = 1'b1;
  logic cal_clk = 1'b0;
  logic rst = 1'b0;
  logic decision = 1'b0;
  logic sdo;
  logic gain;
  logic [4:0] trim;
  logic cal_done;
  logic cal_on;
  logic plate_on;
  logic plate_dir;
  logic zero;
  logic strobe;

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

  // reference model, newest bit at the bottom; a word is gain in bit 5, then trim[4] to trim[0]
  int held;
  int word;

  // search model, with cal and rst as sampled by cal_clk (bit 0 newest)
  bit [2:0] cal_seen;
  bit [1:0] rst_seen;
  bit running;
  bit done;
  int bit_index;
  int bit_edges;
  bit [4:0] code;

  int failures = 0;
  int checks = 0;
  int loads = 0;
  int resets = 0;
  int searches = 0;
  int seed = 7301;

  time cal_period = 115ns;
  real f0 = 1.0;

  function automatic void model_reset();
    held = 0;
    word = RESET_WORD;
    cal_seen = '1;
    rst_seen = '1;
    running = 1'b0;
    done = 1'b0;
  endfunction

  function automatic void model_edge(input bit data, input bit load);
    if (load)
      word = held;
    else
      held = (held * 2 + data) % WORDS;
  endfunction

  // an abort reaches the analog controls without waiting for cal_clk
  function automatic void model_async();
    if (rst_n !== 1'b1 || cal !== 1'b1 || rst !== 1'b0)
      running = 1'b0;
    if (rst_n !== 1'b1 || cal !== 1'b1)
      done = 1'b0;
  endfunction

  function automatic int zero_cycles(input int index);
    return index == 4 ? FIRST_ZERO : ZERO;
  endfunction

  // cal_on, zero, plate_on, plate_dir, strobe
  function automatic bit [4:0] model_controls();
    int hold = zero_cycles(bit_index);
    if (!running)
      return '0;
    return {1'b1, bit_edges < hold, bit_edges > hold, bit_edges >= hold + SETTLE + 1, bit_edges >= hold + SETTLE + 2};
  endfunction

  function automatic void model_search_edge();
    bit start = cal_seen[1] && !cal_seen[2] && !rst_seen[1];
    bit abort = !cal_seen[1] || rst_seen[1];
    int hold = zero_cycles(bit_index);

    if (rst_n !== 1'b1)
      return;

    if (running && abort)
      running = 1'b0;
    else if (running) begin
      if (bit_edges == hold + SETTLE + 2 && decision)
        code[bit_index] = 1'b0;
      if (bit_edges < hold + SETTLE + 3)
        bit_edges++;
      else if (bit_index > 0) begin
        bit_index--;
        code[bit_index] = 1'b1;
        bit_edges = 0;
      end else begin
        running = 1'b0;
        done = 1'b1;
        word = word / GAIN_BIT * GAIN_BIT + code;
        held = held / GAIN_BIT * GAIN_BIT + code;
      end
    end else if (start && cal === 1'b1 && rst === 1'b0) begin
      running = 1'b1;
      bit_index = 4;
      bit_edges = 0;
      code = 5'b10000;
    end

    cal_seen = {cal_seen[1:0], cal === 1'b1};
    rst_seen = {rst_seen[0], rst === 1'b1};
  endfunction

  function automatic void fail(input string message);
    failures++;
    if (failures <= 20)
      $display("mismatch at %0t ns: %s", $time, message);
  endfunction

  function automatic void compare(input string step);
    bit [4:0] controls = model_controls();
    int expected = running ? code : word % GAIN_BIT;
    checks++;
    if ({gain, trim} !== {word[5], expected[4:0]} || sdo !== held[5])
      fail($sformatf("%s: gain %b trim %b sdo %b, model gain %b trim %b sdo %b", step, gain, trim, sdo, word[5],
                     expected[4:0], held[5]));
    if ({cal_on, zero, plate_on, plate_dir, strobe} !== controls || cal_done !== done)
      fail($sformatf("%s: cal_on zero plate_on plate_dir strobe %b cal_done %b, model %b %b", step,
                     {cal_on, zero, plate_on, plate_dir, strobe}, cal_done, controls, done));
  endfunction

  function automatic void expect_word(input string step, input int wanted);
    checks++;
    if ({gain, trim} !== wanted[5:0])
      fail($sformatf("%s: gain %b trim %b, wanted gain %b trim %b", step, gain, trim, wanted[5], wanted[4:0]));
  endfunction

  // comparator model
  function automatic real bandwidth(input int trial);
    return f0 * ((18.0 + trial) / 30.0) ** 0.87;
  endfunction

  // the search keeps the largest code that is not above the threshold
  function automatic int expected_code();
    int found = 0;
    for (int trial = 1; trial < 32; trial++)
      if (bandwidth(trial) <= THRESHOLD)
        found = trial;
    return found;
  endfunction

  always @(posedge strobe) begin
    #(LATCH);
    if (strobe === 1'b1)
      decision = bandwidth(trim) > THRESHOLD;
  end

  function automatic int draw(input int range);
    return $unsigned($random(seed)) % range;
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

  // rising cal_clk edge after the low half, checked a quarter period later
  task automatic cal_rise();
    #(cal_period / 2) cal_clk = 1'b1;
    model_search_edge();
    #(cal_period / 4) compare("cal_clk edge");
  endtask

  task automatic cal_fall();
    #(cal_period / 4) cal_clk = 1'b0;
  endtask

  task automatic cal_cycles(input int count);
    repeat (count) begin
      cal_rise();
      cal_fall();
    end
  endtask

  // cal and rst move away from the cal_clk edges
  task automatic set_cal(input bit level);
    #(1ns + draw(20) * 1ns) cal = level;
    model_async();
    #1 compare(level ? "cal rise" : "cal fall");
  endtask

  task automatic set_rst(input bit level);
    #(1ns + draw(20) * 1ns) rst = level;
    model_async();
    #1 compare(level ? "rst rise" : "rst fall");
  endtask

  // an sclk load while cal is high must leave the word alone
  task automatic ignored_load();
    sle = 1'b1;
    #(PERIOD / 2) sclk = 1'b1;
    #(PERIOD / 4) compare("sclk load with cal high");
    #(PERIOD / 4) sclk = 1'b0;
    sle = 1'b0;
  endtask

  // Interruptions after edge at_edge: 0 none, 1 cal falls with cal_clk low, 2 cal falls with cal_clk
  // high, 3 rst pulse, 4 rst_n pulse, 5 cal_clk stopped high, 6 cal_clk stopped low, 7 cal_clk stopped
  // low and cal falls during the stop, 8 as 7 with cal_clk stopped high, 9 rst high as cal rises
  task automatic search(input int interruption, input int at_edge);
    int edges = 0;
    int wanted;
    bit finished = 1'b0;

    f0 = 0.6 + draw(10000) / 10000.0;
    wanted = expected_code();
    cal_period = 100ns + draw(31) * 5ns;
    decision = draw(2);

    cal_cycles(SYNCHRONISER);
    if (interruption == 9)
      set_rst(1'b1);
    if (draw(2)) begin
      cal_rise();
      set_cal(1'b1);
      cal_fall();
    end else begin
      cal_cycles(1);
      set_cal(1'b1);
    end

    while (cal === 1'b1 && edges < SEARCH_EDGES + 10 && !finished) begin
      cal_rise();
      edges++;
      finished = cal_done === 1'b1;

      // with cal_clk high
      if (edges == at_edge)
        case (interruption)
          2: set_cal(1'b0);
          5: #(2us + draw(2000) * 1ns) compare("cal_clk stopped high");
          8: begin
            #(1us) set_cal(1'b0);
            write(draw(WORDS));
            expect_word("serial load with cal_clk stopped high", word);
          end
          default: ;
        endcase
      cal_fall();

      // with cal_clk low
      if (edges == at_edge)
        case (interruption)
          1: set_cal(1'b0);
          3: begin
            set_rst(1'b1);
            cal_cycles(1 + draw(4));
            set_rst(1'b0);
            cal_cycles(IDLE_CYCLES);
            set_cal(1'b0);
          end
          4: begin
            reset(PERIOD / 8 + draw(32) * 1ns);
            cal_cycles(IDLE_CYCLES);
            set_cal(1'b0);
          end
          6: #(2us + draw(2000) * 1ns) compare("cal_clk stopped low");
          9: begin
            set_rst(1'b0);
            cal_cycles(IDLE_CYCLES);
            set_cal(1'b0);
          end
          7: begin
            #(1us) set_cal(1'b0);
            write(draw(WORDS));
            expect_word("serial load with cal_clk stopped low", word);
          end
          default: ;
        endcase
    end

    if (interruption == 0 || interruption == 5 || interruption == 6) begin
      checks++;
      if (!finished || edges != SEARCH_EDGES)
        fail($sformatf("search with interruption %0d ended after %0d edges, cal_done %b; wanted %0d", interruption,
                       edges, cal_done, SEARCH_EDGES));
      checks++;
      if (trim !== wanted[4:0])
        fail($sformatf("search for f0 = %.4f MHz: code %0d, wanted %0d", f0, trim, wanted));
      if (finished)
        searches++;

      // held while cal stays high, through an rst pulse and deaf to sclk
      cal_cycles(5 + draw(20));
      ignored_load();
      if (draw(2)) begin
        set_rst(1'b1);
        cal_cycles(1 + draw(4));
        set_rst(1'b0);
      end
      cal_cycles(2);
      set_cal(1'b0);
      expect_word("after cal falls", word);

      // read back, then a read-modify-write of the gain or a fresh word
      case (draw(3))
        0: begin
          read_back(held, held ^ GAIN_BIT);
          clock(1'b0, 1'b1);
        end
        1: write(draw(WORDS));
        default: read_back(held, held);
      endcase
    end else begin
      checks++;
      if (finished || cal_done !== 1'b0)
        fail($sformatf("search with interruption %0d at edge %0d raised cal_done", interruption, at_edge));
      if (cal === 1'b1)
        set_cal(1'b0);
      cal_cycles(SYNCHRONISER + 2);
    end
  endtask

  initial begin
    int pick;

    // cal high at power-up starts nothing
    model_reset();
    reset(20ns);
    expect_word("after reset", RESET_WORD);
    cal_cycles(IDLE_CYCLES);
    set_cal(1'b0);
    cal_cycles(SYNCHRONISER + 2);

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
      pick = $random(seed);
      if (pick[15:8] == 8'd0)
        reset(PERIOD / 8 + pick[20:16] * 1ns);
      else
        clock(pick[0], pick[6:4] == 3'd0);
    end

    // every interruption once at a fixed edge, then at random
    search(0, 0);
    for (int interruption = 1; interruption <= 9; interruption++)
      search(interruption, 60);
    search(9, 1);
    for (int step = 0; step < SEARCHES; step++) begin
      pick = draw(18);
      search(pick < 9 ? 0 : pick - 8, 1 + draw(SEARCH_EDGES - 1));
    end

    $display("checks = %0d", checks);
    $display("loads = %0d", loads);
    $display("resets = %0d", resets);
    $display("searches = %0d", searches);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
