// gunradar mixer, real-number model

// The time unit is the second, so delays and $realtime are in seconds.
`timescale 1s/1fs

// Both sides of the transconductor, from each pin to the signal current that
// the side sinks from its tp node. A pin reaches its gate through the coupling
// capacitor and the gate bias resistor, a first-order high-pass, and the gate
// voltage is held to the range that the polynomial was fitted over.
module gunradar_mixer_transconductor #(
  parameter real DT = 25e-12,
  parameter real V_FIT = 0.06
) (
  input  real rf_p,
  input  real rf_n,
  input  real h_g_p, g1_p, g2_p, g3_p, f_hp_p,
  input  real h_g_n, g1_n, g2_n, g3_n, f_hp_n,
  output real i_p,
  output real i_n
);

  localparam real PI = 3.14159265358979323846;
  localparam real LEAD = $floor(DT / 4.0e-15 + 0.5) * 1e-15;

  real pass_p = 0.0;
  real pass_n = 0.0;
  real last_p = 0.0;
  real last_n = 0.0;
  real gate_p, gate_n;
  real take_p, take_n, keep_p, keep_n;

  assign take_p = 1.0 / (1.0 + PI * f_hp_p * DT);
  assign take_n = 1.0 / (1.0 + PI * f_hp_n * DT);
  assign keep_p = (1.0 - PI * f_hp_p * DT) * take_p;
  assign keep_n = (1.0 - PI * f_hp_n * DT) * take_n;

  // We step a quarter step ahead of the quad side, so that it never reads a
  // current in the middle of its update. Both sides share one process,
  // because each process costs vvp as much as the arithmetic. The high-pass
  // is the bilinear form of its R-C, because the exact form for a pin voltage
  // held over a step reads a tone near the LO 0.005 dB high. Its capacitors
  // start empty, so a DC already on the pins at time 0 decays from the gates
  // like a step.
  initial begin
    #(DT - LEAD);
    forever begin
      pass_p = take_p * (rf_p - last_p) + keep_p * pass_p;
      pass_n = take_n * (rf_n - last_n) + keep_n * pass_n;
      last_p = rf_p;
      last_n = rf_n;
      gate_p = h_g_p * pass_p;
      gate_n = h_g_n * pass_n;
      if (gate_p > V_FIT)
        gate_p = V_FIT;
      else if (gate_p < -V_FIT)
        gate_p = -V_FIT;
      if (gate_n > V_FIT)
        gate_n = V_FIT;
      else if (gate_n < -V_FIT)
        gate_n = -V_FIT;
      i_p = gate_p * (g1_p + gate_p * (g2_p + g3_p * gate_p));
      i_n = gate_n * (g1_n + gate_n * (g2_n + g3_n * gate_n));
      #(DT);
    end
  end

endmodule


// Quad side and IF network, stepped every DT. We shape the two signal
// currents, add the bias and commute them onto the IF outputs with switching
// functions locked to the rising edges of lo_p. Once the LO stops, the quad
// rests in the state of the level that lo_p holds. lo_n must be the
// complement of lo_p; where it is not, or either pin is X or Z, both outputs
// are NaN. Each IF output is a first-order R-C to VDD, advanced exactly for a
// current held over one step.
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
  parameter real C_IF = 2.3e-12,
  parameter real HELD_HIGH_P = 1.0,
  parameter real HELD_HIGH_N = 1.0,
  parameter real HELD_LOW_P = -1.0,
  parameter real HELD_LOW_N = -1.0
) (
  input  real  i_p,
  input  real  i_n,
  input  logic lo_p,
  input  logic lo_n,
  output real  if_p,
  output real  if_n
);

  localparam real PI = 3.14159265358979323846;
  localparam real NAN = 0.0 / 0.0;
  localparam real A_P = $exp(-DT / (R_IF_P * C_IF));
  localparam real A_N = $exp(-DT / (R_IF_N * C_IF));
  localparam real OFF_GRID = DT / 1e-15 - $floor(DT / 1e-15 + 0.5);

  // The LO counts as stopped once 1.5 of its periods pass without an edge.
  localparam real STOPPED = 1.5;

  // lo_n may lag or lead lo_p by a tenth of the 2.45 GHz LO period, and an LO
  // fault ends one LO period after the pins are right again.
  localparam real T_LO = 1.0 / 2.45e9;
  localparam real SKEW = 0.1 * T_LO;

  // The IF network's step factors assume that every delay of DT is exact, so
  // a step that the 1 fs precision would round is refused.
  initial
    if (OFF_GRID > 1e-6 || OFF_GRID < -1e-6)
      $fatal(1, "model step %g s is not a whole number of femtoseconds", DT);

  // LO check
  // The quad's pairs switch on the difference of lo_p and lo_n, so a held,
  // in-phase or floating lo_n leaves a circuit that converts little or
  // nothing. An X or Z on either pin, or lo_n equal to lo_p for longer than
  // SKEW, is an LO fault: both outputs go to NaN and one error is printed for
  // it. The fault ends once T_LO has passed with the pins known and never
  // equal for longer than SKEW. A clean LO costs one wake-up a pin change.
  logic lo_fault = 1'b0;
  realtime lo_good_from = 0.0;
  logic timed_out;

  task automatic report(input string cause);
    if (!lo_fault)
      $error("%s, IF outputs forced to NaN", cause);
    lo_fault = 1'b1;
  endtask

  // waits for a change of either pin, or for the delay d if that comes first
  task automatic wait_pins_or(input realtime d);
    timed_out = 1'b0;
    fork
      begin
        #(d);
        timed_out = 1'b1;
      end
      @(lo_p, lo_n);
    join_any
    disable fork;
  endtask

  initial
    forever begin
      // Icarus 13 gives 1 for $isunknown of any expression, so each pin is
      // tested on its own.
      if ($isunknown(lo_p) || $isunknown(lo_n)) begin
        if ($isunknown(lo_p) && $isunknown(lo_n))
          report($sformatf("LO pins lo_p and lo_n are %b and %b", lo_p, lo_n));
        else if ($isunknown(lo_p))
          report($sformatf("LO pin lo_p is %b", lo_p));
        else
          report($sformatf("LO pin lo_n is %b", lo_n));
        @(lo_p, lo_n);
        lo_good_from = $realtime;
      end else if (lo_p == lo_n) begin
        wait_pins_or(SKEW);
        if (timed_out) begin
          report($sformatf("lo_n has not been the complement of lo_p for %0.1f ps (both %b)",
                           SKEW * 1e12, lo_p));
          @(lo_p, lo_n);
          lo_good_from = $realtime;
        end
      end else if (lo_fault) begin
        // a short equal spell at an edge may end past the deadline
        if ($realtime - lo_good_from < T_LO)
          wait_pins_or(lo_good_from + T_LO - $realtime);
        if ($realtime - lo_good_from >= T_LO || timed_out)
          lo_fault = 1'b0;
      end else
        @(lo_p, lo_n);
    end

  // LO edges
  // The phase comes from the rising edges of lo_p, whose complement lo_n is
  // checked above.
  real edge_latest = 0.0;
  real edge_before;
  real edge_any = 0.0;
  real period = 0.0;
  real phase_rate;
  int  edge_count = 0;

  // A rising edge after a stop starts the count again, so the stopped time
  // is never taken for a period.
  always @(posedge lo_p) begin
    if (edge_count >= 2 && $realtime - edge_latest > STOPPED * period)
      edge_count = 0;
    edge_before = edge_latest;
    edge_latest = $realtime;
    edge_any = $realtime;
    edge_count++;
    if (edge_count >= 2) begin
      period = edge_latest - edge_before;
      phase_rate = 2.0 * PI / period;
    end
  end

  always @(negedge lo_p)
    edge_any = $realtime;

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

  real  held_p, held_n;
  real  j_p, j_n;
  real  swing, m_p, m_n;
  real  side_p, side_n;

  // Every real operation costs vvp a fixed overhead, so the step below loads
  // each value as few times as it can. Powers are in Horner form for the
  // same reason.
  always begin
    // third- and fifth-order terms
    held_p = (i_p > turn && turn < 1.0e300) ? turn : (i_p < -turn && turn < 1.0e300) ? -turn : i_p;
    held_n = (i_n > turn && turn < 1.0e300) ? turn : (i_n < -turn && turn < 1.0e300) ? -turn : i_n;
    j_p = held_p * (1.0 + held_p * held_p * (K3 + K5 * held_p * held_p));
    j_n = held_n * (1.0 + held_n * held_n * (K3 + K5 * held_n * held_n));

    // switching functions, the LO's own while it runs, else the held state
    // An LO fault leaves the quad state unknown, so the outputs go to NaN
    // while the IF state keeps the mean of the two sides.
    if (lo_fault) begin
      m_p = 0.0;
      m_n = 0.0;
    end else if (edge_count >= 2 && $realtime - edge_any < STOPPED * period) begin
      swing = 2.0 * G_SW * $cos(phase_rate * ($realtime - edge_latest) + PHI_SW);
      m_p = EPS_P + swing;
      m_n = EPS_N + swing;
    end else if (lo_p === 1'b1) begin
      m_p = HELD_HIGH_P;
      m_n = HELD_HIGH_N;
    end else begin
      m_p = HELD_LOW_P;
      m_n = HELD_LOW_N;
    end

    // commutation and IF network, showing the present state before advancing it
    side_p = (I_Q_P + j_p < 0.0) ? 0.0 : I_Q_P + j_p;
    side_n = (I_Q_N + j_n < 0.0) ? 0.0 : I_Q_N + j_n;
    if_p = lo_fault ? NAN : VDD - x_p;
    if_n = lo_fault ? NAN : VDD - x_n;
    x_p = A_P * x_p + (1.0 - A_P) * R_IF_P * (side_p * (1.0 + m_p) + side_n * (1.0 - m_n)) / 2.0;
    x_n = A_N * x_n + (1.0 - A_N) * R_IF_N * (side_p * (1.0 - m_p) + side_n * (1.0 + m_n)) / 2.0;

    #(DT);
  end

endmodule


// Gilbert-type downconversion mixer from its RF pins to its IF outputs, with
// parameters fitted at one corner for the chosen trim code (TRIM_FIT) and for
// code 0, which turns the aux devices off. The two transconductor sides feed
// the quad side, which commutes their currents into the IF network once per
// model step. A trim code with an X or Z bit drives both outputs to NaN.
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
  parameter real    F_HP_P = 8.0e6,
  parameter real    F_HP_N = 8.0e6,
  parameter real    H_G_OFF_P = 0.876,
  parameter real    H_G_OFF_N = 0.876,
  parameter real    G1_OFF_P = 18.5e-3,
  parameter real    G1_OFF_N = 18.5e-3,
  parameter real    A2_OFF_P = 0.0,
  parameter real    A2_OFF_N = 0.0,
  parameter real    A3_OFF_P = 0.0,
  parameter real    A3_OFF_N = 0.0,
  parameter real    F_HP_OFF_P = 8.0e6,
  parameter real    F_HP_OFF_N = 8.0e6,
  parameter real    V_FIT = 0.06,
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
  parameter real    C_IF = 2.3e-12,
  parameter real    HELD_HIGH_P = 1.0,
  parameter real    HELD_HIGH_N = 1.0,
  parameter real    HELD_LOW_P = -1.0,
  parameter real    HELD_LOW_N = -1.0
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

  initial
    if (TRIM_FIT <= 0 || TRIM_FIT > 7)
      $fatal(1, "fitted trim code %0d is not one of codes 1 to 7", TRIM_FIT);

  // transconductor terms at the applied trim code
  // The trim adds units of aux current in proportion to the code, so a code
  // that was not fitted takes each term in that proportion between code 0
  // and the fitted code. An unknown code keeps the fitted terms, which only
  // the IF state sees while the outputs are NaN.
  function automatic real weight_of(input logic [2:0] code);
    if ($isunknown(code) || code == TRIM_FIT)
      return 1.0;
    return code / real'(TRIM_FIT);
  endfunction

  function automatic real blend(input real off, input real fitted, input real weight);
    if (weight == 1.0)
      return fitted;
    return off + weight * (fitted - off);
  endfunction

  real weight;
  real h_g_p, g1_p, g2_p, g3_p, f_hp_p;
  real h_g_n, g1_n, g2_n, g3_n, f_hp_n;

  assign weight = weight_of(trim);
  assign h_g_p = blend(H_G_OFF_P, H_G_P, weight);
  assign h_g_n = blend(H_G_OFF_N, H_G_N, weight);
  assign g1_p = blend(G1_OFF_P, G1_P, weight);
  assign g1_n = blend(G1_OFF_N, G1_N, weight);
  assign g2_p = blend(G1_OFF_P * A2_OFF_P, G1_P * A2_P, weight);
  assign g2_n = blend(G1_OFF_N * A2_OFF_N, G1_N * A2_N, weight);
  assign g3_p = blend(G1_OFF_P * A3_OFF_P, G1_P * A3_P, weight);
  assign g3_n = blend(G1_OFF_N * A3_OFF_N, G1_N * A3_N, weight);
  assign f_hp_p = blend(F_HP_OFF_P, F_HP_P, weight);
  assign f_hp_n = blend(F_HP_OFF_N, F_HP_N, weight);

  real i_p, i_n;
  real network_p, network_n;

  gunradar_mixer_transconductor #(.DT(DT), .V_FIT(V_FIT)) sides (
    .rf_p(rf_p), .rf_n(rf_n),
    .h_g_p(h_g_p), .g1_p(g1_p), .g2_p(g2_p), .g3_p(g3_p), .f_hp_p(f_hp_p),
    .h_g_n(h_g_n), .g1_n(g1_n), .g2_n(g2_n), .g3_n(g3_n), .f_hp_n(f_hp_n),
    .i_p(i_p), .i_n(i_n)
  );

  gunradar_mixer_quad #(
    .DT(DT), .VDD(VDD), .G_SW(G_SW), .PHI_SW(PHI_SW), .K3(K3), .K5(K5),
    .EPS_P(EPS_P), .EPS_N(EPS_N), .I_Q_P(I_Q_P), .I_Q_N(I_Q_N),
    .R_IF_P(R_IF_P), .R_IF_N(R_IF_N), .C_IF(C_IF),
    .HELD_HIGH_P(HELD_HIGH_P), .HELD_HIGH_N(HELD_HIGH_N),
    .HELD_LOW_P(HELD_LOW_P), .HELD_LOW_N(HELD_LOW_N)
  ) quad (
    .i_p(i_p), .i_n(i_n), .lo_p(lo_p), .lo_n(lo_n), .if_p(network_p), .if_n(network_n)
  );

  // trim check
  // always_comb also runs at time 0, so a code applied from the start is
  // reported too. Icarus warns that the messages here cannot be synthesized.
  logic trim_known;

  assign trim_known = !$isunknown(trim);

  always_comb
    if ($isunknown(trim))
      $error("trim code %b is unknown, IF outputs forced to NaN", trim);
    else if (trim != TRIM_FIT && trim != 0)
      $warning("trim code %0d is not fitted, transconductor taken in proportion between codes 0 and %0d",
               trim, TRIM_FIT);

  assign if_p = trim_known ? network_p : NAN;
  assign if_n = trim_known ? network_n : NAN;

endmodule
