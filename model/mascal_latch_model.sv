// MASCAL real-number model: the StrongARM latch (mascal_latch) as a comparator with offset
//
// At STROBE's rising edge: CMP = (PA - PB + vos_latch_v > 0), held until the next edge.
// The FSM clears the trial bit when CMP is high: a word is kept while PA <= PB.

`timescale 1ns / 1ps

module mascal_latch_model (
  input  logic strobe,
  input  real  vin,       // PA - PB of the op-amp that the mux selects
  output logic cmp
);
  import mascal_model_params::*;

  initial cmp = 1'b0;

  always @(posedge strobe) cmp <= (vin + get("vos_latch_v") > 0.0);

endmodule
