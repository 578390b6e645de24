// ---------------------------------------------------------------------------
// kaiboost_cal.sv   up/down search of the pFET on-time code
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kaiboost_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cal_en,
  input  logic       early,
  input  logic       done,
  input  logic [4:0] code_in,
  output logic [4:0] code
);

  localparam logic [4:0] CODE_RESET = 5'd16;
  localparam logic [4:0] CODE_MAX   = 5'd31;

  logic fired;

  // cycle fired with en high
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) fired <= 1'b0;
    else        fired <= en;
  end

  // code step at the falling edge
  // A cycle that never fired, or a decision that never resolved, holds the
  // code, because the comparator keeps its last result until the next cycle.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= CODE_RESET;
    end else if (!cal_en) begin
      code <= code_in;
    end else if (fired && done) begin
      if (early && code != CODE_MAX) code <= code + 5'd1;
      else if (!early && code != 5'd0) code <= code - 5'd1;
    end
  end

endmodule
