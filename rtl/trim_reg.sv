`timescale 1ns / 1ps

module trim_reg (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       sle,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       cal_clk,
    input  logic       rst,
    input  logic       decision,
    output logic       sdo,
    output logic       gain,
    output logic [4:0] trim,
    output logic       cal_done,
    output logic       cal_on,
    output logic       plate_on,
    output logic       plate_dir,
    output logic       zero,
    output logic       strobe
);

  // gain 0 selects 20 dB, 1 selects 26 dB
  localparam logic RESET_GAIN = 1'b0;
  localparam logic [4:0] RESET_CODE = 5'd12;

  logic [4:0] trial;
  logic load;

  trim_search search (
      .cal_clk(cal_clk),
      .cal(cal),
      .rst(rst),
      .rst_n(rst_n),
      .decision(decision),
      .trial(trial),
      .load(load),
      .cal_done(cal_done),
      .cal_on(cal_on),
      .plate_on(plate_on),
      .plate_dir(plate_dir),
      .zero(zero),
      .strobe(strobe)
  );

  // register clock
  // The multiplexer switches on the raw cal, which is safe only because both of its inputs are
  // low whenever cal moves (sclk idles low while cal is high, and the gated cal_clk pulses once,
  // on the edge that ends a search). cal_clk is gated because the shift register takes any edge
  // with sle low, so an edge made by the switch would shift it.
  logic load_clock, register_clock;
  assign load_clock = cal_clk & load;
  assign register_clock = cal ? load_clock : sclk;

  // the word: gain in the top bit, then trim[4] to trim[0]
  logic [5:0] shift;
  logic [4:0] trim_word;

  // most significant bit first
  always_ff @(posedge register_clock or negedge rst_n)
    if (!rst_n)
      shift <= '0;
    else if (load)
      shift[4:0] <= trial;
    else if (!sle)
      shift <= {shift[4:0], sdi};

  // a load edge copies the held bits and leaves them in place
  always_ff @(posedge register_clock or negedge rst_n)
    if (!rst_n)
      {gain, trim_word} <= {RESET_GAIN, RESET_CODE};
    else if (load)
      trim_word <= trial;
    else if (sle)
      {gain, trim_word} <= shift;

  assign sdo = shift[5];
  assign trim = cal_on ? trial : trim_word;

endmodule
