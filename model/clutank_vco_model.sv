// ----------------------------------------------------------------------------
// clutank_vco_model.sv      real-number VCO, tune clamp and divide-by-4
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

// The table file comes from the plusarg named by TABLES_ARG when it is given,
// otherwise from TABLES, so two instances in one bench can read two corners.
module clutank_vco_model #(
  parameter string TABLES     = "",
  parameter string TABLES_ARG = "tables",
  parameter real   CLAMP_NS   = 50.0,
  parameter real   STEP_NS    = 0.2
) (
  input  logic       en,
  input  logic [4:0] band,
  input  logic       hold,
  input  real        tune_request,
  output logic       div4,
  output real        tune,
  output real        frequency
);

  // --------------------------------------------------------------------------
  // Constants and tables
  // --------------------------------------------------------------------------

  localparam real PI          = 3.14159265358979324;
  localparam int  UNITS       = 31;
  localparam int  MAX_POINTS  = 256;
  localparam real SETTLED_V   = 1.0e-5;
  localparam real EDGE_NS     = 1.0e-6;

  string corner;
  int    seed;
  real   vdd;
  real   half_vdd;
  real   inductance;
  real   series_resistance;
  real   fixed_bottom;
  real   fixed_top;
  real   amplitude_bottom_vpp;
  real   amplitude_top_vpp;
  real   startup_ns;

  int    points;
  real   tune_points    [MAX_POINTS];
  real   varactor_bottom[MAX_POINTS];
  real   varactor_top   [MAX_POINTS];
  int    bottom_count;
  int    top_count;
  int    unit_bit        [UNITS];
  real   unit_on         [UNITS];
  real   unit_off        [UNITS];
  bit    unit_seen       [UNITS];
  real   tank_capacitance[32];
  real   top_share       [32];
  real   damping;

  localparam int KEYS = 13;

  string key_names       [KEYS];
  bit    key_seen        [KEYS];
  bit    even_grid;
  real   grid_step;
  bit    loaded = 1'b0;

  // --------------------------------------------------------------------------
  // Tank equation
  // --------------------------------------------------------------------------

  // The swing grows from band 0 to band 31, and the varactor's capacitance
  // under it is taken between the tables at the two end bands by the code.
  // Procedural loops are slow in vvp, so a table on an even grid is
  // indexed directly and only an uneven one is searched.
  function automatic real varactor(input int code, input real volts);
    int  segment;
    real fraction;
    real bottom;
    real top;
    if (even_grid) begin
      segment = $rtoi($floor((volts - tune_points[0]) / grid_step));
      if (segment < 0)
        segment = 0;
      else if (segment > points - 2)
        segment = points - 2;
    end else begin
      segment = 0;
      while (segment < points - 2 && volts >= tune_points[segment + 1])
        segment++;
    end
    fraction = (volts - tune_points[segment])
             / (tune_points[segment + 1] - tune_points[segment]);
    bottom   = varactor_bottom[segment]
             + (varactor_bottom[segment + 1] - varactor_bottom[segment]) * fraction;
    top      = varactor_top[segment]
             + (varactor_top[segment + 1] - varactor_top[segment]) * fraction;
    return bottom + (top - bottom) * top_share[code];
  endfunction

  // tank_capacitance holds the fixed part and the bank, damping (R/L)^2
  function automatic real frequency_at(input int code, input real volts);
    real capacitance;
    real omega_squared;
    capacitance   = tank_capacitance[code] + varactor(code, volts);
    omega_squared = 1.0 / (inductance * capacitance) - damping;
    if (capacitance <= 0.0 || omega_squared <= 0.0)
      $fatal(1, "clutank_vco_model: no oscillation in band %0d at %.3f V (C = %g F)",
             code, volts, capacitance);
    return $sqrt(omega_squared) / (2.0 * PI);
  endfunction

  // Bit 0 has unit 0, bit 1 units 1 and 2, bit 2 units 3 to 6, and so on
  function automatic int bit_of_unit(input int index);
    return $clog2(index + 2) - 1;
  endfunction

  // --------------------------------------------------------------------------
  // Table file
  // --------------------------------------------------------------------------

  string path;
  string words[$];

  function automatic void split_words(input string line);
    int    first;
    byte   character;
    words.delete();
    first = -1;
    for (int index = 0; index <= line.len(); index++) begin
      character = (index < line.len()) ? line[index] : 8'h20;
      if (character == 8'h20 || character == 8'h09 || character == 8'h0a
          || character == 8'h0d) begin
        if (first >= 0)
          words.push_back(line.substr(first, index - 1));
        first = -1;
      end else if (first < 0) begin
        first = index;
      end
    end
  endfunction

  // Plain decimal with an optional exponent, because $sscanf stops quietly
  // at the first character that does not fit and would accept 1.2x.
  function automatic bit is_number(input string text);
    int  index;
    int  digits;
    byte character;
    index  = 0;
    digits = 0;
    if (text.len() == 0)
      return 1'b0;
    if (text[0] == "+" || text[0] == "-")
      index++;
    while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
      index++;
      digits++;
    end
    if (index < text.len() && text[index] == ".") begin
      index++;
      while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
        index++;
        digits++;
      end
    end
    if (digits == 0)
      return 1'b0;
    if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
      index++;
      if (index < text.len() && (text[index] == "+" || text[index] == "-"))
        index++;
      digits = 0;
      while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
        index++;
        digits++;
      end
      if (digits == 0)
        return 1'b0;
    end
    return index == text.len();
  endfunction

  function automatic bit is_integer(input string text);
    if (text.len() == 0)
      return 1'b0;
    for (int index = 0; index < text.len(); index++)
      if (text[index] < "0" || text[index] > "9")
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic real number(input int line_number, input int position);
    real value;
    if (!is_number(words[position]))
      $fatal(1, "clutank_vco_model: %s line %0d: '%s' is not a number",
             path, line_number, words[position]);
    void'($sscanf(words[position], "%f", value));
    return value;
  endfunction

  function automatic int whole(input int line_number, input int position);
    int value;
    if (!is_integer(words[position]))
      $fatal(1, "clutank_vco_model: %s line %0d: '%s' is not a whole number",
             path, line_number, words[position]);
    void'($sscanf(words[position], "%d", value));
    return value;
  endfunction

  task automatic read_tables();
    int    file;
    int    line_number;
    int    index;
    int    units_read;
    int    slot;
    string line;
    string key;
    string missing;

    if (!$value$plusargs({TABLES_ARG, "=%s"}, path))
      path = TABLES;
    if (path == "")
      $fatal(1, "clutank_vco_model: no table file (+%s=PATH or TABLES)", TABLES_ARG);
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "clutank_vco_model: cannot open %s", path);

    line_number  = 0;
    units_read   = 0;
    points       = 0;
    bottom_count = 0;
    top_count    = 0;
    for (int unit = 0; unit < UNITS; unit++)
      unit_seen[unit] = 1'b0;
    for (int name = 0; name < KEYS; name++)
      key_seen[name] = 1'b0;

    while ($fgets(line, file) != 0) begin
      line_number++;
      split_words(line);
      if (words.size() == 0)
        continue;
      key = words[0];
      if (key[0] == "#")
        continue;

      if (key == "unit") begin
        if (words.size() != 5)
          $fatal(1, "clutank_vco_model: %s line %0d: a unit line holds index, bit, on_f and off_f",
                 path, line_number);
        index = whole(line_number, 1);
        if (index >= UNITS)
          $fatal(1, "clutank_vco_model: %s line %0d: unit %0d, the bank has units 0 to %0d",
                 path, line_number, index, UNITS - 1);
        if (unit_seen[index])
          $fatal(1, "clutank_vco_model: %s line %0d: unit %0d given twice",
                 path, line_number, index);
        unit_seen[index] = 1'b1;
        unit_bit[index]  = whole(line_number, 2);
        unit_on[index]   = number(line_number, 3);
        unit_off[index]  = number(line_number, 4);
        if (unit_bit[index] != bit_of_unit(index))
          $fatal(1, "clutank_vco_model: %s line %0d: unit %0d belongs to bit %0d, not %0d",
                 path, line_number, index, bit_of_unit(index), unit_bit[index]);
        units_read++;
        continue;
      end

      slot = -1;
      for (int name = 0; name < KEYS; name++)
        if (key == key_names[name])
          slot = name;
      if (slot < 0)
        $fatal(1, "clutank_vco_model: %s line %0d: unknown key '%s'", path, line_number, key);
      if (key_seen[slot])
        $fatal(1, "clutank_vco_model: %s line %0d: %s given twice", path, line_number, key);
      key_seen[slot] = 1'b1;

      if (key == "tune_v" || key == "varactor_band0_f" || key == "varactor_band31_f") begin
        if (words.size() - 1 > MAX_POINTS)
          $fatal(1, "clutank_vco_model: %s line %0d: more than %0d points",
                 path, line_number, MAX_POINTS);
        for (int point = 1; point < words.size(); point++)
          if (key == "tune_v")
            tune_points[point - 1] = number(line_number, point);
          else if (key == "varactor_band0_f")
            varactor_bottom[point - 1] = number(line_number, point);
          else
            varactor_top[point - 1] = number(line_number, point);
        if (key == "tune_v")
          points = words.size() - 1;
        else if (key == "varactor_band0_f")
          bottom_count = words.size() - 1;
        else
          top_count = words.size() - 1;
        continue;
      end

      if (words.size() != 2)
        $fatal(1, "clutank_vco_model: %s line %0d: %s takes one value, not %0d",
               path, line_number, key, words.size() - 1);
      case (slot)
        0:  corner               = words[1];
        1:  seed                 = whole(line_number, 1);
        2:  vdd                  = number(line_number, 1);
        3:  inductance           = number(line_number, 1);
        4:  series_resistance    = number(line_number, 1);
        5:  startup_ns           = number(line_number, 1);
        6:  fixed_bottom         = number(line_number, 1);
        7:  amplitude_bottom_vpp = number(line_number, 1);
        8:  fixed_top            = number(line_number, 1);
        9:  amplitude_top_vpp    = number(line_number, 1);
      endcase
    end
    $fclose(file);

    // Completeness
    missing = "";
    for (int name = 0; name < KEYS; name++)
      if (!key_seen[name])
        missing = {missing, " ", key_names[name]};
    if (missing != "")
      $fatal(1, "clutank_vco_model: %s lacks%s", path, missing);
    if (units_read != UNITS)
      $fatal(1, "clutank_vco_model: %s holds %0d unit lines, the bank has %0d",
             path, units_read, UNITS);
    if (points < 2 || bottom_count != points || top_count != points)
      $fatal(1, "clutank_vco_model: %s holds %0d tune_v points, %0d varactor_band0_f and %0d varactor_band31_f points",
             path, points, bottom_count, top_count);
    for (int point = 1; point < points; point++)
      if (tune_points[point] <= tune_points[point - 1])
        $fatal(1, "clutank_vco_model: %s: tune_v does not rise at point %0d", path, point);
    if (vdd <= 0.0 || inductance <= 0.0 || series_resistance < 0.0
        || fixed_bottom <= 0.0 || fixed_top <= 0.0 || startup_ns < 0.0)
      $fatal(1, "clutank_vco_model: %s: vdd_v, inductance_h and the fixed capacitance must be positive and series_ohm, startup_ns not negative",
             path);

    grid_step = (tune_points[points - 1] - tune_points[0]) / (points - 1);
    even_grid = 1'b1;
    for (int point = 1; point < points; point++)
      if ($abs(tune_points[point] - tune_points[0] - point * grid_step) > 1.0e-9 * grid_step)
        even_grid = 1'b0;

    // Fixed and bank capacitance for every code, the fixed part taken
    // between its two end bands like the varactor
    for (int code = 0; code < 32; code++) begin
      top_share[code]        = code / 31.0;
      tank_capacitance[code] = fixed_bottom + (fixed_top - fixed_bottom) * top_share[code];
      for (int unit = 0; unit < UNITS; unit++)
        tank_capacitance[code] += code[unit_bit[unit]] ? unit_off[unit] : unit_on[unit];
    end
    damping  = (series_resistance / inductance) ** 2;
    half_vdd = vdd / 2.0;
  endtask

  initial begin
    key_names = '{"corner", "seed", "vdd_v", "inductance_h", "series_ohm", "startup_ns",
                  "fixed_band0_f", "amplitude_band0_vpp", "fixed_band31_f",
                  "amplitude_band31_vpp", "tune_v", "varactor_band0_f", "varactor_band31_f"};
    read_tables();
    loaded = 1'b1;
  end

  // --------------------------------------------------------------------------
  // Tune clamp
  // --------------------------------------------------------------------------

  real tune_from    = 0.0;
  real tune_from_ns = 0.0;
  real tune_goal    = 0.0;

  function automatic real relaxed(input real start, input real goal, input real elapsed_ns);
    return goal + (start - goal) * $exp(-elapsed_ns / CLAMP_NS);
  endfunction

  function automatic real tune_at(input real at_ns);
    return relaxed(tune_from, tune_goal, at_ns - tune_from_ns);
  endfunction

  initial tune = 0.0;

  // A goal change ends the present step early, so the clamp is rebased at
  // the exact time of the change.
  always begin : clamp
    wait (loaded);
    tune = tune_at($realtime);
    if (((hold === 1'b1) ? half_vdd : tune_request) != tune_goal) begin
      tune_from    = tune;
      tune_from_ns = $realtime;
      tune_goal    = (hold === 1'b1) ? half_vdd : tune_request;
    end
    if ($abs(tune - tune_goal) <= SETTLED_V) begin
      tune         = tune_goal;
      tune_from    = tune_goal;
      tune_from_ns = $realtime;
      @(hold or tune_request);
    end else begin : clamp_step
      #(STEP_NS);
    end
  end

  always @(hold or tune_request)
    disable clamp.clamp_step;

  // --------------------------------------------------------------------------
  // Oscillator and divide-by-4
  // --------------------------------------------------------------------------

  // Phase in oscillator cycles since the last div4 toggle
  real phase;
  real enabled_ns;
  real step_start_ns;
  real step_tune;
  real step_goal;
  real planned_ns;
  real elapsed_ns;
  real middle_tune;
  real half_ns;
  real next_edge_ns;
  bit  moving;
  bit  inputs_moved;
  int  step_band;

  initial div4 = 1'b0;

  // The tank runs from en, and div4 toggles every second cycle once the
  // amplitude has built up.
  always begin : oscillator
    div4      = 1'b0;
    frequency = 0.0;
    phase     = 0.0;
    wait (loaded && en === 1'b1);
    enabled_ns = $realtime;

    while (en === 1'b1) begin
      if ((^band) === 1'bx) begin
        div4      = 1'bx;
        frequency = 0.0;
        @(band or en);
        continue;
      end

      inputs_moved  = 1'b0;
      step_start_ns = $realtime;
      step_band     = band;
      step_goal     = (hold === 1'b1) ? half_vdd : tune_request;
      if (tune_from == tune_goal && tune_goal == step_goal) begin
        step_tune = tune_goal;
        moving    = 1'b0;
      end else begin
        step_tune = tune_at(step_start_ns);
        moving    = $abs(step_tune - step_goal) > SETTLED_V;

        // the clamp snaps to its goal within SETTLED_V, and so does the tank
        if (!moving)
          step_tune = step_goal;
      end

      // tune moving, one short step by the midpoint rule
      if (moving) begin
        middle_tune = relaxed(step_tune, step_goal, STEP_NS / 2.0);
        frequency   = frequency_at(step_band, middle_tune);
        planned_ns  = (2.0 - phase) * 1.0e9 / frequency;
        if (planned_ns > STEP_NS)
          planned_ns = STEP_NS;
        if (planned_ns < EDGE_NS)
          planned_ns = EDGE_NS;

        begin : moving_step
          #(planned_ns);
        end

        elapsed_ns = $realtime - step_start_ns;
        if ($abs(elapsed_ns - STEP_NS) > EDGE_NS) begin
          middle_tune = relaxed(step_tune, step_goal, elapsed_ns / 2.0);
          frequency   = frequency_at(step_band, middle_tune);
        end
        phase = phase + frequency * elapsed_ns * 1.0e-9;
        if (!inputs_moved && (2.0 - phase) * 1.0e9 / frequency < EDGE_NS) begin
          if ($realtime - enabled_ns >= startup_ns)
            div4 = ~div4;
          phase = phase - 2.0;
        end
        continue;
      end

      // Tune settled, whole half periods until an input moves. Nearly every
      // edge comes through here, so the loop is kept to a few statements
      // and edges are timed from one absolute origin.
      if (phase > 2.0)
        phase = 2.0;
      frequency    = frequency_at(step_band, step_tune);
      half_ns      = 2.0e9 / frequency;
      next_edge_ns = step_start_ns + (2.0 - phase) * 1.0e9 / frequency;
      while (!inputs_moved) begin
        begin : settled_step
          #(next_edge_ns - $realtime);
        end
        if (inputs_moved) begin
          phase = 2.0 - (next_edge_ns - $realtime) * frequency * 1.0e-9;
        end else begin
          if ($realtime - enabled_ns >= startup_ns)
            div4 = ~div4;
          next_edge_ns = next_edge_ns + half_ns;
        end
      end
    end
  end

  always @(en or band or hold or tune_request) begin
    inputs_moved = 1'b1;
    disable oscillator.moving_step;
    disable oscillator.settled_step;
  end

endmodule
