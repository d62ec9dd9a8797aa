`timescale 1ps/1fs
// Reference-edge model of the doglock loop around the ctrl RTL, with real arithmetic.
module doglock_model (
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,
  output logic        clk_ref,
  output logic        early,
  output logic        fdiv,
  output logic [5:0]  band,
  output logic [63:0] fine,
  output logic        half,
  output logic        prop,
  output logic        bias_en,
  output logic        dco_en,
  output logic        div_en,
  output logic        div_rstn,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic        gear
);

  // LOGIC
  ctrl u_ctrl (
    .clk_ref, .rst_n, .early, .fdiv,
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .band, .fine, .half, .prop, .bias_en, .dco_en, .div_en, .div_rstn,
    .lock, .lol, .cal_fail, .gear
  );

  // PARAMETERS
  real ref_hz, divide, dco_fine_hz, dco_fine_ref_hz, dco_half_hz, dco_prop_hz, dco_settle_s;
  real div_delay_s, ref_delay_s, bbpd_offset_s, bbpd_sigma_s, bbpd_window_s, refbuf_sigma_s;
  real dco_jitter_s, dco_flicker_hz, dco_push_hz_per_v;
  real band_hz [0:63];
  bit  band_listed [0:63];

  task automatic read_params(input string path);
    string  line, name, rest;
    string  names [16];
    bit     seen [16];
    integer fd, fields, index, listed;
    real    value, frequency;

    names = '{"ref_hz", "divide", "dco_fine_hz", "dco_fine_ref_hz", "dco_half_hz", "dco_prop_hz",
              "dco_settle_s", "div_delay_s", "ref_delay_s", "bbpd_offset_s", "bbpd_sigma_s",
              "bbpd_window_s", "refbuf_sigma_s", "dco_jitter_s", "dco_flicker_hz", "dco_push_hz_per_v"};
    foreach (seen[i]) seen[i] = 1'b0;
    foreach (band_listed[i]) band_listed[i] = 1'b0;
    refbuf_sigma_s = 0.0;
    dco_jitter_s = 0.0;
    dco_flicker_hz = 0.0;
    dco_push_hz_per_v = 0.0;
    listed = 0;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "doglock_model: cannot open %s", path);

    while ($fgets(line, fd)) begin
      // comment and blank lines
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      rest = "";
      name = "";
      fields = $sscanf(line, "%s", name);
      if (fields < 1)
        continue;

      if (name == "dco_band") begin
        fields = $sscanf(line, "%s %d %f %s", name, index, frequency, rest);
        if (fields != 3 || index < 0 || index > 63 || frequency <= 0.0)
          $fatal(1, "doglock_model: garbled line in %s: %s", path, line);
        if (band_listed[index])
          $fatal(1, "doglock_model: band %0d listed twice in %s", index, path);
        band_listed[index] = 1'b1;
        band_hz[index] = frequency;
        listed++;
        continue;
      end

      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields != 2)
        $fatal(1, "doglock_model: garbled line in %s: %s", path, line);
      index = -1;
      foreach (names[i])
        if (names[i] == name) index = i;
      if (index < 0)
        $fatal(1, "doglock_model: unknown entry %s in %s", name, path);
      if (seen[index])
        $fatal(1, "doglock_model: entry %s repeated in %s", name, path);
      seen[index] = 1'b1;
      case (index)
        0:  ref_hz = value;
        1:  divide = value;
        2:  dco_fine_hz = value;
        3:  dco_fine_ref_hz = value;
        4:  dco_half_hz = value;
        5:  dco_prop_hz = value;
        6:  dco_settle_s = value;
        7:  div_delay_s = value;
        8:  ref_delay_s = value;
        9:  bbpd_offset_s = value;
        10: bbpd_sigma_s = value;
        11: bbpd_window_s = value;
        12: refbuf_sigma_s = value;
        13: dco_jitter_s = value;
        14: dco_flicker_hz = value;
        15: dco_push_hz_per_v = value;
      endcase
      if (index >= 12 && index <= 14 && !(value >= 0.0))
        $fatal(1, "doglock_model: entry %s is negative in %s", name, path);
    end
    $fclose(fd);

    // the entries from refbuf_sigma_s on are optional
    for (int i = 0; i < 12; i++)
      if (!seen[i])
        $fatal(1, "doglock_model: entry %s missing from %s", names[i], path);
    if (listed < 4 || !band_listed[0] || !band_listed[63])
      $fatal(1, "doglock_model: %s needs at least 4 bands, band 0 and 63 among them", path);

    // piecewise linear between listed bands
    for (int b = 1; b < 63; b++)
      if (!band_listed[b]) begin
        int low, high;
        low = b - 1;
        while (!band_listed[low]) low--;
        high = b + 1;
        while (!band_listed[high]) high++;
        band_hz[b] = band_hz[low] + (band_hz[high] - band_hz[low]) * (b - low) / real'(high - low);
      end
  endtask

  // CASE
  // Plusargs of the model itself. The runner or a testbench may also write dco_offset_hz,
  // start_error_s and the noise switches hierarchically between runs.
  string  params_path;
  integer noise_seed, window_seed, dco_seed;
  real    early_delay_s;                // early settles this long after the clk_ref edge
  real    start_error_s;                // error at the first decision after the divider starts
  real    dco_offset_hz;                // added to every band
  bit     noiseless;
  bit     free_run;                     // the DCO runs at divide * ref_hz whatever the codes
  bit     params_loaded = 1'b0;

  initial begin
    if (!$value$plusargs("params=%s", params_path))
      params_path = "params.txt";
    read_params(params_path);
    if (!$value$plusargs("seed=%d", noise_seed))
      noise_seed = 1;
    window_seed = noise_seed * 7919 + 17;
    dco_seed = noise_seed * 104729 + 31;
    if (!$value$plusargs("early_delay_s=%f", early_delay_s))
      early_delay_s = 0.3e-9;
    if (!$value$plusargs("start_error_s=%f", start_error_s)) begin
      real phase;
      // the reference phase against the divider when it starts, in reference periods
      if (!$value$plusargs("ref_phase=%f", phase))
        phase = 0.0;
      phase = phase - $floor(phase + 0.5);
      start_error_s = phase / ref_hz;
    end
    noiseless = $test$plusargs("noiseless");
    free_run = $test$plusargs("free_run");
    if (!$value$plusargs("dco_offset_hz=%f", dco_offset_hz))
      dco_offset_hz = 0.0;
    params_loaded = 1'b1;
  end

  // DCO
  // The table holds each band with every fine, half and prop line low, and each high line adds
  // its own measured step. A fine unit is large while its line is low, so the steps are positive.
  // A step follows (f / dco_fine_ref_hz)^3, as df/dC does at a fixed inductance.
  function automatic real unit_scale(input real base);
    return (base / dco_fine_ref_hz) ** 3;
  endfunction

  function automatic real dco_hz(input int band_code, input real fine_lines, input real half_line,
                                 input real prop_line);
    real base;
    base = band_hz[band_code] + dco_offset_hz;
    return base + unit_scale(base) * (fine_lines * dco_fine_hz + half_line * dco_half_hz
                                      + prop_line * dco_prop_hz);
  endfunction

  // The whole table moves so that divide * ref_hz falls at the given line levels in band_code.
  task automatic place_lock_point(input int band_code, input real fine_lines, input real half_line,
                                  input real prop_line);
    dco_offset_hz = 0.0;
    repeat (4)
      dco_offset_hz += divide * ref_hz - dco_hz(band_code, fine_lines, half_line, prop_line);
  endtask

  // DCO NOISE
  // Each reference period the DCO runs at a fractional frequency error y, held for the period.
  // White FM draws y afresh, so the timing walks by dco_jitter_s rms a period. Flicker FM is a
  // sum of first-order processes with corners a decade apart, each of variance ln(10) h_{-1},
  // which approximates h_{-1} / f within 0.6 dB from 10 kHz to 5 MHz. It meets the white part,
  // h0 = 2 dco_jitter_s^2 / T, at dco_flicker_hz.
  localparam int  FLICKER_POLES = 4;
  localparam real FLICKER_LOWEST_HZ = 1.0e4;
  real flicker_state [FLICKER_POLES];
  bit  flicker_started = 1'b0;

  function automatic real dco_gaussian();
    return $dist_normal(dco_seed, 0, 1000000) / 1.0e6;
  endfunction

  task automatic dco_noise_step(input real period, output real y);
    real white_level, sigma, pole, decay;
    white_level = 2.0 * dco_jitter_s ** 2 / period;
    y = dco_jitter_s / period * dco_gaussian();
    if (dco_flicker_hz > 0.0) begin
      sigma = $sqrt($ln(10.0) * white_level * dco_flicker_hz);
      pole = FLICKER_LOWEST_HZ;
      for (int i = 0; i < FLICKER_POLES; i++) begin
        decay = $exp(-2.0 * 3.14159265358979 * pole * period);
        if (flicker_started)
          flicker_state[i] = decay * flicker_state[i] + $sqrt(1.0 - decay ** 2) * sigma * dco_gaussian();
        else
          flicker_state[i] = sigma * dco_gaussian();
        y += flicker_state[i];
        pole *= 10.0;
      end
      flicker_started = 1'b1;
    end
  endtask

  // PHASE
  // The phase (DCO cycles) is kept as segments between code changes. In a segment that starts
  // at t0 with phase p0 and frequency f0, the frequency settles to f1 with time constant tau:
  //   f(s) = f1 + (f0 - f1) exp(-s / tau)
  //   phi(s) = p0 + f1 s + (f0 - f1) tau (1 - exp(-s / tau))
  localparam int SEGMENTS = 3;
  real segment_t0 [SEGMENTS];
  real segment_p0 [SEGMENTS];
  real segment_f0 [SEGMENTS];
  real segment_f1 [SEGMENTS];
  int  segments = 0;

  function real settle_fraction(input real s);
    return (dco_settle_s > 0.0) ? 1.0 - $exp(-s / dco_settle_s) : 1.0;
  endfunction

  function int segment_of(input real t);
    for (int k = 0; k < segments - 1; k++)
      if (t >= segment_t0[k]) return k;
    return segments - 1;
  endfunction

  // phase or frequency at time t, from the segment that holds t
  function real segment_value(input real t, input bit want_phase);
    int  k;
    real s;
    if (segments == 0) return 0.0;
    k = segment_of(t);
    s = (t > segment_t0[k]) ? t - segment_t0[k] : 0.0;
    if (want_phase)
      return segment_p0[k] + segment_f1[k] * s
             + (segment_f0[k] - segment_f1[k]) * dco_settle_s * settle_fraction(s);
    return segment_f1[k] + (segment_f0[k] - segment_f1[k]) * (1.0 - settle_fraction(s));
  endfunction

  function real phase_at(input real t);
    return segment_value(t, 1'b1);
  endfunction

  function real frequency_at(input real t);
    return segment_value(t, 1'b0);
  endfunction

  // Time at which the phase reaches target, or -1 when no known segment reaches it.
  function real time_of_phase(input real target);
    int  k;
    real s, f, step;
    k = -1;
    for (int i = segments - 1; i >= 0; i--)
      if (segment_p0[i] <= target) k = i;
    if (k < 0) return -1.0;
    if (segment_f1[k] <= 0.0 && segment_f0[k] <= 0.0)
      return -1.0;
    f = (segment_f1[k] > 0.0) ? segment_f1[k] : segment_f0[k];
    s = (target - segment_p0[k]) / f;
    repeat (4) begin
      f = frequency_at(segment_t0[k] + s);
      if (f <= 0.0) break;
      step = (phase_at(segment_t0[k] + s) - target) / f;
      s -= step;
      if (step < 1.0e-18 && step > -1.0e-18) break;
    end
    return segment_t0[k] + s;
  endfunction

  task automatic new_segment(input real t0, input real f1);
    real p0, f0;
    p0 = phase_at(t0);
    f0 = frequency_at(t0);
    if (f0 <= 0.0) f0 = f1;               // a starting DCO runs at once at its frequency
    if (f1 <= 0.0) f0 = 0.0;
    for (int k = SEGMENTS - 1; k > 0; k--) begin
      segment_t0[k] = segment_t0[k - 1];
      segment_p0[k] = segment_p0[k - 1];
      segment_f0[k] = segment_f0[k - 1];
      segment_f1[k] = segment_f1[k - 1];
    end
    segment_t0[0] = t0;
    segment_p0[0] = p0;
    segment_f0[0] = f0;
    segment_f1[0] = f1;
    if (segments < SEGMENTS) segments++;
  endtask

  // DIVIDER
  // The divider's own phase is chi = phi - origin, and fdiv at the detector rises
  // div_delay_s after chi passes a multiple of divide and falls at the odd half-multiples.
  // In reset every TSPC stage holds q low, and the first div2 edge after release (an even
  // DCO cycle) sets them all, so fdiv rises on it.
  bit  divider_running = 1'b0;
  real divider_origin = 0.0;
  real divider_start_s = 0.0;
  int  divider_next = 0;                // next threshold, in half divider periods

  function real chi_at(input real t);
    return phase_at((t > divider_start_s) ? t : divider_start_s) - divider_origin;
  endfunction

  // REFERENCE
  // ref_in rises half a period after time 0 and every period from then, clk_ref follows it
  // after ref_delay_s.
  logic ref_in = 1'b0;
  real  period_s;
  real  update_delay_ps = 0.001;        // codes are read 1 fs after the edge that registers them

  initial begin
    wait (params_loaded);
    period_s = 1.0 / ref_hz;
    clk_ref = 1'b0;
    forever begin
      #(period_s * 1.0e12 / 2.0) ref_in = 1'b1;
      #(period_s * 1.0e12 / 2.0) ref_in = 1'b0;
    end
  end

  always @(ref_in)
    clk_ref <= #(ref_delay_s * 1.0e12) ref_in;

  // OBSERVABLES
  int  cycle = 0;                       // clk_ref rising edges
  real edge_s;                          // time of the last clk_ref rising edge
  real error_s;                         // fdiv minus clk_ref at the detector, noiseless
  bit  error_valid = 1'b0;
  real noise_s = 0.0;                   // detector noise of the last decision
  bit  decision = 1'b0;                 // early of the last edge, before its delay
  real frequency_hz = 0.0;              // DCO target frequency of the present codes
  real deviation_s = 0.0;               // DCO phase less the ideal phase, in time, at the edge
  real deviation_peak_s = 0.0;          // the same at its extreme inside the cycle just ended

  // DETECTOR
  // The StrongARM compares the edges: early = 1 when error + noise is below the offset. Inside
  // the resolving window the decision is a fair coin.
  function automatic real gaussian();
    return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  task automatic detect();
    real x, r, low, previous_edge, next_edge;
    error_valid = 1'b0;
    noise_s = 0.0;
    decision = 1'b0;
    if (!divider_running || divider_start_s == edge_s) return;

    x = chi_at(edge_s - div_delay_s);
    r = x - divide * $floor(x / divide);
    low = x - r;
    previous_edge = (low >= chi_at(divider_start_s) - 1.0e-9) ? time_of_phase(low + divider_origin) : -1.0;
    next_edge = time_of_phase(low + divide + divider_origin);
    if (r < divide / 2.0 && previous_edge >= 0.0)
      error_s = previous_edge + div_delay_s - edge_s;
    else
      error_s = next_edge + div_delay_s - edge_s;
    error_valid = 1'b1;

    if (!noiseless)
      noise_s = $sqrt(bbpd_sigma_s ** 2 + refbuf_sigma_s ** 2) * gaussian();
    x = error_s + noise_s - bbpd_offset_s;
    if (!noiseless && bbpd_window_s > 0.0 && x > -bbpd_window_s && x < bbpd_window_s)
      decision = $random(window_seed) & 1;
    else
      decision = x < 0.0;
  endtask

  // REFERENCE EDGE
  // A divider held by div_rstn restarts on the edge that releases it, and one that starts with
  // div_en alone starts in an arbitrary state, set by start_error_s.
  event updated;
  bit   realign_pending = 1'b0;

  always @(posedge clk_ref) begin : update
    real f1, nominal, t1, f_start, f_end, s_peak, phase_end, fractional_error;
    bit  running, starting;

    #(update_delay_ps);
    cycle++;
    edge_s = ($realtime - update_delay_ps) * 1.0e-12;

    // extreme of the phase deviation inside the cycle that just ended, where f = nominal
    nominal = divide * ref_hz;
    deviation_peak_s = edge_s - phase_at(edge_s) / nominal;
    if (segments > 0 && segment_f1[0] > 0.0 && dco_settle_s > 0.0) begin
      f_start = segment_f0[0];
      f_end = segment_f1[0];
      if ((f_start - nominal) * (f_end - nominal) < 0.0) begin
        s_peak = dco_settle_s * $ln((f_start - f_end) / (nominal - f_end));
        if (s_peak > 0.0 && s_peak < edge_s - segment_t0[0]) begin
          t1 = segment_t0[0] + s_peak;
          deviation_peak_s = t1 - phase_at(t1) / nominal;
        end
      end
    end

    // codes registered at this edge
    running = bias_en && dco_en;
    if (!running)
      f1 = 0.0;
    else if (free_run)
      f1 = nominal;
    else
      f1 = dco_hz(band, $countones(fine), half, prop);
    frequency_hz = f1;

    // The DCO's stream advances at every edge, so that its draws do not depend on when
    // ctrl starts the DCO.
    if (!noiseless && dco_jitter_s > 0.0) begin
      dco_noise_step(period_s, fractional_error);
      if (running)
        f1 += nominal * fractional_error;
    end
    new_segment(edge_s, f1);
    deviation_s = edge_s - phase_at(edge_s) / nominal;

    // divider start, realignment and stop
    starting = running && div_en && div_rstn && !divider_running;
    if (!(running && div_en && div_rstn)) begin
      divider_running = 1'b0;
      fdiv <= #(div_delay_s * 1.0e12) 1'b0;
    end else if (starting) begin
      divider_running = 1'b1;
      divider_start_s = edge_s;
      phase_end = phase_at(edge_s);
      if (realign_pending)
        divider_origin = 2.0 * $floor(phase_end / 2.0) + 2.0;
      else
        divider_origin = phase_at(edge_s + period_s + start_error_s - div_delay_s) - divide;
      divider_next = $rtoi($floor(chi_at(edge_s) / (divide / 2.0))) + 1;
      fdiv <= #(div_delay_s * 1.0e12) ((divider_next % 2) != 0);
    end
    realign_pending = running && div_en && !div_rstn;

    detect();
    early <= #(early_delay_s * 1.0e12 - update_delay_ps) decision;
    -> updated;
  end

  // FDIV
  // Edges are placed up to the next code change, which cannot move them because the phase
  // reaches the detector div_delay_s later.
  initial begin
    fdiv = 1'b0;
    early = 1'b0;
  end

  always @(updated) begin : feedback
    real next_update, t_edge, now;
    next_update = edge_s + period_s;
    while (divider_running) begin
      t_edge = time_of_phase(divider_next * divide / 2.0 + divider_origin) + div_delay_s;
      if (t_edge >= next_update || t_edge < 0.0) break;
      now = $realtime * 1.0e-12;
      if (t_edge > now)
        #((t_edge - now) * 1.0e12);
      fdiv = (divider_next % 2) == 0;
      divider_next++;
    end
  end

endmodule
