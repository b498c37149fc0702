`timescale 1ps/1fs

module bazlc_vco (
  input  logic       en,
  input  logic [2:0] band,
  input  logic [1:0] trim,
  input  real        vtune,
  output logic       clk,
  output real        amplitude
);

  localparam int SWINGS = 6;
  localparam int TUNES = 32;
  localparam real PI = 3.14159265358979;
  localparam real UNSET = 1.0e300;

  // fitted at one corner from block runs
  real inductance, resistance, c_wire;
  real c_active [4][SWINGS];
  real c_bank [8][SWINGS];
  real c_varactor [SWINGS][TUNES];
  real swing [SWINGS];
  real tune [TUNES];
  real amplitude_band [8];
  real growth_tau, turn_on_tau, ring_tau, amplitude_start, well_tau, well_kick, period_jitter;
  int  tunes;

  real well;
  real frequency, frequency_settled, amplitude_final;
  int  seed;

  // linear interpolation on the grids, held at their ends
  function automatic int below_swing(input real a);
    int i;
    for (i = 0; i < SWINGS - 2; i++)
      if (a < swing[i + 1]) return i;
    return SWINGS - 2;
  endfunction

  function automatic int below_tune(input real v);
    int k;
    for (k = 0; k < tunes - 2; k++)
      if (v < tune[k + 1]) return k;
    return tunes - 2;
  endfunction

  function automatic real fraction(input real x, input real low, input real high);
    real f;
    f = (x - low) / (high - low);
    return f < 0.0 ? 0.0 : (f > 1.0 ? 1.0 : f);
  endfunction

  function automatic real active_capacitance(input int code, input real a);
    int i;
    real f;
    i = below_swing(a);
    f = fraction(a, swing[i], swing[i + 1]);
    return c_active[code][i] + f * (c_active[code][i + 1] - c_active[code][i]);
  endfunction

  function automatic real bank_capacitance(input int code, input real a);
    int i;
    real f;
    i = below_swing(a);
    f = fraction(a, swing[i], swing[i + 1]);
    return c_bank[code][i] + f * (c_bank[code][i + 1] - c_bank[code][i]);
  endfunction

  function automatic real varactor_capacitance(input real v, input real a);
    int i, k;
    real f, g, low, high;
    i = below_swing(a);
    f = fraction(a, swing[i], swing[i + 1]);
    k = below_tune(v);
    g = fraction(v, tune[k], tune[k + 1]);
    low = c_varactor[i][k] + g * (c_varactor[i][k + 1] - c_varactor[i][k]);
    high = c_varactor[i + 1][k] + g * (c_varactor[i + 1][k + 1] - c_varactor[i + 1][k]);
    return low + f * (high - low);
  endfunction

  // series loss of the coil: w^2 = 1/(L C) - (R/L)^2
  function automatic real tank_frequency(input int code, input int balance, input real v, input real a);
    real c;
    c = c_wire + active_capacitance(balance, a) + bank_capacitance(code, a) + varactor_capacitance(v, a);
    return $sqrt(1.0 / (inductance * c) - (resistance / inductance) ** 2) / (2.0 * PI);
  endfunction

  // parameter file
  task automatic load(input string path);
    int fd, i, k, count;
    string line, key;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "bazlc_vco: can't open %s", path);
    inductance = UNSET;
    resistance = UNSET;
    c_wire = UNSET;
    growth_tau = UNSET;
    turn_on_tau = UNSET;
    ring_tau = UNSET;
    amplitude_start = UNSET;
    well_tau = UNSET;
    well_kick = UNSET;
    period_jitter = UNSET;
    tunes = 0;
    for (i = 0; i < SWINGS; i++) begin
      swing[i] = UNSET;
      for (k = 0; k < 4; k++) c_active[k][i] = UNSET;
      for (k = 0; k < 8; k++) c_bank[k][i] = UNSET;
      for (k = 0; k < TUNES; k++) c_varactor[i][k] = UNSET;
    end
    for (k = 0; k < 8; k++) amplitude_band[k] = UNSET;
    for (k = 0; k < TUNES; k++) tune[k] = UNSET;

    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "%s", key) != 1) $fatal(1, "bazlc_vco: unread line in %s: %s", path, line);
      if (key == "c_active" || key == "c_bank" || key == "c_varactor") begin
        if ($sscanf(line, "%s %d %d %f", key, k, i, value) != 4) $fatal(1, "bazlc_vco: unread line %s", line);
      end else if (key == "swing" || key == "tune" || key == "amplitude_band") begin
        if ($sscanf(line, "%s %d %f", key, k, value) != 3) $fatal(1, "bazlc_vco: unread line %s", line);
      end else if ($sscanf(line, "%s %f", key, value) != 2) $fatal(1, "bazlc_vco: unread line %s", line);

      if (key == "inductance") inductance = value;
      else if (key == "resistance") resistance = value;
      else if (key == "c_wire") c_wire = value;
      else if (key == "growth_tau") growth_tau = value;
      else if (key == "turn_on_tau") turn_on_tau = value;
      else if (key == "ring_tau") ring_tau = value;
      else if (key == "amplitude_start") amplitude_start = value;
      else if (key == "well_tau") well_tau = value;
      else if (key == "well_kick") well_kick = value;
      else if (key == "period_jitter") period_jitter = value;
      else if (key == "swing" && k >= 0 && k < SWINGS) swing[k] = value;
      else if (key == "tune" && k >= 0 && k < TUNES) begin
        tune[k] = value;
        if (k + 1 > tunes) tunes = k + 1;
      end
      else if (key == "amplitude_band" && k >= 0 && k < 8) amplitude_band[k] = value;
      else if (key == "c_active" && k >= 0 && k < 4 && i >= 0 && i < SWINGS) c_active[k][i] = value;
      else if (key == "c_bank" && k >= 0 && k < 8 && i >= 0 && i < SWINGS) c_bank[k][i] = value;
      else if (key == "c_varactor" && k >= 0 && k < SWINGS && i >= 0 && i < TUNES) c_varactor[k][i] = value;
      else $fatal(1, "bazlc_vco: unknown parameter %s in %s", key, path);
    end
    $fclose(fd);

    // every entry must be given
    count = 0;
    if (inductance == UNSET || resistance == UNSET || c_wire == UNSET || growth_tau == UNSET ||
        turn_on_tau == UNSET || ring_tau == UNSET || amplitude_start == UNSET || well_tau == UNSET ||
        well_kick == UNSET || period_jitter == UNSET || tunes < 2) count++;
    for (i = 0; i < SWINGS; i++) begin
      if (swing[i] == UNSET) count++;
      for (k = 0; k < 4; k++) if (c_active[k][i] == UNSET) count++;
      for (k = 0; k < 8; k++) if (c_bank[k][i] == UNSET) count++;
      for (k = 0; k < tunes; k++) if (c_varactor[i][k] == UNSET) count++;
    end
    for (k = 0; k < 8; k++) if (amplitude_band[k] == UNSET) count++;
    for (k = 0; k < tunes; k++) if (tune[k] == UNSET) count++;
    if (count > 0) $fatal(1, "bazlc_vco: %0d parameters missing from %s", count, path);
  endtask

  real elapsed, half, since, growth;
  realtime last;
  logic enabled;
  string path;

  initial begin
    if (!$value$plusargs("bazlc_params=%s", path)) $fatal(1, "bazlc_vco: no +bazlc_params=FILE");
    if (!$value$plusargs("bazlc_seed=%d", seed)) seed = 1;
    load(path);

    clk = 1'b0;
    amplitude = 0.0;
    enabled = 1'b0;
    #0 well = vtune;

    forever begin
      amplitude_final = amplitude_band[band];
      frequency = tank_frequency(band, trim, well, amplitude > swing[0] ? amplitude : swing[0]);
      frequency_settled = tank_frequency(band, trim, vtune, amplitude_final);

      // one half period while oscillating, else a short step, or until en moves
      last = $realtime;
      if (enabled && amplitude >= 0.1 * amplitude_final) begin
        half = 0.5 / frequency + period_jitter / $sqrt(2.0) * $dist_normal(seed, 0, 1000000) / 1.0e6;
        #(half * 1.0e12) clk = ~clk;
      end else if (!en && amplitude < 1.0e-6 && well == vtune) begin
        clk = 1'b0;
        @(en or vtune);
      end else if (en) begin
        #10 clk = 1'b0;
      end else begin
        clk = 1'b0;
        fork
          #1000;
          @(en);
        join_any
        disable fork;
      end
      elapsed = ($realtime - last) * 1.0e-12;

      // well filter, and envelope dA/dt = (1 - exp(-t/ton)) A/tau (1 - A^2/Af^2), t from enable, solved over the step
      well = well + (vtune - well) * (1.0 - $exp(-elapsed / well_tau));
      if ($abs(well - vtune) < 1.0e-6) well = vtune;
      if (enabled) begin
        growth = elapsed - turn_on_tau * ($exp(-since / turn_on_tau) - $exp(-(since + elapsed) / turn_on_tau));
        since = since + elapsed;
        amplitude = amplitude_final / $sqrt(1.0 + ((amplitude_final / amplitude) ** 2 - 1.0) *
                                            $exp(-2.0 * growth / growth_tau));
      end else
        amplitude = amplitude * $exp(-elapsed / ring_tau);

      // the tank's common mode moves when the tail switches, and the well follows it
      if (en && !enabled) begin
        since = 0.0;
        well = well + well_kick;
        if (amplitude < amplitude_start) amplitude = amplitude_start;
      end else if (!en && enabled) begin
        well = well - well_kick;
      end
      enabled = en;
    end
  end

endmodule
