// ---------------------------------------------------------------------------
// dolhold_tb.sv - clocked bench around the dolhold model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module dolhold_tb;
  import dolhold_text::*;

  localparam real PERIOD_NS   = 1000.0;
  localparam real FALL_NS     = 501.0;
  localparam real LEVEL_NS    = 750.0;
  localparam real SINE_NS     = 1.0;
  localparam real READ_MAX_NS = PERIOD_NS - FALL_NS;
  localparam real TWO_PI      = 6.283185307179586;

  real        vin = 0.0;
  real        vout;
  logic       clk = 1'b0;
  logic [4:0] trim;

  dolhold_model dut (.vin(vin), .clk(clk), .trim(trim), .vout(vout));

  // Stimulus
  string stimulus_file, out_file;
  real   read_ns = 400.0;
  int    code;
  bit    sine;
  real   levels [$];
  real   amplitude_v, offset_v, frequency_hz, phase_rad;
  int    cycles;
  bit    stimulus_ready = 0;

  function automatic real number_field(string line, int index, int number, string what);
    string text = field(line, index);
    if (!is_number(text) || !is_finite(text.atoreal()))
      $fatal(1, "%s line %0d: %s is not a number ('%s')", stimulus_file, number, what, text);
    return text.atoreal();
  endfunction

  task automatic read_stimulus;
    int    fd;
    int    number = 0;
    string line, text;

    fd = $fopen(stimulus_file, "r");
    if (fd == 0) $fatal(1, "dolhold_tb: cannot open stimulus file '%s'", stimulus_file);

    // Trim code
    if ($fgets(line, fd) == 0) $fatal(1, "%s: empty file", stimulus_file);
    number++;
    line = trimmed(line);
    text = field(line, 1);
    if (field_count(line) != 2 || field(line, 0) != "code" || !is_whole(text))
      $fatal(1, "%s line %0d: '%s' is not 'code N'", stimulus_file, number, line);
    code = $rtoi(text.atoreal());
    if (code < 0 || code > 31)
      $fatal(1, "%s line %0d: code %0d lies outside 0 to 31", stimulus_file, number, code);

    // Kind of input
    if ($fgets(line, fd) == 0) $fatal(1, "%s: no 'levels' or 'sine' line", stimulus_file);
    number++;
    line = trimmed(line);
    if (line == "levels") begin
      sine = 0;
      while ($fgets(line, fd) > 0) begin
        number++;
        line = trimmed(line);
        if (field_count(line) != 1)
          $fatal(1, "%s line %0d: '%s' is not one level", stimulus_file, number, line);
        levels.push_back(number_field(line, 0, number, "level"));
      end
      cycles = levels.size();
      if (cycles == 0) $fatal(1, "%s: no levels", stimulus_file);
    end
    else if (field_count(line) == 6 && field(line, 0) == "sine") begin
      sine         = 1;
      amplitude_v  = number_field(line, 1, number, "amplitude");
      offset_v     = number_field(line, 2, number, "offset");
      frequency_hz = number_field(line, 3, number, "frequency");
      phase_rad    = number_field(line, 4, number, "phase");
      text         = field(line, 5);
      if (!is_whole(text) || text.atoreal() < 1.0)
        $fatal(1, "%s line %0d: cycle count '%s' is not a whole number from 1",
               stimulus_file, number, text);
      cycles = $rtoi(text.atoreal());
      if ($fgets(line, fd) > 0)
        $fatal(1, "%s line %0d: '%s' follows the sine line", stimulus_file, number + 1,
               trimmed(line));
    end
    else
      $fatal(1, "%s line %0d: '%s' is not 'levels' or 'sine A OFFSET F PHASE CYCLES'",
             stimulus_file, number, line);
    $fclose(fd);
  endtask

  // -------------------------------------------------------------------------
  // Clock and readout
  // -------------------------------------------------------------------------
  initial begin : bench
    string read_text;
    int    out;

    if (!$value$plusargs("stimulus=%s", stimulus_file))
      $fatal(1, "dolhold_tb: no stimulus file (+stimulus=FILE)");
    if (!$value$plusargs("out=%s", out_file))
      $fatal(1, "dolhold_tb: no output file (+out=FILE)");
    if ($value$plusargs("read_ns=%s", read_text)) begin
      if (!is_number(read_text)) $fatal(1, "dolhold_tb: read_ns '%s' is not a number", read_text);
      read_ns = read_text.atoreal();
    end
    if (!(read_ns > 0.0 && read_ns < READ_MAX_NS))
      $fatal(1, "dolhold_tb: read_ns %g must lie above 0 and below %g", read_ns, READ_MAX_NS);
    read_stimulus();
    trim = code;
    out = $fopen(out_file, "w");
    if (out == 0) $fatal(1, "dolhold_tb: cannot write '%s'", out_file);
    stimulus_ready = 1;

    for (int k = 0; k < cycles; k++) begin
      #(k * PERIOD_NS - $realtime) clk = 1'b1;
      #(FALL_NS) clk = 1'b0;
      #(read_ns) $fwrite(out, "held %0d %.9e %.9e\n", k, dut.sample, vout);
    end
    $fclose(out);
    $finish;
  end

  // -------------------------------------------------------------------------
  // Input
  // -------------------------------------------------------------------------

  // Level k applies from 750 ns into cycle k - 1, mid-hold, as on the
  // transistor benches. The sine moves on a 1 ns grid, so every sample sees
  // the input at the same point before its sampling instant, which shifts the
  // phase and adds no distortion.
  initial begin : input_drive
    wait (stimulus_ready);
    if (sine)
      forever begin
        vin <= offset_v + amplitude_v * $sin(TWO_PI * frequency_hz * $realtime * 1e-9 + phase_rad);
        #(SINE_NS);
      end
    else begin
      vin <= levels[0];
      for (int k = 1; k < cycles; k++)
        #((k - 1) * PERIOD_NS + LEVEL_NS - $realtime) vin <= levels[k];
    end
  end

endmodule
