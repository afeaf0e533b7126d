// gunradar mixer model, driven at its pins

`timescale 1s/1fs

module tb_pins;

  // model step and model
  parameter real    DT = 25e-12;
  parameter real    VDD = 1.8;
  parameter integer TRIM_FIT = 4;
  parameter real    H_G_P = 0.876;
  parameter real    H_G_N = 0.876;
  parameter real    G1_P = 19.6e-3;
  parameter real    G1_N = 19.6e-3;
  parameter real    A2_P = 0.0;
  parameter real    A2_N = 0.0;
  parameter real    A3_P = 0.0;
  parameter real    A3_N = 0.0;
  parameter real    F_HP_P = 8.0e6;
  parameter real    F_HP_N = 8.0e6;
  parameter real    H_G_OFF_P = 0.876;
  parameter real    H_G_OFF_N = 0.876;
  parameter real    G1_OFF_P = 18.5e-3;
  parameter real    G1_OFF_N = 18.5e-3;
  parameter real    A2_OFF_P = 0.0;
  parameter real    A2_OFF_N = 0.0;
  parameter real    A3_OFF_P = 0.0;
  parameter real    A3_OFF_N = 0.0;
  parameter real    F_HP_OFF_P = 8.0e6;
  parameter real    F_HP_OFF_N = 8.0e6;
  parameter real    V_FIT = 0.06;
  parameter real    G_SW = 0.55;
  parameter real    PHI_SW = 0.0;
  parameter real    K3 = 0.0;
  parameter real    K5 = 0.0;
  parameter real    EPS_P = 0.0;
  parameter real    EPS_N = 0.0;
  parameter real    I_Q_P = 0.78e-3;
  parameter real    I_Q_N = 0.78e-3;
  parameter real    R_IF_P = 640.0;
  parameter real    R_IF_N = 640.0;
  parameter real    C_IF = 2.3e-12;
  parameter real    HELD_HIGH_P = 1.0;
  parameter real    HELD_HIGH_N = 1.0;
  parameter real    HELD_LOW_P = -1.0;
  parameter real    HELD_LOW_N = -1.0;

  // LO, which rests at its last level from T_LO_STOP and runs again from the
  // first whole period after T_LO_RESTART
  parameter real    F_LO = 2.45e9;
  parameter real    T_EDGE = 50e-12;
  parameter real    T_LO_STOP = 1.0;
  parameter real    T_LO_RESTART = 1.0;

  // LO pins. lo_p carries the LO and lo_n its complement, delayed by
  // LO_N_DELAY. From T_LO_FAULT to T_LO_MEND, LO_N = "high", "low",
  // "in_phase", "x" or "z" sets lo_n to a miswired, stuck or floating level,
  // and LO_P = "x" puts lo_p at X.
  parameter string  LO_N = "complement";
  parameter string  LO_P = "running";
  parameter real    LO_N_DELAY = 0.0;
  parameter real    T_LO_FAULT = 1.0;
  parameter real    T_LO_MEND = 1.0;

  // RF tones, source EMF in differential peak volts, phase in degrees, and
  // the magnitude of the pin voltage over the source EMF (H_IN)
  parameter real    F1 = 2.47e9;
  parameter real    A1 = 0.02;
  parameter real    PH1 = 0.0;
  parameter real    F2 = 2.48e9;
  parameter real    A2 = 0.0;
  parameter real    PH2 = 0.0;
  parameter real    H_IN = 1.0;

  // common mode on both pins from T_CM on, in volts
  parameter real    V_CM = 0.0;
  parameter real    T_CM = 0.0;

  // record
  parameter real    T_STOP = 130e-9;
  parameter real    T_WRITE = 0.0;
  parameter integer OUT_EVERY = 1;
  parameter string  OUT = "pins.dat";

  // trim code applied
  parameter integer TRIM = 4;

  localparam real PI = 3.14159265358979323846;

  real        rf_p = 0.0;
  real        rf_n = 0.0;
  real        vsrc = 0.0;
  logic       lo = 1'b0;
  logic       lo_p = 1'b0;
  logic       lo_n = 1'b1;
  logic       lo_fault = 1'b0;
  string      lo_n_mode = LO_N;
  string      lo_p_mode = LO_P;
  logic [2:0] trim = TRIM;
  real        if_p, if_n;

  gunradar_mixer #(
    .DT(DT), .VDD(VDD), .TRIM_FIT(TRIM_FIT), .H_G_P(H_G_P), .H_G_N(H_G_N),
    .G1_P(G1_P), .G1_N(G1_N), .A2_P(A2_P), .A2_N(A2_N), .A3_P(A3_P), .A3_N(A3_N),
    .F_HP_P(F_HP_P), .F_HP_N(F_HP_N), .H_G_OFF_P(H_G_OFF_P), .H_G_OFF_N(H_G_OFF_N),
    .G1_OFF_P(G1_OFF_P), .G1_OFF_N(G1_OFF_N), .A2_OFF_P(A2_OFF_P), .A2_OFF_N(A2_OFF_N),
    .A3_OFF_P(A3_OFF_P), .A3_OFF_N(A3_OFF_N), .F_HP_OFF_P(F_HP_OFF_P), .F_HP_OFF_N(F_HP_OFF_N),
    .V_FIT(V_FIT), .G_SW(G_SW), .PHI_SW(PHI_SW), .K3(K3), .K5(K5), .EPS_P(EPS_P), .EPS_N(EPS_N),
    .I_Q_P(I_Q_P), .I_Q_N(I_Q_N), .R_IF_P(R_IF_P), .R_IF_N(R_IF_N), .C_IF(C_IF),
    .HELD_HIGH_P(HELD_HIGH_P), .HELD_HIGH_N(HELD_HIGH_N), .HELD_LOW_P(HELD_LOW_P),
    .HELD_LOW_N(HELD_LOW_N)
  ) dut (
    .rf_p(rf_p), .rf_n(rf_n), .lo_p(lo_p), .lo_n(lo_n), .trim(trim),
    .if_p(if_p), .if_n(if_n)
  );

  // LO, 50 % square wave with lo_p rising mid-edge at T_EDGE/2 + k/F_LO
  // Every edge is placed from its absolute time, so the rounding of each delay
  // to the 1 fs precision does not build up over a long record.
  initial begin
    real rise, fall;
    for (longint k = 0; ; k++) begin
      rise = T_EDGE / 2.0 + k / F_LO;
      fall = rise + 0.5 / F_LO;
      if (rise > T_LO_STOP && rise < T_LO_RESTART) begin
        if (T_LO_RESTART >= T_STOP) break;
        k = longint'($ceil((T_LO_RESTART - T_EDGE / 2.0) * F_LO)) - 1;
        continue;
      end
      #(rise - $realtime);
      lo = 1'b1;
      drive_lo();
      if (fall > T_LO_STOP && fall < T_LO_RESTART) continue;
      #(fall - $realtime);
      lo = 1'b0;
      drive_lo();
    end
  end

  initial
    if (T_LO_FAULT < T_STOP) begin
      #(T_LO_FAULT);
      lo_fault = 1'b1;
      drive_lo();
      if (T_LO_MEND < T_STOP) begin
        #(T_LO_MEND - $realtime);
        lo_fault = 1'b0;
        drive_lo();
      end
    end

  // Both pins are set in the process that moves the LO, so a model step at
  // the time of an edge sees them as it would see an LO driven directly. A
  // delayed complement is a transport delay, so no edge is lost.
  task automatic drive_lo;
    lo_p = (lo_fault && lo_p_mode == "x") ? 1'bx : lo;
    if (!lo_fault || lo_n_mode == "complement") begin
      if (LO_N_DELAY > 0.0)
        lo_n <= #(LO_N_DELAY) ~lo;
      else
        lo_n = ~lo;
    end else if (lo_n_mode == "high")
      lo_n = 1'b1;
    else if (lo_n_mode == "low")
      lo_n = 1'b0;
    else if (lo_n_mode == "in_phase")
      lo_n = lo;
    else if (lo_n_mode == "x")
      lo_n = 1'bx;
    else if (lo_n_mode == "z")
      lo_n = 1'bz;
  endtask

  initial begin
    if (lo_n_mode != "complement" && lo_n_mode != "high" && lo_n_mode != "low"
        && lo_n_mode != "in_phase" && lo_n_mode != "x" && lo_n_mode != "z")
      $fatal(1, "LO_N = %s is none of complement, high, low, in_phase, x, z", LO_N);
    if (lo_p_mode != "running" && lo_p_mode != "x")
      $fatal(1, "LO_P = %s is neither running nor x", LO_P);
  end

  localparam real OMEGA1 = 2.0 * PI * F1;
  localparam real OMEGA2 = 2.0 * PI * F2;
  localparam real PHASE1 = PH1 * PI / 180.0;
  localparam real PHASE2 = PH2 * PI / 180.0;

  // stimulus and record
  // The model steps at k*DT. Each sample reaches the pins half a step before
  // the model's step that uses it (the first at t = 0) and each row is written
  // half a step after, so neither races the model. The step count is kept in
  // a real, which vvp updates faster than an integer.
  initial begin
    real step, last, next_row, t, hold;
    int  file;

    last = $floor(T_STOP / DT + 0.5);
    next_row = $ceil(T_WRITE / DT - 1e-6);
    file = $fopen(OUT, "w");
    if (file == 0) $fatal(1, "cannot open %s", OUT);
    $fdisplay(file, " time vif vrf vsrc vcm");

    hold = DT / 2.0;
    for (step = 0.0; step <= last; step = step + 1.0) begin
      t = step * DT;
      vsrc = A1 * $sin(OMEGA1 * t + PHASE1) + A2 * $sin(OMEGA2 * t + PHASE2);
      rf_p = (t >= T_CM ? V_CM : 0.0) + H_IN * vsrc / 2.0;
      rf_n = (t >= T_CM ? V_CM : 0.0) - H_IN * vsrc / 2.0;
      #(hold);
      hold = DT;

      if (step == next_row) begin
        $fdisplay(file, "%.15e %.15e %.15e %.15e %.15e", t, if_p - if_n, rf_p - rf_n, vsrc,
                  (if_p + if_n) / 2.0);
        next_row = next_row + OUT_EVERY;
      end
    end

    $fclose(file);
    $finish;
  end

endmodule
