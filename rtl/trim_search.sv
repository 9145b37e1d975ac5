`timescale 1ns / 1ps

module trim_search (
    input  logic       cal_clk,
    input  logic       cal,
    input  logic       rst,
    input  logic       rst_n,
    input  logic       decision,
    output logic [4:0] trial,
    output logic       load,
    output logic       cal_done,
    output logic       cal_on,
    output logic       plate_on,
    output logic       plate_dir,
    output logic       zero,
    output logic       strobe
);

  // phase lengths in cal_clk cycles
  // The output settles from a plate step to 0.3 % in 8 periods and to 0.05 % in 10 at ss_hot, code 24
  // (step responses at codes 0 to 31, both settings), so the plates hold -Vs for 8 periods and the
  // zero, which starts from +Vs, lasts 10. The first zero also powers up the ladder and the comparator.
  localparam int FIRST_ZERO = 24;
  localparam int ZERO = 10;
  localparam int SETTLE = 8;

  // cycle count after zero falls
  localparam int PLATES = 0;
  localparam int REVERSAL = PLATES + SETTLE;
  localparam int STROBE = REVERSAL + 1;
  localparam int DECIDE = STROBE + 1;
  localparam int NEXT = DECIDE + 1;

  logic cal_meta, cal_sync, cal_last;
  logic rst_meta, rst_sync;
  logic [4:0] count;
  logic [2:0] index;

  // The analog controls fall as soon as cal or rst leaves its active level. The
  // sequence itself only follows the synchronised copies.
  logic clear_n, done_clear_n;
  assign clear_n = cal & !rst & rst_n;
  assign done_clear_n = cal & rst_n;

  logic start, abort, running, zero_end, last_bit;
  assign start = cal_sync & !cal_last & !rst_sync;
  assign abort = !cal_sync | rst_sync;
  assign running = cal_on & !abort;
  assign zero_end = count == 5'((index == 3'd4 ? FIRST_ZERO : ZERO) - 1);
  assign last_bit = index == 3'd0;

  // synchronisers
  // They come out of reset high, so cal must be seen low after reset before a rising edge counts.
  always_ff @(posedge cal_clk or negedge rst_n)
    if (!rst_n)
      {cal_meta, cal_sync, cal_last, rst_meta, rst_sync} <= '1;
    else begin
      {cal_meta, cal_sync, cal_last} <= {cal, cal_meta, cal_sync};
      {rst_meta, rst_sync} <= {rst, rst_meta};
    end

  // analog controls
  always_ff @(posedge cal_clk or negedge clear_n)
    if (!clear_n)
      {cal_on, zero, plate_on, plate_dir, strobe} <= '0;
    else if (start)
      {cal_on, zero, plate_on, plate_dir, strobe} <= 5'b11000;
    else if (!running)
      {cal_on, zero, plate_on, plate_dir, strobe} <= '0;
    else if (zero) begin
      if (zero_end)
        zero <= 1'b0;
    end else
      case (count)
        PLATES: plate_on <= 1'b1;
        REVERSAL: plate_dir <= 1'b1;
        STROBE: strobe <= 1'b1;
        NEXT: {cal_on, zero, plate_on, plate_dir, strobe} <= {!last_bit, !last_bit, 3'b000};
        default: ;
      endcase

  // trial code, bit under trial and the shared cycle counter
  always_ff @(posedge cal_clk or negedge rst_n)
    if (!rst_n) begin
      trial <= '0;
      index <= '0;
      count <= '0;
    end else if (start) begin
      trial <= 5'b10000;
      index <= 3'd4;
      count <= '0;
    end else if (running) begin
      if (zero ? zero_end : count == NEXT)
        count <= '0;
      else
        count <= count + 1'b1;

      // a decision of 1 reports a loop faster than the threshold and clears the bit
      if (!zero && count == DECIDE && decision)
        trial[index] <= 1'b0;

      if (!zero && count == NEXT && !last_bit) begin
        index <= index - 1'b1;
        trial[index-1'b1] <= 1'b1;
      end
    end

  // The word and shift register take cal_clk only through this enable. It changes on the
  // falling edge, so the gated clock carries exactly one clean pulse, on the last edge.
  always_ff @(negedge cal_clk or negedge clear_n)
    if (!clear_n)
      load <= 1'b0;
    else
      load <= running && !zero && count == NEXT && last_bit;

  always_ff @(posedge cal_clk or negedge done_clear_n)
    if (!done_clear_n)
      cal_done <= 1'b0;
    else if (running && !zero && count == NEXT && last_bit)
      cal_done <= 1'b1;

endmodule
