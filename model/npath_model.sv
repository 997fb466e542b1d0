// npath_model: the front end (LNA and taps) and the switched network of kabir_fold
// as real numbers, from the parameters of the block runs (kabir.model writes them;
// architecture "Measurement and closed form"; design review R4, R10).
//
// Nodes (volts, around the output common mode vcm): the ten hold nodes bbkp, bbkn
// (k = 0..4; node 2k + side) and the six tap lines ap, an, bp, bn, cp, cn (nodes
// 10..15). The network is the closed form's (kabir.closedform):
//
//   C v' + G(t) v + [0; i_fe] = 0
//
//   C     hold capacitor c_hold between bbkp and bbkn, c_load from each hold node to
//         ground, and the front end's fitted capacitance E among the lines
//   G(t)  sixty switches, each 1/r_on between its line and hold node while its
//         gate is on (the switch list "sw" of the parameter file: the switch map)
//   i_fe  current into the front end, its six-port fitted to a state-space (vector
//         fit of the measured Y(f) at every sideband, real poles p):
//
//           i_fe = D v_L + E v_L' + sum_p R_p x_p - g_en(t) J(t),   x_p' = p x_p + v_L
//
//         J(t) the Norton current of the front end at the RF tone: per volt of EMF at
//         tone n (RF = n f_lo + f_if), the measured N_n = Y(f_n) v_oc(n), so for
//         u(t) = |U| cos(w t + th)
//
//           J(t) = Re(N_n) u(t) - Im(N_n) u(t - T_rf / 4)
//
//         g_en(t) the enable path: 0 with bias_en low, 1 - exp(-(t - t_on - t_en) / tau_en)
//         from t_en after bias_en rises at t_on (t_en, tau_en from the enable block run;
//         0 and 0 where a bench has not run it: the front end on at once).
//
// Discrete time: steps of h = 1 / (steps_per_lo f_lo). Per step the state update is
// the trapezoidal rule on the nodes with each switch's conductance weighted by the
// part of the step its gate is on (so an edge inside a step counts at its time), and
// the exact first-order-hold update of each pole state,
//
//   x_p(t + h) = e^(p h) x_p(t) + h [(phi1 - phi2) v_L(t) + phi2 v_L(t + h)],
//   phi1 = (e^z - 1) / z,  phi2 = (e^z - 1 - z) / z^2,  z = p h,
//
// which leaves one 16 x 16 linear solve per step. With 1000 steps per LO period it
// agrees with the closed form's conversion matrix on the same parameters within
// ~0.1 dB in HRR3 and HRR7 and 0.01 dB in gain (tests/test_model.py holds it to 0.2
// and 0.02 dB; the band sweep's 25 points agree within 0.2 dB).
//
// Gates: phase s's logic (pg_model) changes at a clk5 edge; its switch gate follows
// d_rise[s] or d_fall[s] later (measured: g0's rise after the clk5 edge that begins
// slot 0, plus each edge's offset from its ideal place in the edge block run).
//
// The analog state runs LAG steps behind simulation time, so that the RF input's
// history (kept at each change of rf_in) covers the step and the quarter period
// before it: the baseband outputs lag the input by LAG h (6.7 ps at 300 MHz).
`timescale 1ps / 1fs

module npath_model #(
    parameter int STEPS_PER_LO = 1000,
    parameter int LAG = 2
) (
    input  real        vdd,
    input  real        rf_in,    // source EMF behind 50 ohm, V
    input  logic       bias_en,
    input  logic [9:0] ph,       // the phases as logic (pg_model)
    output real        bb[10]    // bb0p, bb0n, ..., bb4n, V
);
  localparam int NN = 16;  // nodes
  localparam int NL = 6;  // tap lines
  localparam int NPMAX = 40;  // poles
  localparam int NT = 9;  // tones n = 1 .. NT-1 at most
  localparam int NH = 8192;  // RF history samples
  localparam int NQ = 16;  // gate edges in flight per phase

  // ---- parameters (kabir.model writes them from the block runs) ----
  real f_lo, f_if, vdd_p, vcm, c_hold, c_load, t_en, tau_en, d_rise[10], d_fall[10];
  int npole, nsw, ntone_ok[NT];
  real pole[NPMAX], dmat[NL][NL], emat[NL][NL], rres[NPMAX][NL][NL];
  real n_re[NT][NL], n_im[NT][NL];
  int sw_s[60], sw_line[60], sw_hold[60];
  real sw_g[60];

  task automatic read_params(input string path);
    int fd, c, i, j, k;
    string line, key;
    real v, w;
    int seen[string];
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "npath_model: cannot open the parameter file '%s'", path);
    npole = 0;
    nsw = 0;
    for (i = 0; i < NT; i++) ntone_ok[i] = 0;
    while (!$feof(fd)) begin
      line = "";
      c = $fgets(line, fd);
      if (c == 0) break;
      if (line.len() < 2 || line.getc(0) == "#") continue;
      c = $sscanf(line, "%s", key);
      seen[key] = 1;
      case (key)
        "f_lo": c = $sscanf(line, "%s %g", key, f_lo);
        "f_if": c = $sscanf(line, "%s %g", key, f_if);
        "vdd": c = $sscanf(line, "%s %g", key, vdd_p);
        "vcm": c = $sscanf(line, "%s %g", key, vcm);
        "c_hold": c = $sscanf(line, "%s %g", key, c_hold);
        "c_load": c = $sscanf(line, "%s %g", key, c_load);
        "t_en": c = $sscanf(line, "%s %g", key, t_en);
        "tau_en": c = $sscanf(line, "%s %g", key, tau_en);
        "d_rise": begin c = $sscanf(line, "%s %d %g", key, i, v); d_rise[i] = v; end
        "d_fall": begin c = $sscanf(line, "%s %d %g", key, i, v); d_fall[i] = v; end
        "pole": begin
          c = $sscanf(line, "%s %d %g", key, i, v);
          if (i >= NPMAX) $fatal(1, "npath_model: pole %0d: at most %0d poles", i, NPMAX);
          pole[i] = v;
          if (i + 1 > npole) npole = i + 1;
        end
        "d": begin c = $sscanf(line, "%s %d %d %g", key, i, j, v); dmat[i][j] = v; end
        "e": begin c = $sscanf(line, "%s %d %d %g", key, i, j, v); emat[i][j] = v; end
        "r": begin c = $sscanf(line, "%s %d %d %d %g", key, k, i, j, v); rres[k][i][j] = v; end
        "norton": begin
          c = $sscanf(line, "%s %d %d %g %g", key, k, i, v, w);
          if (k < 1 || k >= NT) $fatal(1, "npath_model: tone %0d out of range", k);
          n_re[k][i] = v;
          n_im[k][i] = w;
          ntone_ok[k] = 1;
        end
        "sw": begin
          c = $sscanf(line, "%s %d %d %d %g", key, i, j, k, v);
          if (nsw >= 60) $fatal(1, "npath_model: more than 60 switches");
          sw_s[nsw] = i;
          sw_line[nsw] = j;
          sw_hold[nsw] = k;
          sw_g[nsw] = 1.0 / v;
          nsw++;
        end
        default: $fatal(1, "npath_model: unknown parameter '%s' in %s", key, path);
      endcase
      if (c < 2) $fatal(1, "npath_model: unreadable line in %s: %s", path, line);
    end
    $fclose(fd);
    if (!seen.exists("f_lo") || !seen.exists("c_hold") || !seen.exists("c_load") || !seen.exists("t_en") || !seen.exists("tau_en")
        || !seen.exists("vcm") || !seen.exists("d_rise") || !seen.exists("d_fall") || !seen.exists("d")
        || !seen.exists("e") || npole == 0 || nsw != 60 || ntone_ok[1] == 0)
      $fatal(1, "npath_model: %s lacks a parameter (f_lo, c_hold, c_load, t_en, tau_en, vcm, edges, D, E, poles, 60 switches, tone 1)", path);
    for (i = 0; i < 10; i++)
      if (!(d_rise[i] > 0.0) || !(d_fall[i] > 0.0))
        $fatal(1, "npath_model: gate delays of phase %0d must be positive", i);
  endtask

  // ---- state ----
  real v[NN];  // node voltages now (analog time ta)
  real x[NPMAX][NL];  // pole states
  real ta;  // analog time, s
  real h;  // step, s
  bit lvl[10];  // gate levels at ta
  real qt[10][NQ];  // gate edges in flight: time, level
  bit qv[10][NQ];
  int qh[10], qn[10];
  real t_on;  // bias_en's last rise
  real t_g0;  // gate 0's first rise (0 until then): the phases' start for the measurement
  bit en_on;

  // RF history: (time, EMF) at each change of rf_in, and its period from rising zero
  // crossings, taken when two in a row agree (the tone's frequency picks the Norton
  // current; a tone that is not one of the parameters' stops the model).
  real ht[NH], hu[NH];
  int hn;  // samples written
  real t_zc, t_rf, p_last;  // last rising zero crossing, RF period (0: unknown), last raw period

  function automatic real u_at(real t);
    // EMF at time t by linear interpolation in the history (0 before it starts)
    int lo, hi, mid;
    if (hn == 0) return 0.0;
    lo = (hn > NH) ? hn - NH : 0;
    hi = hn - 1;
    if (t >= ht[hi % NH]) return hu[hi % NH];
    if (t < ht[lo % NH]) return 0.0;
    while (hi - lo > 1) begin  // ht[lo] <= t < ht[hi]
      mid = (lo + hi) / 2;
      if (ht[mid % NH] <= t) lo = mid;
      else hi = mid;
    end
    return hu[lo % NH] + (hu[hi % NH] - hu[lo % NH]) * (t - ht[lo % NH]) / (ht[hi % NH] - ht[lo % NH]);
  endfunction

  always @(rf_in) begin : record_rf
    real t, up;
    t = $realtime * 1e-12;
    if (hn > 0 && t <= ht[(hn - 1) % NH]) hn--;  // a second change at one time: keep the last
    if (hn > 0) begin
      up = hu[(hn - 1) % NH];
      if (up < 0.0 && rf_in >= 0.0) begin
        real tz;
        tz = ht[(hn - 1) % NH] + (t - ht[(hn - 1) % NH]) * (0.0 - up) / (rf_in - up);
        // a period counts once two in a row agree within 1% (one spans a change of tone)
        if (t_zc > 0.0) begin
          if (p_last > 0.0 && (tz - t_zc) > 0.99 * p_last && (tz - t_zc) < 1.01 * p_last) t_rf = tz - t_zc;
          p_last = tz - t_zc;
        end
        t_zc = tz;
      end
    end
    ht[hn % NH] = t;
    hu[hn % NH] = rf_in;
    hn++;
  end

  // The tone's harmonic index n, from the RF period measured (0 while unknown).
  function automatic int tone_n();
    int n;
    if (t_rf <= 0.0) return 0;
    n = $rtoi(1.0 / (t_rf * f_lo) + 0.5);
    if (n < 1 || n >= NT || ntone_ok[n] == 0)
      $fatal(1, "npath_model: RF at %g Hz is not at a tone n f_lo + f_if the parameters hold (n = %0d)",
             1.0 / t_rf, n);
    return n;
  endfunction

  function automatic real g_en(real t);
    if (!en_on || t < t_on + t_en) return 0.0;
    if (tau_en <= 0.0) return 1.0;
    return 1.0 - $exp(-(t - t_on - t_en) / tau_en);
  endfunction

  // gate edges: phase logic change at a clk5 edge -> switch gate edge d later
  bit ph_last[10];
  for (genvar s = 0; s < 10; s++) begin : gate
    always @(ph[s]) if (ph[s] !== ph_last[s]) begin
      ph_last[s] = ph[s];
      if (qn[s] >= NQ) $fatal(1, "npath_model: too many gate edges in flight on phase %0d", s);
      qt[s][(qh[s] + qn[s]) % NQ] = $realtime * 1e-12 + (ph[s] ? d_rise[s] : d_fall[s]);
      qv[s][(qh[s] + qn[s]) % NQ] = ph[s];
      qn[s]++;
    end
  end

  // (edge events and kept levels: a simulator may wake a block without a change)
  always @(posedge bias_en) begin
    en_on = 1;
    t_on = $realtime * 1e-12;
  end
  always @(negedge bias_en) en_on = 0;

  // share of [t0, t1] that phase s's gate is on; consumes its edges up to t1
  function automatic real on_share(int s, real t0, real t1);
    real acc, tc, te;
    bit l;
    acc = 0.0;
    tc = t0;
    l = lvl[s];
    while (qn[s] > 0 && qt[s][qh[s]] <= t1) begin
      te = (qt[s][qh[s]] > t0) ? qt[s][qh[s]] : t0;
      if (l) acc += te - tc;
      tc = te;
      l = qv[s][qh[s]];
      if (s == 0 && l && t_g0 == 0.0) t_g0 = te;
      qh[s] = (qh[s] + 1) % NQ;
      qn[s]--;
    end
    if (l) acc += t1 - tc;
    lvl[s] = l;
    return acc / (t1 - t0);
  endfunction

  // ---- one step of the state update, ta -> ta + h ----
  real a[NN][NN + 1], cm[NN][NN];

  // C: hold capacitors and pin loads, the front end's E among the lines
  task automatic capacitances();
    for (int i = 0; i < NN; i++) for (int j = 0; j < NN; j++) cm[i][j] = 0.0;
    for (int q = 0; q < 5; q++) begin
      cm[2*q][2*q] += c_hold + c_load;
      cm[2*q+1][2*q+1] += c_hold + c_load;
      cm[2*q][2*q+1] -= c_hold;
      cm[2*q+1][2*q] -= c_hold;
    end
    for (int i = 0; i < NL; i++) for (int j = 0; j < NL; j++) cm[10+i][10+j] += emat[i][j];
  endtask

  task automatic step();
    real t0, t1, share[10], g, z, ez[NPMAX], p1[NPMAX], p2[NPMAX], k[NL][NL], xi[NL], j0[NL], j1[NL];
    real gm[NN][NN], piv, f, vn[NN], s, u0, u0q, u1, u1q, e0, e1;
    int i, j, q, r, n;
    t0 = ta;
    t1 = ta + h;
    for (i = 0; i < 10; i++) share[i] = on_share(i, t0, t1);
    for (i = 0; i < NN; i++) for (j = 0; j < NN; j++) gm[i][j] = 0.0;
    // G: the switches, weighted by their gates' share of the step
    for (q = 0; q < nsw; q++) begin
      g = sw_g[q] * share[sw_s[q]];
      i = sw_line[q];
      j = sw_hold[q];
      gm[i][i] += g;
      gm[j][j] += g;
      gm[i][j] -= g;
      gm[j][i] -= g;
    end
    // pole updates: x(t1) = ez x(t0) + h (p1 - p2) v_L(t0) + h p2 v_L(t1)
    for (q = 0; q < npole; q++) begin
      z = pole[q] * h;
      ez[q] = $exp(z);
      p1[q] = (ez[q] - 1.0) / z;
      p2[q] = (ez[q] - 1.0 - z) / (z * z);
    end
    for (i = 0; i < NL; i++) begin
      xi[i] = 0.0;
      for (j = 0; j < NL; j++) begin
        k[i][j] = 0.0;
        for (q = 0; q < npole; q++) begin
          k[i][j] += rres[q][i][j] * h * p2[q];
          // R (x(t0) + ez x(t0) + h (p1 - p2) v(t0)): both ends' known parts
          xi[i] += rres[q][i][j] * ((1.0 + ez[q]) * x[q][j] + h * (p1[q] - p2[q]) * v[10+j]);
        end
      end
    end
    // the Norton currents at both ends of the step: J = Re(N_n) u(t) - Im(N_n) u(t - T_rf/4)
    n = tone_n();
    if (n > 0) begin
      e0 = g_en(t0);
      e1 = g_en(t1);
      u0 = u_at(t0);
      u0q = u_at(t0 - t_rf / 4.0);
      u1 = u_at(t1);
      u1q = u_at(t1 - t_rf / 4.0);
    end
    for (i = 0; i < NL; i++) begin
      j0[i] = (n > 0) ? e0 * (n_re[n][i] * u0 - n_im[n][i] * u0q) : 0.0;
      j1[i] = (n > 0) ? e1 * (n_re[n][i] * u1 - n_im[n][i] * u1q) : 0.0;
    end
    // trapezoidal rule: (C/h + G/2 + [0; (D + K)/2]) v1 = (C/h - G/2) v0 - [0; (D v0 + xi - J0 - J1)/2]
    for (i = 0; i < NN; i++) begin
      s = 0.0;
      for (j = 0; j < NN; j++) begin
        a[i][j] = cm[i][j] / h + 0.5 * gm[i][j];
        s += (cm[i][j] / h - 0.5 * gm[i][j]) * v[j];
      end
      a[i][NN] = s;
    end
    for (i = 0; i < NL; i++) begin
      s = xi[i] - j0[i] - j1[i];
      for (j = 0; j < NL; j++) begin
        a[10+i][10+j] += 0.5 * (dmat[i][j] + k[i][j]);
        s += dmat[i][j] * v[10+j];
      end
      a[10+i][NN] -= 0.5 * s;
    end
    // Gaussian elimination, partial pivoting
    for (q = 0; q < NN; q++) begin
      r = q;
      for (i = q + 1; i < NN; i++) if ((a[i][q] < 0 ? -a[i][q] : a[i][q]) > (a[r][q] < 0 ? -a[r][q] : a[r][q])) r = i;
      if (r != q)
        for (j = q; j <= NN; j++) begin
          f = a[q][j];
          a[q][j] = a[r][j];
          a[r][j] = f;
        end
      piv = a[q][q];
      if (piv == 0.0) $fatal(1, "npath_model: singular step matrix at %g s", t1);
      for (i = q + 1; i < NN; i++) begin
        f = a[i][q] / piv;
        if (f != 0.0) for (j = q; j <= NN; j++) a[i][j] -= f * a[q][j];
      end
    end
    for (i = NN - 1; i >= 0; i--) begin
      s = a[i][NN];
      for (j = i + 1; j < NN; j++) s -= a[i][j] * vn[j];
      vn[i] = s / a[i][i];
    end
    for (q = 0; q < npole; q++)
      for (j = 0; j < NL; j++) x[q][j] = ez[q] * x[q][j] + h * ((p1[q] - p2[q]) * v[10+j] + p2[q] * vn[10+j]);
    for (i = 0; i < NN; i++) v[i] = vn[i];
    ta = t1;
  endtask

  string param_file;
  initial begin
    if (!$value$plusargs("kabir_fold_params=%s", param_file)) param_file = "kabir_fold_model.params";
    read_params(param_file);
    capacitances();
    h = 1.0 / (STEPS_PER_LO * f_lo);
    ta = 0.0;
    t_g0 = 0.0;
    for (int i = 0; i < NN; i++) v[i] = 0.0;
    for (int q = 0; q < NPMAX; q++) for (int j = 0; j < NL; j++) x[q][j] = 0.0;
    for (int i = 0; i < 10; i++) begin
      lvl[i] = 0;
      qh[i] = 0;
      qn[i] = 0;
      bb[i] = vcm;
    end
    forever begin
      #(h * 1e12);
      while (ta + h <= $realtime * 1e-12 - LAG * h) begin
        step();
        for (int i = 0; i < 10; i++) bb[i] = vcm + v[i];
      end
    end
  end
endmodule
