`timescale 1ns / 1ps

module trim_reg (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       sle,
    input  logic       rst_n,
    output logic       sdo,
    output logic       gain,
    output logic [4:0] trim
);

  // gain 0 selects 20 dB, 1 selects 26 dB
  localparam logic RESET_GAIN = 1'b0;
  localparam logic [4:0] RESET_CODE = 5'd12;

  // the word: gain in the top bit, then trim[4] to trim[0]
  logic [5:0] shift;

  // most significant bit first
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n)
      shift <= '0;
    else if (!sle)
      shift <= {shift[4:0], sdi};

  // a load edge copies the held bits and leaves them in place
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n)
      {gain, trim} <= {RESET_GAIN, RESET_CODE};
    else if (sle)
      {gain, trim} <= shift;

  assign sdo = shift[5];

endmodule
