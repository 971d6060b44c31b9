// ---------------------------------------------------------------------------
// dolhold.sv - real-number model of the dolhold macro
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// ---------------------------------------------------------------------------
// Text helpers for the parameter and stimulus files
// ---------------------------------------------------------------------------
package dolhold_text;

  // Icarus reads "\r" as a plain r, so the white space goes by code
  function automatic bit is_space(byte c);
    return c == 8'h20 || c == 8'h09 || c == 8'h0a || c == 8'h0d;
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // Icarus refuses a string literal beside a string in a ternary
  function automatic string trimmed(string text);
    int first = 0;
    int last  = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic string before_comment(string text);
    for (int i = 0; i < text.len(); i++)
      if (text[i] == "#") begin
        if (i == 0) return "";
        return text.substr(0, i - 1);
      end
    return text;
  endfunction

  // C decimal float with optional sign, point and exponent
  function automatic bit is_number(string text);
    int i      = 0;
    int digits = 0;
    int powers = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; powers++; end
      if (powers == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  // string.atoi() reads "+2" as 0, so whole numbers go through atoreal
  function automatic bit is_whole(string text);
    real value;
    if (!is_number(text)) return 0;
    value = text.atoreal();
    return is_finite(value) && value == $floor(value);
  endfunction

  function automatic bit is_name(string text);
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++)
      if (!(is_digit(text[i]) || text[i] == "_" ||
            (text[i] >= "a" && text[i] <= "z") || (text[i] >= "A" && text[i] <= "Z")))
        return 0;
    return 1;
  endfunction

  function automatic int field_count(string text);
    int count = 0;
    for (int i = 0; i < text.len(); i++)
      if (!is_space(text[i]) && (i == 0 || is_space(text[i - 1]))) count++;
    return count;
  endfunction

  function automatic string field(string text, int wanted);
    int count = -1;
    int first = 0;
    for (int i = 0; i < text.len(); i++) begin
      if (!is_space(text[i]) && (i == 0 || is_space(text[i - 1]))) begin
        count++;
        first = i;
      end
      if (count == wanted && !is_space(text[i]) && (i == text.len() - 1 || is_space(text[i + 1])))
        return text.substr(first, i);
    end
    return "";
  endfunction

endpackage

// ---------------------------------------------------------------------------
// Model
// ---------------------------------------------------------------------------
module dolhold_model #(
  parameter string PARAMETER_FILE = "",
  parameter real   STEP_NS        = 1.0
) (
  input  real       vin,
  input  wire       clk,
  input  wire [4:0] trim,
  output real       vout
);
  import dolhold_text::*;

  localparam int  CODE_NEUTRAL    = 16;
  localparam int  GAIN_POINTS_MAX = 16;
  localparam int  ENTRIES_MAX     = 64;
  localparam int  ITERATIONS_MAX  = 50;
  localparam real CONVERGED_V     = 1e-12;
  localparam real DELAY_MAX_S     = 500e-9;
  localparam real NEPER_PER_DB    = 0.11512925464970229;

  // Parameters of the macro
  real vdd_v, vcm_v, park_v;
  real sample_delay_s, hold_delay_s;
  real pedestal_v, offset_v, offset_step_v;
  real offset_gain;
  real slew_rise_vps, slew_fall_vps, tau_rise_s, tau_fall_s;
  real droop_low_level_v, droop_low_vps, droop_high_level_v, droop_high_vps;
  int  gain_points;
  real gain_level_v [0:GAIN_POINTS_MAX-1];
  real gain_db      [0:GAIN_POINTS_MAX-1];

  // Entries of the parameter file
  string source;
  int    entries = 0;
  string entry_name  [0:ENTRIES_MAX-1];
  real   entry_value [0:ENTRIES_MAX-1];
  int    entry_line  [0:ENTRIES_MAX-1];
  bit    entry_used  [0:ENTRIES_MAX-1];

  // State of the hold
  bit  ready = 0;
  real sample;
  int  code;
  real held;
  real target;
  real level;
  bit  rising;

  // -------------------------------------------------------------------------
  // Parameter file
  // -------------------------------------------------------------------------
  task automatic read_entries;
    int    fd;
    int    number = 0;
    int    equal;
    string line, name, text;

    fd = $fopen(source, "r");
    if (fd == 0) $fatal(1, "dolhold_model: cannot open parameter file '%s'", source);

    while ($fgets(line, fd) > 0) begin
      number++;
      line = trimmed(before_comment(line));
      if (line.len() == 0) continue;

      equal = -1;
      for (int i = line.len() - 1; i >= 0; i--) if (line[i] == "=") equal = i;
      if (equal <= 0 || equal == line.len() - 1)
        $fatal(1, "%s line %0d: '%s' is not 'name = value'", source, number, line);
      name = trimmed(line.substr(0, equal - 1));
      text = trimmed(line.substr(equal + 1, line.len() - 1));
      if (!is_name(name))
        $fatal(1, "%s line %0d: '%s' is not an entry name", source, number, name);
      if (!is_number(text))
        $fatal(1, "%s line %0d: %s is not a number ('%s')", source, number, name, text);
      if (!is_finite(text.atoreal()))
        $fatal(1, "%s line %0d: %s is not finite ('%s')", source, number, name, text);
      for (int k = 0; k < entries; k++)
        if (entry_name[k] == name)
          $fatal(1, "%s line %0d: %s repeated (first on line %0d)", source, number, name, entry_line[k]);
      if (entries == ENTRIES_MAX)
        $fatal(1, "%s line %0d: more than %0d entries", source, number, ENTRIES_MAX);

      entry_name[entries]  = name;
      entry_value[entries] = text.atoreal();
      entry_line[entries]  = number;
      entry_used[entries]  = 0;
      entries++;
    end
    $fclose(fd);
  endtask

  function automatic real required(string name);
    for (int k = 0; k < entries; k++)
      if (entry_name[k] == name) begin
        entry_used[k] = 1;
        return entry_value[k];
      end
    $fatal(1, "%s: entry %s is missing", source, name);
  endfunction

  function automatic void check(bit holds, string rule);
    if (!holds) $fatal(1, "%s: %s", source, rule);
  endfunction

  task automatic load_parameters;
    real points;

    source = PARAMETER_FILE;
    if (source == "" && !$value$plusargs("params=%s", source))
      $fatal(1, "dolhold_model: no parameter file (+params=FILE)");
    read_entries();

    vdd_v              = required("vdd_v");
    vcm_v              = required("vcm_v");
    sample_delay_s     = required("sample_delay_s");
    hold_delay_s       = required("hold_delay_s");
    park_v             = required("park_v");
    pedestal_v         = required("pedestal_v");
    offset_v           = required("offset_v");
    offset_step_v      = required("offset_step_v");
    offset_gain         = required("offset_gain");
    slew_rise_vps      = required("slew_rise_vps");
    slew_fall_vps      = required("slew_fall_vps");
    tau_rise_s         = required("tau_rise_s");
    tau_fall_s         = required("tau_fall_s");
    droop_low_level_v  = required("droop_low_level_v");
    droop_low_vps      = required("droop_low_vps");
    droop_high_level_v = required("droop_high_level_v");
    droop_high_vps     = required("droop_high_vps");

    points = required("gain_points");
    check(points == $floor(points) && points >= 2 && points <= GAIN_POINTS_MAX,
          $sformatf("gain_points must be a whole number from 2 to %0d", GAIN_POINTS_MAX));
    gain_points = $rtoi(points);
    for (int k = 0; k < gain_points; k++) begin
      gain_level_v[k] = required($sformatf("gain_level_v_%0d", k));
      gain_db[k]      = required($sformatf("gain_db_%0d", k));
    end

    for (int k = 0; k < entries; k++)
      if (!entry_used[k])
        $fatal(1, "%s line %0d: unknown entry %s", source, entry_line[k], entry_name[k]);

    // Physical limits
    check(vdd_v > 0.0, "vdd_v must be positive");
    check(vcm_v > 0.0 && vcm_v < vdd_v, "vcm_v must lie between 0 and vdd_v");
    check(park_v >= 0.0 && park_v <= vdd_v, "park_v must lie between 0 and vdd_v");
    check(offset_gain >= 1.0, "offset_gain must be at least 1");
    check(slew_rise_vps > 0.0, "slew_rise_vps must be positive");
    check(slew_fall_vps > 0.0, "slew_fall_vps must be positive");
    check(tau_rise_s > 0.0, "tau_rise_s must be positive");
    check(tau_fall_s > 0.0, "tau_fall_s must be positive");
    check(sample_delay_s >= 0.0 && sample_delay_s < DELAY_MAX_S,
          "sample_delay_s must lie from 0 to below 500 ns");
    check(hold_delay_s >= 0.0 && hold_delay_s < DELAY_MAX_S,
          "hold_delay_s must lie from 0 to below 500 ns");
    check(hold_delay_s >= sample_delay_s, "hold_delay_s must not precede sample_delay_s");
    check(droop_high_level_v > droop_low_level_v,
          "droop_high_level_v must lie above droop_low_level_v");
    for (int k = 1; k < gain_points; k++)
      check(gain_level_v[k] > gain_level_v[k - 1],
            $sformatf("gain_level_v_%0d must lie above gain_level_v_%0d", k, k - 1));
  endtask

  // -------------------------------------------------------------------------
  // Gain, target and droop
  // -------------------------------------------------------------------------

  // integral of 10^(-(db + slope x)/20) over x from 0 to span
  function automatic real segment_area(real db, real slope, real span);
    real exponent = NEPER_PER_DB * slope * span;
    real inverse  = 10.0 ** (-db / 20.0);
    if (exponent > -1e-9 && exponent < 1e-9) return inverse * span * (1.0 - exponent / 2.0);
    return inverse * span * (1.0 - $exp(-exponent)) / exponent;
  endfunction

  // integral of 1/A from the first gain point to the level
  function automatic real inverse_gain_area(real to_level);
    int  last = gain_points - 1;
    real area = 0.0;
    real span;
    if (to_level <= gain_level_v[0])
      return segment_area(gain_db[0], 0.0, to_level - gain_level_v[0]);
    for (int k = 0; k < last; k++) begin
      span = gain_level_v[k + 1] - gain_level_v[k];
      if (to_level < gain_level_v[k + 1]) span = to_level - gain_level_v[k];
      area += segment_area(gain_db[k], (gain_db[k + 1] - gain_db[k])
                                       / (gain_level_v[k + 1] - gain_level_v[k]), span);
      if (to_level <= gain_level_v[k + 1]) return area;
    end
    return area + segment_area(gain_db[last], 0.0, to_level - gain_level_v[last]);
  endfunction

  function automatic real gain_error(real output_level);
    return inverse_gain_area(output_level) - inverse_gain_area(vcm_v);
  endfunction

  // fixed point of v = h - offset_gain * gain_error(v)
  function automatic real settled_output(real held_value);
    real guess = held_value;
    real next;
    for (int n = 0; n < ITERATIONS_MAX; n++) begin
      next = held_value - offset_gain * gain_error(guess);
      if (next - guess < CONVERGED_V && guess - next < CONVERGED_V) return next;
      guess = next;
    end
    $fatal(1, "%s: output level for held %.6f V does not converge in %0d iterations",
           source, held_value, ITERATIONS_MAX);
  endfunction

  // clamped beyond the two droop points
  function automatic real droop_rate(real at_level);
    real fraction = (at_level - droop_low_level_v) / (droop_high_level_v - droop_low_level_v);
    if (fraction < 0.0) fraction = 0.0;
    if (fraction > 1.0) fraction = 1.0;
    return droop_low_vps + fraction * (droop_high_vps - droop_low_vps);
  endfunction

  // -------------------------------------------------------------------------
  // Output motion over one step
  // -------------------------------------------------------------------------
  function automatic real moved(real from_level, real goal, real step_s);
    real slew      = rising ? slew_rise_vps : slew_fall_vps;
    real tau       = rising ? tau_rise_s : tau_fall_s;
    real error     = goal - from_level;
    real direction = error < 0.0 ? -1.0 : 1.0;
    real slewing_s = (direction * error - slew * tau) / slew;

    if (slewing_s >= step_s) return from_level + direction * slew * step_s;
    if (slewing_s > 0.0) begin
      error   = direction * slew * tau;
      step_s -= slewing_s;
    end
    return goal - error * $exp(-step_s / tau);
  endfunction

  // -------------------------------------------------------------------------
  // Track and hold
  // -------------------------------------------------------------------------
  initial begin
    load_parameters();
    level = park_v;
    vout  = park_v;
    ready = 1;
  end

  always @(posedge clk) begin
    wait (ready);
    level = park_v;
    vout <= park_v;
  end

  // vout moves by nonblocking updates, so a reader at a step's time sees the
  // previous step and never races the model
  always @(negedge clk) begin : hold
    wait (ready);

    // Sampling instant
    #(sample_delay_s * 1e9);
    if (clk !== 1'b0) $fatal(1, "dolhold_model: clk is not low at the sampling instant");
    if ($isunknown(trim)) $fatal(1, "dolhold_model: trim is unknown at the sampling instant");
    if (!is_finite(vin)) $fatal(1, "dolhold_model: vin is %g at the sampling instant", vin);
    sample = vin;
    code   = trim;
    held   = sample + pedestal_v + offset_v + offset_step_v * (code - CODE_NEUTRAL);
    target = settled_output(held);

    // Hold loop closes
    #((hold_delay_s - sample_delay_s) * 1e9);
    target = target + droop_rate(target) * (hold_delay_s - sample_delay_s);
    rising = target >= level;
    forever begin
      #(STEP_NS);
      if (clk !== 1'b0) disable hold;
      target = target + droop_rate(target) * STEP_NS * 1e-9;
      level  = moved(level, target, STEP_NS * 1e-9);
      vout  <= level;
    end
  end

endmodule
