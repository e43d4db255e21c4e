`timescale 1ns/1ps

module modulator_model (
  input  logic       clk,
  input  logic       rsti,
  input  logic       cal,
  input  logic [5:0] trim,
  input  logic       chop,
  input  real        vin,
  output logic       bs
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.141592653589793;
  localparam int  MAX_SECTIONS = 16;

  // BS is valid 40 ns after CLK rises, at the latest
  localparam real BS_DELAY = 40.0;

  // noise streams
  localparam int KTC = 0;
  localparam int WHITE = 1;
  localparam int FLICKER = 2;
  localparam int SWAP = FLICKER + MAX_SECTIONS;

  // corner parameters
  real fclk, vfs, temp_c, vdd;
  real cs1, ci1, cg, cp1;
  real cs2a, cs2b, ci2;
  real gain1, fu1, gain2, fu2;
  real window;
  real white1;
  int  flicker_sections;
  real flicker_pole[0:MAX_SECTIONS-1];
  real flicker_gain[0:MAX_SECTIONS-1];
  real vos[0:63];
  real vos_cal[0:63];
  bit  known[0:63];
  bit  known_cal[0:63];
  bit  missing[0:63];
  bit  missing_cal[0:63];
  real vos2;

  // chopped first stage
  real cgate, chop_suppression, vos_chop;
  bit  known_cgate, known_suppression, known_vos_chop;

  bit ktc_on, white_on, flicker_on, ota2_offset_on, swap_on;
  longint unsigned state[0:MAX_SECTIONS+2];
  real spare[0:MAX_SECTIONS+2];
  bit  has_spare[0:MAX_SECTIONS+2];

  // integrator outputs and the values held at the end of p1, volts differential
  real x1, x2;
  real u_held, x1_held, x2_held;
  real flicker_state[0:MAX_SECTIONS-1];
  logic y, y_held, reset_p2;
  logic swapped;

  // parameter file

  task automatic check_index(input string path, input string name, input int index, input int low, input int high);
    if (index < low || index > high) $fatal(1, "%s: %s lies outside %0d to %0d", path, name, low, high);
  endtask

  task automatic load(input string path);
    int fd, count, index;
    string name;
    real value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open parameter file %s", path);
    flicker_sections = 0;
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count != 2) begin
        if (!$feof(fd)) $fatal(1, "%s: unreadable line", path);
      end else if (name == "fclk") fclk = value;
      else if (name == "vfs") vfs = value;
      else if (name == "temp_c") temp_c = value;
      else if (name == "vdd") vdd = value;
      else if (name == "cs1") cs1 = value;
      else if (name == "ci1") ci1 = value;
      else if (name == "cg") cg = value;
      else if (name == "cp1") cp1 = value;
      else if (name == "cs2a") cs2a = value;
      else if (name == "cs2b") cs2b = value;
      else if (name == "ci2") ci2 = value;
      else if (name == "gain1") gain1 = value;
      else if (name == "fu1") fu1 = value;
      else if (name == "gain2") gain2 = value;
      else if (name == "fu2") fu2 = value;
      else if (name == "window") window = value;
      else if (name == "white1") white1 = value;
      else if (name == "vos2") vos2 = value;
      else if (name == "cgate") begin
        cgate = value;
        known_cgate = 1'b1;
      end
      else if (name == "chop_suppression") begin
        chop_suppression = value;
        known_suppression = 1'b1;
      end
      else if (name == "vos_chop") begin
        vos_chop = value;
        known_vos_chop = 1'b1;
      end
      else if ($sscanf(name, "vos_cal_%d", index) == 1) begin
        check_index(path, name, index, 0, 63);
        vos_cal[index] = value;
        known_cal[index] = 1'b1;
      end
      else if ($sscanf(name, "vos_%d", index) == 1) begin
        check_index(path, name, index, 0, 63);
        vos[index] = value;
        known[index] = 1'b1;
      end
      else if ($sscanf(name, "flicker_pole_%d", index) == 1) begin
        check_index(path, name, index, 1, MAX_SECTIONS);
        flicker_pole[index - 1] = value;
        if (index > flicker_sections) flicker_sections = index;
      end
      else if ($sscanf(name, "flicker_gain_%d", index) == 1) begin
        check_index(path, name, index, 1, MAX_SECTIONS);
        flicker_gain[index - 1] = value;
      end
      else $fatal(1, "%s: unknown parameter %s", path, name);
    end
    $fclose(fd);
    if (fclk <= 0 || vfs <= 0 || vdd <= 0 || ci1 <= 0 || ci2 <= 0 || gain1 <= 0 || gain2 <= 0 || fu1 <= 0 || fu2 <= 0 || window <= 0)
      $fatal(1, "%s: a loop parameter is missing", path);
  endtask

  // seeded gaussian samples, one xorshift stream for each source

  function automatic longint unsigned splitmix(input longint unsigned seed);
    longint unsigned z;
    z = seed + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  function automatic real uniform(input int stream);
    longint unsigned s;
    s = state[stream];
    s ^= s << 13;
    s ^= s >> 7;
    s ^= s << 17;
    state[stream] = s;
    return (real'(s >> 11) + 1.0) * 2.0 ** -53;
  endfunction

  // box-muller gives two samples a draw; the second is kept for the next call
  function automatic real gauss(input int stream);
    real radius, angle;
    if (has_spare[stream]) begin
      has_spare[stream] = 1'b0;
      return spare[stream];
    end
    radius = $sqrt(-2.0 * $ln(uniform(stream)));
    angle = 2.0 * PI * uniform(stream);
    spare[stream] = radius * $sin(angle);
    has_spare[stream] = 1'b1;
    return radius * $cos(angle);
  endfunction

  initial begin
    string path;
    int seed, noise;

    if (!$value$plusargs("params=%s", path)) path = "params.txt";
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("noise=%d", noise)) noise = 1;
    ktc_on = noise != 0;
    white_on = noise != 0;
    flicker_on = noise != 0;
    ota2_offset_on = noise != 0;
    swap_on = noise != 0;
    if ($value$plusargs("ktc=%d", noise)) ktc_on = noise != 0;
    if ($value$plusargs("white=%d", noise)) white_on = noise != 0;
    if ($value$plusargs("flicker=%d", noise)) flicker_on = noise != 0;
    if ($value$plusargs("ota2_offset=%d", noise)) ota2_offset_on = noise != 0;
    if ($value$plusargs("swap=%d", noise)) swap_on = noise != 0;
    load(path);
    for (int stream = 0; stream <= MAX_SECTIONS + 2; stream++)
      state[stream] = splitmix(64'(seed) * 1000 + 64'(stream));
    // flicker sections start from their stationary spread, so the record needs no warm-up
    for (int k = 0; k < MAX_SECTIONS; k++)
      flicker_state[k] = (flicker_on && k < flicker_sections)
          ? gauss(FLICKER + k) * flicker_gain[k] / $sqrt(1.0 - flicker_pole[k] ** 2) : 0.0;
    x1 = 0.0;
    x2 = 0.0;
    y = 1'b1;
    y_held = 1'b1;
    reset_p2 = 1'b1;
    swapped = 1'b0;
    bs = 1'b0;
  end

  // input-referred noise of OTA1 and the sampling switches, one sample a clock

  function automatic real input_noise(input real beta);
    real kelvin, total, sample, flicker_sign;
    kelvin = temp_c + 273.15;
    total = 0.0;
    if (ktc_on) total += gauss(KTC) * $sqrt(4.0 * BOLTZMANN * kelvin / cs1);
    if (white_on) total += gauss(WHITE) * $sqrt(white1 * PI / 2.0 * beta * fu1);
    flicker_sign = swapped ? -(1.0 - 2.0 / chop_suppression) : 1.0;
    for (int k = 0; k < flicker_sections; k++) begin
      sample = flicker_on ? gauss(FLICKER + k) : 0.0;
      flicker_state[k] = flicker_pole[k] * flicker_state[k] + flicker_gain[k] * sample;
      total += swapped ? flicker_sign * flicker_state[k] : flicker_state[k];
    end
    return total;
  endfunction

  // a swap moves the pair's gate charge between the summing nodes, which locks the
  // gate noise held in p1 and the chopper switches' kT/C into ci1
  function automatic real swap_noise();
    real kelvin, beta_p1, held;
    kelvin = temp_c + 273.15;
    beta_p1 = ci1 / (ci1 + cgate);
    held = white1 * PI / 2.0 * beta_p1 * fu1 + BOLTZMANN * kelvin / cgate;
    return gauss(SWAP) * $sqrt(held) * 2.0 * cgate / cs1;
  endfunction

  task automatic check_chop();
    if (!known_cgate || !known_suppression || !known_vos_chop)
      $fatal(1, "chop toggled, but cgate, chop_suppression or vos_chop is missing from the parameter file");
    // below 1 the chopped offset exceeds the straight one, as with a chopper that
    // does not swap, and the same form still holds for the flicker
    if (cgate <= 0.0 || chop_suppression <= 0.0)
      $fatal(1, "cgate and chop_suppression, straight over chopped offset, must be positive");
  endtask

  // each output of an overloaded integrator stops at a rail, so the differential
  // output is clipped at +-vdd. The loop equations alone would let it run away.
  function automatic real clip(input real value);
    return value > vdd ? vdd : value < -vdd ? -vdd : value;
  endfunction

  // p1 ends: cs1 holds the input, cs2a holds x1, cg holds x2. The chop phases change
  // early in p1, so the chop state of this clock is the one present now.

  always @(negedge clk) begin
    real beta1;
    logic swap;
    swap = (chop === 1'b1 && !cal) != swapped;
    if (swap) begin
      check_chop();
      swapped = !swapped;
    end
    beta1 = ci1 / (ci1 + cp1 + cs1 + (cal ? 0.0 : cg));
    u_held = vin + input_noise(beta1);
    if (swap && swap_on) u_held += swap_noise();
    x1_held = x1;
    x2_held = x2;
    y_held = y;
    reset_p2 = rsti;
  end

  // p2 ends at the rising edge: finish both integrations, then the comparator decides

  always @(posedge clk) begin
    real switched, cap_held, cap_total, beta, settle, target, offset, offset2, ydac;

    if (reset_p2 || rsti) begin
      x1 = 0.0;
      x2 = 0.0;
    end else begin
      ydac = y_held ? vfs : -vfs;
      offset = cal ? vos_cal[trim] : vos[trim];
      if (swapped) offset = 2.0 * vos_chop - offset;
      if (cal && !known_cal[trim]) missing_cal[trim] = 1'b1;
      if (!cal && !known[trim]) missing[trim] = 1'b1;
      offset2 = ota2_offset_on ? vos2 : 0.0;

      // first integrator, finite gain and settling in the p2 window
      switched = cs1 + (cal ? 0.0 : cg);
      cap_held = ci1 * (1.0 + 1.0 / gain1) + cp1 / gain1;
      cap_total = ci1 * (1.0 + 1.0 / gain1) + (cp1 + switched) / gain1;
      target = (cap_held * x1 + cs1 * (u_held - ydac) - (cal ? 0.0 : cg * x2_held) - switched * offset) / cap_total;
      beta = ci1 / (ci1 + cp1 + switched);
      settle = $exp(-2.0 * PI * beta * fu1 * window);
      x1 = clip(target + (x1 - target) * settle);

      // second integrator; its input capacitance is left out, as it moves the leakage by a few percent of 1/gain2
      switched = cs2a + cs2b;
      cap_held = ci2 * (1.0 + 1.0 / gain2);
      cap_total = ci2 * (1.0 + 1.0 / gain2) + switched / gain2;
      target = (cap_held * x2 + cs2a * x1_held - cs2b * ydac - switched * offset2) / cap_total;
      beta = ci2 / (ci2 + switched);
      settle = $exp(-2.0 * PI * beta * fu2 * window);
      x2 = clip(target + (x2 - target) * settle);
    end

    y = x2 > 0.0;
    bs <= #(BS_DELAY) y;
  end

  // a code used without its offset from the parameter file is reported, so the
  // bench can simulate it and run again
  final
    for (int code = 0; code < 64; code++) begin
      if (missing[code]) $display("missing offset: code %0d cal 0", code);
      if (missing_cal[code]) $display("missing offset: code %0d cal 1", code);
    end

  // rsti shorts both integrators at once, also with the clock stopped
  always @(posedge rsti) begin
    x1 = 0.0;
    x2 = 0.0;
  end

endmodule
