// MASCAL real-number model: one op-amp (mascal_opamp with its trim DAC)
//
// vd = V(INP pin) - V(INN pin). The trim word moves the first stage's balance point:
//   vcal(code)  = vcal + sum_k wbit_k * (bit_k(code) - bit_k(256))
// Calibration (CAL high, loop open): the first stage's imbalance, seen by the latch,
//   PA - PB     = g1 * (vd - vcal(code)),  0 while EQ shorts it
// Normal mode: the output reaches vtarget when vd = vnorm(code) = vcal(code) + vnm.
//   x   = a0 / s0 * (vd - vnorm(code)) + x0,   x0 = vh * atanh((vtarget - vmid) / vh)
//   s0  = 1 - ((vtarget - vmid) / vh)^2        (the tanh's slope at vtarget)
//   y1' = 2 pi f1 (x - y1),   y2' = 2 pi f2 (y1 - y2)
//   out = vmid + vh * tanh(y2 / vh),   vmid = (vhi + vlo) / 2,  vh = (vhi - vlo) / 2
// so the small-signal gain at vtarget is the loaded a0 that the block deck measured.
// Each pole is integrated exactly over a step with its input held (y += (1 - e^(-2 pi f dt)) (x - y)).
// The same output equation runs in calibration, where the open loop drives it to a rail.
//
// Parameters: a0_K, f1_K_hz, f2_K_hz, vlo_K, vhi_K, vtarget_K, vcal_K, g1_K, vnm_K,
// wbit_K_0 .. wbit_K_8 from the parameter table, K = 1 for A1 and 2 for A2.

`timescale 1ns / 1ps

module mascal_opamp_model #(
  parameter int K = 1
) (
  input  logic       tick,      // one integration step at each rising edge
  input  real        dt_s,      // the step
  input  real        vinp,
  input  real        vinn,
  input  logic       eq,
  input  logic [8:0] code,
  output real        out,
  output real        pa_pb      // first-stage imbalance PA - PB
);
  import mascal_model_params::*;

  localparam real PI = 3.14159265358979;

  // Parameters, reloaded when the table changes
  real a0, f1, f2, vlo, vhi, vtarget, vcal, g1, vnm;
  real wbit [0:8];
  real vmid, vh, s0, x0, k1, k2, dt_loaded;
  int loaded = -1;

  // State: the two poles
  real y1, y2;
  real vd, vcal_code, vnorm, x;
  logic [8:0] code_seen;
  bit started = 1'b0;

  task automatic load();
    real u;
    a0 = get($sformatf("a0_%0d", K));
    f1 = get($sformatf("f1_%0d_hz", K));
    f2 = get($sformatf("f2_%0d_hz", K));
    vlo = get($sformatf("vlo_%0d", K));
    vhi = get($sformatf("vhi_%0d", K));
    vtarget = get($sformatf("vtarget_%0d", K));
    vcal = get($sformatf("vcal_%0d", K));
    g1 = get($sformatf("g1_%0d", K));
    vnm = get($sformatf("vnm_%0d", K));
    for (int b = 0; b < 9; b++) wbit[b] = get($sformatf("wbit_%0d_%0d", K, b));
    if (!(vhi > vlo)) $fatal(1, "model: op-amp %0d: vhi %g not above vlo %g", K, vhi, vlo);
    if (!(a0 > 0.0 && f1 > 0.0 && f2 > 0.0))
      $fatal(1, "model: op-amp %0d: a0, f1 and f2 must be positive", K);
    vmid = (vhi + vlo) / 2.0;
    vh = (vhi - vlo) / 2.0;
    u = (vtarget - vmid) / vh;
    if (!(u > -0.999 && u < 0.999))
      $fatal(1, "model: op-amp %0d: vtarget %g outside its output range", K, vtarget);
    s0 = 1.0 - u * u;
    x0 = vh * $atanh(u);
    k1 = 1.0 - $exp(-2.0 * PI * f1 * dt_s);
    k2 = 1.0 - $exp(-2.0 * PI * f2 * dt_s);
    dt_loaded = dt_s;
    loaded = generation;
    code_seen = 9'bx;
  endtask

  // Balance point in calibration for a trim word
  function automatic real vcal_of(logic [8:0] c);
    real v;
    v = vcal;
    for (int b = 0; b < 9; b++) v += wbit[b] * (real'(c[b]) - real'(b == 8));
    return v;
  endfunction

  always @(posedge tick) begin
    if (loaded != generation || dt_loaded != dt_s) load();
    if (!started) begin
      // Start at the operating point
      y1 = x0;
      y2 = x0;
      started = 1'b1;
    end
    if (code !== code_seen) begin
      vcal_code = vcal_of(code);
      vnorm = vcal_code + vnm;
      code_seen = code;
    end
    vd = vinp - vinn;
    pa_pb = eq ? 0.0 : g1 * (vd - vcal_code);
    x = a0 / s0 * (vd - vnorm) + x0;
    y1 = y1 + k1 * (x - y1);
    y2 = y2 + k2 * (y1 - y2);
    out = vmid + vh * $tanh(y2 / vh);
  end

endmodule
