// gunradar mixer model, quad side driven by injected signal currents

`timescale 1s/1fs

module tb_quad;

  // model step and quad side
  parameter real    DT = 25e-12;
  parameter real    VDD = 1.8;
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

  // LO
  parameter real    F_LO = 2.45e9;
  parameter real    T_EDGE = 50e-12;

  // injected current, peak amperes into the p side and its negative into the n side
  parameter real    F_INJ = 2.47e9;
  parameter real    I_INJ = 10e-6;

  // record
  parameter real    T_STOP = 130e-9;
  parameter real    T_WRITE = 0.0;
  parameter integer OUT_EVERY = 1;
  parameter string  OUT = "quad.dat";

  localparam real PI = 3.14159265358979323846;
  localparam real OMEGA = 2.0 * PI * F_INJ;

  real  i_p = 0.0;
  real  i_n = 0.0;
  logic lo_p = 1'b0;
  logic lo_n = 1'b1;
  real  if_p, if_n;

  gunradar_mixer_quad #(
    .DT(DT), .VDD(VDD), .G_SW(G_SW), .PHI_SW(PHI_SW), .K3(K3), .K5(K5),
    .EPS_P(EPS_P), .EPS_N(EPS_N), .I_Q_P(I_Q_P), .I_Q_N(I_Q_N),
    .R_IF_P(R_IF_P), .R_IF_N(R_IF_N), .C_IF(C_IF),
    .HELD_HIGH_P(HELD_HIGH_P), .HELD_HIGH_N(HELD_HIGH_N), .HELD_LOW_P(HELD_LOW_P),
    .HELD_LOW_N(HELD_LOW_N)
  ) dut (
    .i_p(i_p), .i_n(i_n), .lo_p(lo_p), .lo_n(lo_n), .if_p(if_p), .if_n(if_n)
  );

  // LO, 50 % square wave with lo_p rising mid-edge at T_EDGE/2 + k/F_LO
  // Every edge is placed from its absolute time, so the rounding of each delay
  // to the 1 fs precision does not build up over a long record.
  initial begin
    real target;
    for (longint k = 0; ; k++) begin
      target = T_EDGE / 2.0 + k / F_LO;
      #(target - $realtime);
      lo_p = 1'b1;
      lo_n = 1'b0;
      target = T_EDGE / 2.0 + (k + 0.5) / F_LO;
      #(target - $realtime);
      lo_p = 1'b0;
      lo_n = 1'b1;
    end
  end

  // stimulus and record
  // Each sample reaches the quad side half a step before the model's step
  // that uses it (the first at t = 0) and each row is written half a step
  // after, so neither races the model.
  initial begin
    real step, last, next_row, t, hold;
    int  file;

    last = $floor(T_STOP / DT + 0.5);
    next_row = $ceil(T_WRITE / DT - 1e-6);
    file = $fopen(OUT, "w");
    if (file == 0) $fatal(1, "cannot open %s", OUT);
    $fdisplay(file, " time vif iinj");

    hold = DT / 2.0;
    for (step = 0.0; step <= last; step = step + 1.0) begin
      t = step * DT;
      i_p = I_INJ * $sin(OMEGA * t);
      i_n = -i_p;
      #(hold);
      hold = DT;

      if (step == next_row) begin
        $fdisplay(file, "%.15e %.15e %.15e", t, if_p - if_n, i_p);
        next_row = next_row + OUT_EVERY;
      end
    end

    $fclose(file);
    $finish;
  end

endmodule
