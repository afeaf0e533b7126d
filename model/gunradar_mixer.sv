// gunradar mixer, real-number model

// The time unit is the second, so delays and $realtime are in seconds.
`timescale 1s/1fs

// One side of the transconductor, from its pin to the signal current it sinks
// from its tp node.
module gunradar_mixer_transconductor #(
  parameter real H_G = 0.876,
  parameter real G1 = 19.6e-3,
  parameter real A2 = 0.0,
  parameter real A3 = 0.0
) (
  input  real rf,
  output real current
);

  real gate;

  assign gate = H_G * rf;
  assign current = G1 * gate * (1.0 + gate * (A2 + A3 * gate));

endmodule


// Quad side and IF network, stepped every DT. We shape the two signal
// currents, add the bias and commute them onto the IF outputs with switching
// functions locked to the rising edges of lo_p. Each IF output is a
// first-order R-C to VDD, advanced exactly for a current held over one step.
module gunradar_mixer_quad #(
  parameter real DT = 25e-12,
  parameter real VDD = 1.8,
  parameter real G_SW = 0.55,
  parameter real PHI_SW = 0.0,
  parameter real K3 = 0.0,
  parameter real K5 = 0.0,
  parameter real EPS_P = 0.0,
  parameter real EPS_N = 0.0,
  parameter real I_Q_P = 0.78e-3,
  parameter real I_Q_N = 0.78e-3,
  parameter real R_IF_P = 640.0,
  parameter real R_IF_N = 640.0,
  parameter real C_IF = 2.3e-12
) (
  input  real  i_p,
  input  real  i_n,
  input  logic lo_p,
  input  logic lo_n,
  output real  if_p,
  output real  if_n
);

  localparam real PI = 3.14159265358979323846;
  localparam real A_P = $exp(-DT / (R_IF_P * C_IF));
  localparam real A_N = $exp(-DT / (R_IF_N * C_IF));
  localparam real OFF_GRID = DT / 1e-15 - $floor(DT / 1e-15 + 0.5);

  // The IF network's step factors assume that every delay of DT is exact, so
  // a step that the 1 fs precision would round is refused.
  initial
    if (OFF_GRID > 1e-6 || OFF_GRID < -1e-6)
      $fatal(1, "model step %g s is not a whole number of femtoseconds", DT);

  // LO edges
  // lo_n is not used, the phase comes from the rising edges of lo_p alone.
  real  edge_latest;
  real  edge_before;
  real  phase_rate;
  int   edge_count = 0;
  logic lo_known = 1'b0;

  always @(posedge lo_p) begin
    edge_before = edge_latest;
    edge_latest = $realtime;
    phase_rate = 2.0 * PI / (edge_latest - edge_before);
    edge_count++;
    lo_known = (edge_count >= 2);
  end

  // IF state, starting settled at the DC currents with the LO running
  real x_p = R_IF_P * (I_Q_P * (1.0 + EPS_P) + I_Q_N * (1.0 - EPS_N)) / 2.0;
  real x_n = R_IF_N * (I_Q_P * (1.0 - EPS_P) + I_Q_N * (1.0 + EPS_N)) / 2.0;

  // The K3/K5 polynomial is fitted up to the quad current only, so a signal current past its
  // turning point is held there, and a side that would reverse is cut off, as a switch does.
  real turn = 1.0e300;
  real root;

  initial begin
    if (K5 != 0.0) begin
      root = 9.0 * K3 * K3 - 20.0 * K5;
      if (root >= 0.0 && (-3.0 * K3 - $sqrt(root)) / (10.0 * K5) > 0.0)
        turn = $sqrt((-3.0 * K3 - $sqrt(root)) / (10.0 * K5));
      else if (root >= 0.0 && (-3.0 * K3 + $sqrt(root)) / (10.0 * K5) > 0.0)
        turn = $sqrt((-3.0 * K3 + $sqrt(root)) / (10.0 * K5));
    end else if (K3 < 0.0)
      turn = $sqrt(-1.0 / (3.0 * K3));
  end

  real held_p, held_n;
  real j_p, j_n;
  real swing, m_p, m_n;
  real side_p, side_n;

  // Every real operation costs vvp a fixed overhead, so the step below loads
  // each value as few times as it can. Powers are in Horner form for the
  // same reason.
  always begin
    // third- and fifth-order terms
    held_p = (i_p > turn && turn < 1.0e300) ? turn : (i_p < -turn && turn < 1.0e300) ? -turn : i_p;
    held_n = (i_n > turn && turn < 1.0e300) ? turn : (i_n < -turn && turn < 1.0e300) ? -turn : i_n;
    j_p = held_p * (1.0 + held_p * held_p * (K3 + K5 * held_p * held_p));
    j_n = held_n * (1.0 + held_n * held_n * (K3 + K5 * held_n * held_n));

    // switching functions, idle until the LO period is known
    if (lo_known) begin
      swing = 2.0 * G_SW * $cos(phase_rate * ($realtime - edge_latest) + PHI_SW);
      m_p = EPS_P + swing;
      m_n = EPS_N + swing;
    end else begin
      m_p = 0.0;
      m_n = 0.0;
    end

    // commutation and IF network, showing the present state before advancing it
    side_p = (I_Q_P + j_p < 0.0) ? 0.0 : I_Q_P + j_p;
    side_n = (I_Q_N + j_n < 0.0) ? 0.0 : I_Q_N + j_n;
    if_p = VDD - x_p;
    if_n = VDD - x_n;
    x_p = A_P * x_p + (1.0 - A_P) * R_IF_P * (side_p * (1.0 + m_p) + side_n * (1.0 - m_n)) / 2.0;
    x_n = A_N * x_n + (1.0 - A_N) * R_IF_N * (side_p * (1.0 - m_p) + side_n * (1.0 + m_n)) / 2.0;

    #(DT);
  end

endmodule


// Gilbert-type downconversion mixer from its RF pins to its IF outputs, with
// parameters fitted at one corner and one trim code. The two transconductor
// sides feed the quad side, which commutes their currents into the IF network
// once per model step. A trim code other than the fitted one drives both
// outputs to NaN, because the fit says nothing about it.
module gunradar_mixer #(
  parameter real    DT = 25e-12,
  parameter real    VDD = 1.8,
  parameter integer TRIM_FIT = 4,
  parameter real    H_G_P = 0.876,
  parameter real    H_G_N = 0.876,
  parameter real    G1_P = 19.6e-3,
  parameter real    G1_N = 19.6e-3,
  parameter real    A2_P = 0.0,
  parameter real    A2_N = 0.0,
  parameter real    A3_P = 0.0,
  parameter real    A3_N = 0.0,
  parameter real    G_SW = 0.55,
  parameter real    PHI_SW = 0.0,
  parameter real    K3 = 0.0,
  parameter real    K5 = 0.0,
  parameter real    EPS_P = 0.0,
  parameter real    EPS_N = 0.0,
  parameter real    I_Q_P = 0.78e-3,
  parameter real    I_Q_N = 0.78e-3,
  parameter real    R_IF_P = 640.0,
  parameter real    R_IF_N = 640.0,
  parameter real    C_IF = 2.3e-12
) (
  input  real        rf_p,
  input  real        rf_n,
  input  logic       lo_p,
  input  logic       lo_n,
  input  logic [2:0] trim,
  output real        if_p,
  output real        if_n
);

  localparam real NAN = 0.0 / 0.0;

  real i_p, i_n;
  real network_p, network_n;

  gunradar_mixer_transconductor #(.H_G(H_G_P), .G1(G1_P), .A2(A2_P), .A3(A3_P)) side_p (
    .rf(rf_p), .current(i_p)
  );

  gunradar_mixer_transconductor #(.H_G(H_G_N), .G1(G1_N), .A2(A2_N), .A3(A3_N)) side_n (
    .rf(rf_n), .current(i_n)
  );

  gunradar_mixer_quad #(
    .DT(DT), .VDD(VDD), .G_SW(G_SW), .PHI_SW(PHI_SW), .K3(K3), .K5(K5),
    .EPS_P(EPS_P), .EPS_N(EPS_N), .I_Q_P(I_Q_P), .I_Q_N(I_Q_N),
    .R_IF_P(R_IF_P), .R_IF_N(R_IF_N), .C_IF(C_IF)
  ) quad (
    .i_p(i_p), .i_n(i_n), .lo_p(lo_p), .lo_n(lo_n), .if_p(network_p), .if_n(network_n)
  );

  // trim check
  // always_comb also runs at time 0, so a code applied from the start is
  // reported too. Icarus warns that $error here cannot be synthesized.
  logic trim_fitted;

  assign trim_fitted = (trim === TRIM_FIT);

  always_comb
    if (trim !== TRIM_FIT)
      $error("trim code %0d differs from the fitted code %0d, IF outputs forced to NaN",
             trim, TRIM_FIT);

  assign if_p = trim_fitted ? network_p : NAN;
  assign if_n = trim_fitted ? network_n : NAN;

endmodule
