`timescale 1ns / 1ps

module trim_reg (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       sle,
    input  logic       rst_n,
    output logic       sdo,
    output logic [4:0] trim
);

  localparam logic [4:0] RESET_CODE = 5'd12;

  logic [4:0] shift;

  // most significant bit first
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n)
      shift <= '0;
    else if (!sle)
      shift <= {shift[3:0], sdi};

  // a load edge copies the held bits and leaves them in place
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n)
      trim <= RESET_CODE;
    else if (sle)
      trim <= shift;

  assign sdo = shift[4];

endmodule
