package pilqa_model_pkg;

  localparam int MAX_TEMPS  = 8;
  localparam int MAX_POINTS = 16;
  localparam int CODES      = 8;

  // per-temperature scalars
  localparam int RESET_WIDTH   = 0;
  localparam int HOLD_CURRENT  = 1;
  localparam int VMID          = 2;
  localparam int R1            = 3;
  localparam int R3            = 4;
  localparam int START_TIME    = 5;
  localparam int DIVIDER_DELAY = 6;
  localparam int SCALARS       = 7;

  // curves against vctrl
  localparam int ISINK   = CODES;
  localparam int ISOURCE = CODES + 1;
  localparam int CURVES  = CODES + 2;

  int    divide_ratio;
  int    temp_count;
  int    point_count;
  real   temps [0:MAX_TEMPS-1];
  real   points [0:MAX_POINTS-1];
  real   curve [0:CURVES*MAX_TEMPS*MAX_POINTS-1];
  real   scalar [0:SCALARS*MAX_TEMPS-1];
  bit    never_starts [0:MAX_TEMPS-1];
  bit    start_unmeasured [0:MAX_TEMPS-1];
  real   c1;
  real   c2;
  real   c3;
  bit    loaded;

  string param_path;
  int    line_number;
  string words [$];

  // file reading

  function automatic string key_name(input int key);
    case (key)
      RESET_WIDTH:   return "reset";
      HOLD_CURRENT:  return "hold";
      VMID:          return "vmid";
      R1:            return "r1";
      R3:            return "r3";
      START_TIME:    return "start";
      DIVIDER_DELAY: return "divider_delay";
      default:       return "?";
    endcase
  endfunction

  function automatic int scalar_key(input string name);
    for (int key = 0; key < SCALARS; key++)
      if (name == key_name(key))
        return key;
    return -1;
  endfunction

  task automatic stop(input string message);
    $fatal(1, "model parameters %s line %0d: %s", param_path, line_number, message);
  endtask

  // declare nothing inside loops that break or continue, because icarus 13 then ignores the break
  task automatic split(input string line);
    string word;
    byte   c;
    words.delete();
    word = "";
    for (int i = 0; i < line.len(); i++) begin
      c = line[i];
      // character codes, because icarus reads "\r" as a plain r
      if (c == 8'd35)
        break;
      if (c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13) begin
        if (word.len() > 0)
          words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(c)};
      end
    end
    if (word.len() > 0)
      words.push_back(word);
  endtask

  task automatic number(input string word, output real value);
    string rest;
    if ($sscanf(word, "%f%s", value, rest) != 1 || value != value || value - value != 0.0)
      stop($sformatf("'%s' is not a number", word));
  endtask

  task automatic whole_number(input string word, output int value);
    string rest;
    if ($sscanf(word, "%d%s", value, rest) != 1)
      stop($sformatf("'%s' is not a whole number", word));
  endtask

  task automatic positive(input string word, output real value);
    number(word, value);
    if (value <= 0.0)
      stop($sformatf("'%s' must be positive", word));
  endtask

  task automatic count_words(input int expected);
    if (words.size() != expected)
      stop($sformatf("%s takes %0d values, found %0d", words[0], expected - 1, words.size() - 1));
  endtask

  task automatic temp_index(input string word, output int index);
    real value;
    number(word, value);
    index = -1;
    for (int t = 0; t < temp_count; t++)
      if (value == temps[t])
        index = t;
    if (index < 0)
      stop($sformatf("temperature %s is not on the temps line", word));
  endtask

  task automatic axis(input bit is_temps);
    int  limit;
    real value;
    real previous;
    limit = is_temps ? MAX_TEMPS : MAX_POINTS;
    if (words.size() < 2)
      stop($sformatf("%s has no values", words[0]));
    if (words.size() - 1 > limit)
      stop($sformatf("%s has more than %0d values", words[0], limit));
    for (int i = 0; i < words.size() - 1; i++) begin
      number(words[i+1], value);
      if (i > 0 && value <= previous)
        stop($sformatf("%s must rise strictly", words[0]));
      previous = value;
      if (is_temps)
        temps[i] = value;
      else
        points[i] = value;
    end
    if (is_temps)
      temp_count = words.size() - 1;
    else
      point_count = words.size() - 1;
  endtask

  task automatic load_params(input string path);
    int    fd;
    string line;
    bit    seen_n, seen_temps, seen_points, seen_c1, seen_c2, seen_c3;
    bit    seen_curve [0:CURVES*MAX_TEMPS-1];
    bit    seen_scalar [0:SCALARS*MAX_TEMPS-1];
    int    key;
    int    code;
    int    t;
    real   value;

    param_path = path;
    loaded = 0;

    // the axes first, wherever they stand in the file
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model parameters: cannot open '%s'", path);
    line_number = 0;
    seen_temps = 0;
    seen_points = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      split(line);
      if (words.size() == 0)
        continue;
      if (words[0] == "temps") begin
        if (seen_temps)
          stop("temps given twice");
        axis(1);
        seen_temps = 1;
      end else if (words[0] == "vctrl") begin
        if (seen_points)
          stop("vctrl given twice");
        axis(0);
        if (point_count < 2)
          stop("vctrl needs at least two points");
        seen_points = 1;
      end
    end
    $fclose(fd);
    line_number = 0;
    if (!seen_temps)
      stop("no temps line");
    if (!seen_points)
      stop("no vctrl line");

    fd = $fopen(path, "r");
    seen_n = 0;
    seen_c1 = 0;
    seen_c2 = 0;
    seen_c3 = 0;
    foreach (seen_curve[i])
      seen_curve[i] = 0;
    foreach (seen_scalar[i])
      seen_scalar[i] = 0;

    while ($fgets(line, fd) != 0) begin
      line_number++;
      split(line);
      if (words.size() == 0 || words[0] == "temps" || words[0] == "vctrl")
        continue;
      key = scalar_key(words[0]);

      if (words[0] == "n") begin
        count_words(2);
        whole_number(words[1], divide_ratio);
        if (divide_ratio < 2 || divide_ratio % 2 != 0)
          stop("n must be an even ratio of at least 2");
        if (seen_n)
          stop("n given twice");
        seen_n = 1;

      end else if (words[0] == "fvco") begin
        count_words(3 + point_count);
        whole_number(words[1], code);
        if (code < 0 || code >= CODES)
          stop($sformatf("band code %s is outside 0 to 7", words[1]));
        temp_index(words[2], t);
        if (seen_curve[code*MAX_TEMPS + t])
          stop($sformatf("fvco %0d %s given twice", code, words[2]));
        seen_curve[code*MAX_TEMPS + t] = 1;
        for (int i = 0; i < point_count; i++) begin
          positive(words[3+i], value);
          curve[(code*MAX_TEMPS + t)*MAX_POINTS + i] = value;
        end

      end else if (words[0] == "isink" || words[0] == "isource") begin
        code = (words[0] == "isink") ? ISINK : ISOURCE;
        count_words(2 + point_count);
        temp_index(words[1], t);
        if (seen_curve[code*MAX_TEMPS + t])
          stop($sformatf("%s %s given twice", words[0], words[1]));
        seen_curve[code*MAX_TEMPS + t] = 1;
        for (int i = 0; i < point_count; i++) begin
          number(words[2+i], value);
          if (value < 0.0)
            stop($sformatf("%s current '%s' is negative", words[0], words[2+i]));
          curve[(code*MAX_TEMPS + t)*MAX_POINTS + i] = value;
        end

      end else if (key >= 0) begin
        count_words(3);
        temp_index(words[1], t);
        if (seen_scalar[key*MAX_TEMPS + t])
          stop($sformatf("%s %s given twice", words[0], words[1]));
        seen_scalar[key*MAX_TEMPS + t] = 1;
        never_starts[t] = (key == START_TIME) ? (words[2] == "never") : never_starts[t];
        start_unmeasured[t] = (key == START_TIME) ? (words[2] == "unmeasured") : start_unmeasured[t];
        if (key == START_TIME && (words[2] == "never" || words[2] == "unmeasured"))
          value = 0.0;
        else if (key == START_TIME || key == DIVIDER_DELAY) begin
          number(words[2], value);
          if (value < 0.0)
            stop($sformatf("%s '%s' is negative", words[0], words[2]));
        end else begin
          positive(words[2], value);
        end
        scalar[key*MAX_TEMPS + t] = value;

      end else if (words[0] == "c1" || words[0] == "c2" || words[0] == "c3") begin
        count_words(2);
        positive(words[1], value);
        if ((words[0] == "c1" && seen_c1) || (words[0] == "c2" && seen_c2) || (words[0] == "c3" && seen_c3))
          stop($sformatf("%s given twice", words[0]));
        if (words[0] == "c1") begin
          c1 = value;
          seen_c1 = 1;
        end else if (words[0] == "c2") begin
          c2 = value;
          seen_c2 = 1;
        end else begin
          c3 = value;
          seen_c3 = 1;
        end

      end else begin
        stop($sformatf("unknown key '%s'", words[0]));
      end
    end
    $fclose(fd);
    line_number = 0;

    // every line is required
    if (!seen_n) stop("no n line");
    if (!seen_c1) stop("no c1 line");
    if (!seen_c2) stop("no c2 line");
    if (!seen_c3) stop("no c3 line");
    for (int t = 0; t < temp_count; t++) begin
      for (int code = 0; code < CODES; code++)
        if (!seen_curve[code*MAX_TEMPS + t])
          stop($sformatf("no fvco line for code %0d at %g C", code, temps[t]));
      if (!seen_curve[ISINK*MAX_TEMPS + t])
        stop($sformatf("no isink line at %g C", temps[t]));
      if (!seen_curve[ISOURCE*MAX_TEMPS + t])
        stop($sformatf("no isource line at %g C", temps[t]));
      for (int key = 0; key < SCALARS; key++)
        if (!seen_scalar[key*MAX_TEMPS + t])
          stop($sformatf("no %s line at %g C", key_name(key), temps[t]));
    end
    loaded = 1;
  endtask

  // temperature interpolation

  function automatic int temp_low(input real temp);
    int low;
    if (!loaded)
      $fatal(1, "model parameters are used before they are loaded");
    if (temp < temps[0] - 1e-9 || temp > temps[temp_count-1] + 1e-9)
      $fatal(1, "model temperature %g C is outside the parameter file's %g to %g C", temp, temps[0], temps[temp_count-1]);
    low = 0;
    while (low < temp_count - 2 && temp > temps[low+1])
      low++;
    return low;
  endfunction

  function automatic real temp_weight(input real temp, input int low);
    real weight;
    if (temp_count == 1)
      return 0.0;
    weight = (temp - temps[low]) / (temps[low+1] - temps[low]);
    if (weight < 0.0)
      return 0.0;
    if (weight > 1.0)
      return 1.0;
    return weight;
  endfunction

  function automatic real scalar_at(input int key, input real temp);
    int  low;
    real weight;
    low = temp_low(temp);
    weight = temp_weight(temp, low);
    if (weight == 0.0)
      return scalar[key*MAX_TEMPS + low];
    return (1.0 - weight) * scalar[key*MAX_TEMPS + low] + weight * scalar[key*MAX_TEMPS + low + 1];
  endfunction

  // a start time with 'never' on either side never starts
  function automatic bit starts_at(input real temp);
    int  low;
    real weight;
    low = temp_low(temp);
    weight = temp_weight(temp, low);
    if ((weight < 1.0 && start_unmeasured[low]) || (weight > 0.0 && start_unmeasured[low+1]))
      $fatal(1, "the start from rest at %g C needs a start time that the parameter file leaves unmeasured", temp);
    if (weight == 0.0)
      return !never_starts[low];
    if (weight == 1.0)
      return !never_starts[low+1];
    return !never_starts[low] && !never_starts[low+1];
  endfunction

  function automatic real curve_point(input int which, input real temp, input int point);
    int  low;
    real weight;
    low = temp_low(temp);
    weight = temp_weight(temp, low);
    if (weight == 0.0)
      return curve[(which*MAX_TEMPS + low)*MAX_POINTS + point];
    return (1.0 - weight) * curve[(which*MAX_TEMPS + low)*MAX_POINTS + point]
         + weight * curve[(which*MAX_TEMPS + low + 1)*MAX_POINTS + point];
  endfunction

  function automatic int point_segment(input real v);
    int i;
    i = 0;
    while (i < point_count - 2 && v > points[i+1])
      i++;
    return i;
  endfunction

  // curves are linear between vctrl points and flat past the ends
  function automatic real curve_slope(input int which, input real temp, input real v);
    int i;
    if (v <= points[0] || v >= points[point_count-1])
      return 0.0;
    i = point_segment(v);
    return (curve_point(which, temp, i + 1) - curve_point(which, temp, i)) / (points[i+1] - points[i]);
  endfunction

  function automatic real curve_at(input int which, input real temp, input real v);
    int  i;
    real low_value;
    if (v <= points[0])
      return curve_point(which, temp, 0);
    if (v >= points[point_count-1])
      return curve_point(which, temp, point_count - 1);
    i = point_segment(v);
    low_value = curve_point(which, temp, i);
    return low_value + (curve_point(which, temp, i + 1) - low_value) * (v - points[i]) / (points[i+1] - points[i]);
  endfunction

  // node waveforms of the filter: base + slope*t + amp1*exp(rate1*t) + amp2*exp(rate2*t)

  function automatic real wave_value(input real base, input real slope, input real amp1, input real rate1,
                                     input real amp2, input real rate2, input real t);
    return base + slope * t + amp1 * $exp(rate1 * t) + amp2 * $exp(rate2 * t);
  endfunction

  function automatic real decay_integral(input real rate, input real t);
    if (rate == 0.0)
      return t;
    return ($exp(rate * t) - 1.0) / rate;
  endfunction

  function automatic real wave_integral(input real base, input real slope, input real amp1, input real rate1,
                                        input real amp2, input real rate2, input real t);
    return base * t + 0.5 * slope * t * t + amp1 * decay_integral(rate1, t) + amp2 * decay_integral(rate2, t);
  endfunction

endpackage
