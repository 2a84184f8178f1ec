// gailad_model: real-number model of the gailad filter, its trim DAC and its comparator.
//
// One filter period per CLK rising edge, in the drawn phasing (design/ladder.py): INTEG1 and
// INTEG3 transfer in phi1, INTEG2 in phi2; INTEG1's source damping is delayed (its V1 branch
// samples V1 at the end of phi2), INTEG3's load damping is delay-free (its damping capacitor sits
// between OUT and the summing node in phi1). OUT is V3 at the end of phi2.
//
// Charge at a summing node (per side, capacitances in cap_cmim units, voltages differential).
// The OTA gives OUT = A (x_in + vos); its summing node sits at x = vos - g(v), with
//   g(v) = v / a0 * (1 + kc (v / vsw)^2),   kc = (a0 / asw - 1) / 3,
// so the incremental gain is a0 at v = 0 and asw at v = vsw (the OTA bench's gain at its swing).
// In the transfer phase every sampling capacitor C_s,i gives up the charge of its sampled input
// v_i (signed: a crossed branch samples -V), the delay-free damping capacitor C_d joins the
// feedback, and the DAC adds its charge q (below). Charge conservation from the hold phase:
//   (C_int + C_d) v + C_t g(v) = C_int v' + (C_int + C_p) g(v') + sum_i C_s,i v_i
//                                + (C_t - C_int - C_p) vos + q,
//   C_t = C_int + C_d + sum_i C_s,i + C_p        (v' = the output before the transfer)
// solved for v by Newton's method. The OTA does not quite settle in the phase:
//   v_end = v' + (1 - eps) (v - v')
// In the hold phase only INTEG1 sees a charge (the DAC's phi2 half):
//   C_int v + (C_int + C_p) g(v) = C_int v' + (C_int + C_p) g(v') + q.
// With a0 -> infinity, eps = 0 and no errors these are ladder.py's equations:
//   V2(n+1/2) = V2(n-1/2) + a2 [V1(n) - V3(n)]
//   V1(n+1)   = V1h + a1 [Vin(n+1/2) - V1h - V2(n+1/2)] + a1 q/2,   V1h = V1(n) + a1 q/2
//   V3(n+1)   = V3(n) + a3 [V2(n+1/2) - V3(n+1)]
//
// Trim DAC (convention of cells/gailad_dac.sp: i_p - i_n = (2 (code + DITHER) - 128) I_u into
// INTEG1's summing nodes; a larger code drives OUT more negative). One LSB (2 I_u) moves OUT's DC
// level by dac_lsb_v through INTEG1's transresistance (1 - a1/2) R_eq/2 (ladder.py, DR-13), so its
// charge per period, in C_u volts, is q_lsb = 2 dac_lsb_v / (1 - a1/2), half in each phase. Bit k
// weighs 2^k + dac_inl_bk LSB, DITHER dac_dither_lsb LSB.
//
// Comparator: at each CLK rising edge with CONN = 1 and CMP_EN = 1 it decides on OUT of the period
// that ends there: CMP = (s V3 + cmp_vos + n > 0), s = -1 with SWAP = 1, n a seeded normal draw of
// cmp_noise_vrms (from +seed=N). It holds CMP otherwise.
//
// An unknown (x or z) TRIM bit, DITHER or CAL is taken as 0 for that period, counted in
// unknown_periods and warned, so that a bench can fail on it (before its first reset the logic's
// outputs are unknown).
//
// Parameters: +params=FILE, one "name value" a line, '#' comments; every name of PNAME is needed,
// no other is allowed; model/README.md lists them with their units and where each comes from.

`timescale 1ns / 1ps

module gailad_model (
  input  logic       clk,        // 10 MHz CLK; one filter period per rising edge
  input  real        vin_diff,   // differential input, V, sampled at the end of phi2
  input  logic [6:0] trim,       // trim code from gailad_cal
  input  logic       dither, cal, conn, swap, cmp_en,
  output logic       cmp,        // latched decision, strobed at CLK's rising edge
  output real        vout_diff   // OUT at the end of phi2 of the last period, V
);

  localparam int NP = 44;
  string PNAME [NP] = '{
    "cu_units", "c1_units", "l2_units", "c3_units",
    "cerr_c1", "cerr_l2", "cerr_c3",
    "cerr_1vin", "cerr_1v1", "cerr_1v2", "cerr_2v1", "cerr_2v3", "cerr_3v2", "cerr_3v3",
    "cpar_1", "cpar_2", "cpar_3",
    "a0_1", "a0_2", "a0_3", "asw_1", "asw_2", "asw_3", "vsw_1", "vsw_2", "vsw_3",
    "eps_1", "eps_2", "eps_3", "vos_1", "vos_2", "vos_3",
    "dac_lsb_v", "dac_mid", "dac_dither_lsb",
    "dac_inl_b0", "dac_inl_b1", "dac_inl_b2", "dac_inl_b3", "dac_inl_b4", "dac_inl_b5",
    "dac_inl_b6",
    "cmp_vos", "cmp_noise_vrms"};

  real pval [NP];
  bit  pseen [NP];
  bit  loaded = 1'b0;
  int  seed;

  // ---- the parts, in cap_cmim units (per side) and SI units
  real cint [1:3];      // integrating capacitors C1, L2, C3
  real cp [1:3];        // summing-node parasitics
  real c1vin, c1v1, c1v2, c2v1, c2v3, c3v2, c3d;   // sampling branches; c3d: INTEG3's damping
  real ct [1:3];        // all capacitance on each summing node in its transfer phase
  real a0 [1:3], kc [1:3], vsw [1:3], eps [1:3], vos [1:3];
  real qlsb;            // one LSB's charge per period, units x V
  real dac_mid, dac_dith, dac_w [0:6];
  real cmp_vos, cmp_noise;

  // ---- state: each integrator's output at the end of the last phase, the sampled input
  real v1 = 0.0, v2 = 0.0, v3 = 0.0;
  real s_in = 0.0;
  int  unknown_periods = 0;   // periods that began with TRIM, DITHER or CAL unknown (each warned)

  initial begin
    cmp = 1'b0;
    vout_diff = 0.0;
    load_params();
  end

  function automatic int pindex(input string name);
    for (int i = 0; i < NP; i++)
      if (PNAME[i] == name) return i;
    return -1;
  endfunction

  function automatic real p(input string name);
    int i;
    i = pindex(name);
    if (i < 0 || !pseen[i]) $fatal(1, "gailad_model: parameter %s not loaded", name);
    return pval[i];
  endfunction

  task automatic load_params();
    string fname, line, name, rest;
    real val;
    int fd, n, lineno, i, hash;
    if (loaded) return;
    if (!$value$plusargs("params=%s", fname)) $fatal(1, "gailad_model: no +params=FILE");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "gailad_model: no +seed=N");
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "gailad_model: cannot open %s", fname);
    for (i = 0; i < NP; i++) pseen[i] = 1'b0;
    lineno = 0;
    while ($fgets(line, fd)) begin
      lineno++;
      hash = -1;
      for (i = 0; i < line.len(); i++)
        if (hash < 0 && line[i] == "#") hash = i;
      if (hash >= 0) line = line.substr(0, hash - 1);
      name = "";
      rest = "";
      n = $sscanf(line, "%s %f %s", name, val, rest);
      if (n <= 0 && name == "") continue;          // blank or comment
      if (n != 2) $fatal(1, "gailad_model: %s line %0d is not 'name value': %s", fname, lineno, line);
      if (val != val) $fatal(1, "gailad_model: %s line %0d: not a number", fname, lineno);
      i = pindex(name);
      if (i < 0) $fatal(1, "gailad_model: %s line %0d: unknown parameter %s", fname, lineno, name);
      if (pseen[i]) $fatal(1, "gailad_model: %s line %0d: %s given twice", fname, lineno, name);
      pval[i] = val;
      pseen[i] = 1'b1;
    end
    $fclose(fd);
    for (i = 0; i < NP; i++)
      if (!pseen[i]) $fatal(1, "gailad_model: %s has no parameter %s", fname, PNAME[i]);

    // capacitors: drawn counts with their relative errors
    cint[1] = p("c1_units") * (1.0 + p("cerr_c1"));
    cint[2] = p("l2_units") * (1.0 + p("cerr_l2"));
    cint[3] = p("c3_units") * (1.0 + p("cerr_c3"));
    c1vin = p("cu_units") * (1.0 + p("cerr_1vin"));
    c1v1  = p("cu_units") * (1.0 + p("cerr_1v1"));
    c1v2  = p("cu_units") * (1.0 + p("cerr_1v2"));
    c2v1  = p("cu_units") * (1.0 + p("cerr_2v1"));
    c2v3  = p("cu_units") * (1.0 + p("cerr_2v3"));
    c3v2  = p("cu_units") * (1.0 + p("cerr_3v2"));
    c3d   = p("cu_units") * (1.0 + p("cerr_3v3"));
    cp[1] = p("cpar_1");
    cp[2] = p("cpar_2");
    cp[3] = p("cpar_3");
    ct[1] = cint[1] + c1vin + c1v1 + c1v2 + cp[1];
    ct[2] = cint[2] + c2v1 + c2v3 + cp[2];
    ct[3] = cint[3] + c3d + c3v2 + cp[3];
    // OTAs
    a0[1] = p("a0_1");   a0[2] = p("a0_2");   a0[3] = p("a0_3");
    vsw[1] = p("vsw_1"); vsw[2] = p("vsw_2"); vsw[3] = p("vsw_3");
    kc[1] = (p("a0_1") / p("asw_1") - 1.0) / 3.0;
    kc[2] = (p("a0_2") / p("asw_2") - 1.0) / 3.0;
    kc[3] = (p("a0_3") / p("asw_3") - 1.0) / 3.0;
    eps[1] = p("eps_1"); eps[2] = p("eps_2"); eps[3] = p("eps_3");
    vos[1] = p("vos_1"); vos[2] = p("vos_2"); vos[3] = p("vos_3");
    for (i = 1; i <= 3; i++) begin
      if (!(a0[i] > 1.0) || !(vsw[i] > 0.0) || kc[i] < 0.0 || !(eps[i] >= 0.0 && eps[i] < 1.0))
        $fatal(1, "gailad_model: OTA %0d parameters out of range (a0 > 1, 0 < asw <= a0, vsw > 0, 0 <= eps < 1)", i);
      if (!(cint[i] > 0.0) || cp[i] < 0.0)
        $fatal(1, "gailad_model: integrator %0d capacitors out of range", i);
    end
    if (!(p("cu_units") > 0.0)) $fatal(1, "gailad_model: cu_units must be positive");
    // trim DAC: LSB charge from its DC step at OUT through (1 - a1/2)/2 per C_u volt (design a1)
    qlsb = p("cu_units") * 2.0 * p("dac_lsb_v") / (1.0 - p("cu_units") / (2.0 * p("c1_units")));
    dac_mid = p("dac_mid");
    dac_dith = p("dac_dither_lsb");
    dac_w[0] = 1.0 + p("dac_inl_b0");
    dac_w[1] = 2.0 + p("dac_inl_b1");
    dac_w[2] = 4.0 + p("dac_inl_b2");
    dac_w[3] = 8.0 + p("dac_inl_b3");
    dac_w[4] = 16.0 + p("dac_inl_b4");
    dac_w[5] = 32.0 + p("dac_inl_b5");
    dac_w[6] = 64.0 + p("dac_inl_b6");
    // comparator
    cmp_vos = p("cmp_vos");
    cmp_noise = p("cmp_noise_vrms");
    if (cmp_noise < 0.0) $fatal(1, "gailad_model: cmp_noise_vrms must not be negative");
    loaded = 1'b1;
  endtask

  // summing-node error of OTA k at output v (without its offset)
  function automatic real g(input int k, input real v);
    real r;
    r = v / vsw[k];
    return v / a0[k] * (1.0 + kc[k] * r * r);
  endfunction

  function automatic real dg(input int k, input real v);
    real r;
    r = v / vsw[k];
    return (1.0 + 3.0 * kc[k] * r * r) / a0[k];
  endfunction

  // balance: solve cf v + cs g_k(v) = rhs (monotonic in v)
  function automatic real balance(input int k, input real cf, input real cs, input real rhs);
    real v, f, dv;
    v = rhs / cf;
    for (int it = 0; it < 50; it++) begin
      f = cf * v + cs * g(k, v) - rhs;
      dv = f / (cf + cs * dg(k, v));
      v = v - dv;
      if (dv < 1e-13 && dv > -1e-13) return v;
    end
    $fatal(1, "gailad_model: OTA %0d's charge equation did not converge", k);
    return v;
  endfunction

  // transfer phase of integrator k: vp = output before, cd = delay-free damping capacitance,
  // qin = sum_i C_s,i v_i (signed), q = DAC charge (units x V)
  function automatic real transfer(input int k, input real vp, input real cd, input real qin,
                                   input real q);
    real rhs, v;
    rhs = cint[k] * vp + (cint[k] + cp[k]) * g(k, vp) + qin + (ct[k] - cint[k] - cp[k]) * vos[k] + q;
    v = balance(k, cint[k] + cd, ct[k], rhs);
    return vp + (1.0 - eps[k]) * (v - vp);
  endfunction

  // hold phase of integrator k with a charge q on its summing node
  function automatic real hold(input int k, input real vp, input real q);
    return balance(k, cint[k], cint[k] + cp[k], cint[k] * vp + (cint[k] + cp[k]) * g(k, vp) + q);
  endfunction

  // one normal draw (Box-Muller) from the seeded stream
  function automatic real gauss();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
  endfunction

  real code, q, d;

  always @(posedge clk) begin
    if (!loaded) load_params();
    // DAC: the code and DITHER of the period that ends at this edge, its charge per period
    if ((^{trim, dither, cal}) === 1'bx) begin
      unknown_periods++;
      $warning("gailad_model: TRIM, DITHER or CAL unknown at %t (taken as 0)", $time);
    end
    code = (dither === 1'b1) ? dac_dith : 0.0;
    for (int b = 0; b < 7; b++)
      if (trim[b] === 1'b1) code = code + dac_w[b];
    q = -(code - dac_mid) * qlsb;
    // phi1: INTEG1 (Vin, V1 and V2 sampled at the end of phi2; V1, V2 crossed) and INTEG3 (V2
    // direct, damping delay-free) transfer; half the DAC's charge reaches C1
    begin
      real n1, n3;
      n1 = transfer(1, v1, 0.0, c1vin * s_in - c1v1 * v1 - c1v2 * v2, 0.5 * q);
      n3 = transfer(3, v3, c3d, c3v2 * v2, 0.0);
      v1 = n1;
      v3 = n3;
    end
    // phi2: INTEG2 transfers V1 and V3 (sampled at the end of phi1; V3 crossed); INTEG1 holds and
    // takes the DAC's other half after INTEG2 has sampled V1
    v2 = transfer(2, v2, 0.0, c2v1 * v1 - c2v3 * v3, 0.0);
    v1 = hold(1, v1, 0.5 * q);
    // end of phi2: OUT; the input branch samples INP - INN (VOCM on both sides while CAL = 1)
    s_in = (cal === 1'b1) ? 0.0 : vin_diff;
    vout_diff <= v3;
    if (conn === 1'b1 && cmp_en === 1'b1) begin
      d = (swap === 1'b1 ? -v3 : v3) + cmp_vos + cmp_noise * gauss();
      cmp <= (d > 0.0);
    end
  end

endmodule
