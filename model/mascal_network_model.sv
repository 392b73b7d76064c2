// MASCAL real-number model: the gain network (mascal_rnet), VREF's source and switch leakage
//
//   VREF source -- rs_vref_ohm -- VREF -- R1 -- N1 -- R2 -- O1 -- R3 -- N2 -- R4 -- OUT
// O1 and OUT are the op-amps' outputs; the op-amps' inputs draw no current. The switches
// leak ileak1_a into N1 and ileak2_a into N2. Nodal equations:
//   N1 = (Vsrc / (rs + R1) + O1 / R2 + ileak1) / (1 / (rs + R1) + 1 / R2)
//   N2 = (O1 / R3 + OUT / R4 + ileak2) / (1 / R3 + 1 / R4)
//   VREF = Vsrc - rs * (Vsrc - N1) / (rs + R1)
// With both loops closed, OUT = Vsrc + (1 + R1/R2)(INP - INN) when R4/R3 = R1/R2.
// A mismatch draw scales R1 and R4 in the parameter table (the two ratio errors).

`timescale 1ns / 1ps

module mascal_network_model (
  input  real vref_src,   // VREF source, before rs_vref_ohm
  input  real o1,
  input  real out,
  output real vref,       // VREF pin
  output real n1,
  output real n2
);
  import mascal_model_params::*;

  real rs, r1, r2, r3, r4, ileak1, ileak2;
  int loaded = -1;

  task automatic load();
    rs = get("rs_vref_ohm");
    r1 = get("r1_ohm");
    r2 = get("r2_ohm");
    r3 = get("r3_ohm");
    r4 = get("r4_ohm");
    ileak1 = get("ileak1_a");
    ileak2 = get("ileak2_a");
    if (!(rs >= 0.0 && r1 > 0.0 && r2 > 0.0 && r3 > 0.0 && r4 > 0.0))
      $fatal(1, "model: network resistances must be positive");
    loaded = generation;
  endtask

  always @(vref_src, o1, out) begin
    if (loaded != generation) load();
    n1 = (vref_src / (rs + r1) + o1 / r2 + ileak1) / (1.0 / (rs + r1) + 1.0 / r2);
    n2 = (o1 / r3 + out / r4 + ileak2) / (1.0 / r3 + 1.0 / r4);
    vref = vref_src - rs * (vref_src - n1) / (rs + r1);
  end

endmodule
