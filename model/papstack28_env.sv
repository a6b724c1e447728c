// Complex-envelope model of the papstack28 driver at 28 GHz
module papstack28_env (
    input  real        in_i,
    input  real        in_q,
    input  logic       en,
    input  logic [2:0] trim,
    output real        out_i,
    output real        out_q
);

  localparam int TRIM_CODES = 8;
  localparam int PARAM_COUNT = 2 * TRIM_CODES + 6;

  // small-signal gains, S21 at 28 GHz
  real g_re[TRIM_CODES];
  real g_im[TRIM_CODES];
  real g_re_dis;
  real g_im_dis;

  // AM-AM and AM-PM
  real am_beta;
  real am_gamma;
  real pm_alpha;
  real pm_beta;

  real r2;
  real phi;
  real denominator;
  real on_re;
  real on_im;
  real gain_re;
  real gain_im;

  // envelope equations
  assign r2 = in_i * in_i + in_q * in_q;
  assign phi = pm_alpha * r2 / (1.0 + pm_beta * r2);
  assign denominator = 1.0 + am_beta * r2 + am_gamma * r2 * r2;
  assign on_re = (g_re[trim] * $cos(phi) - g_im[trim] * $sin(phi)) / denominator;
  assign on_im = (g_re[trim] * $sin(phi) + g_im[trim] * $cos(phi)) / denominator;
  assign gain_re = en ? on_re : g_re_dis;
  assign gain_im = en ? on_im : g_im_dis;
  assign out_i = gain_re * in_i - gain_im * in_q;
  assign out_q = gain_re * in_q + gain_im * in_i;

  // parameter file
  function automatic string param_name(input int index);
    if (index < TRIM_CODES) return $sformatf("g_re_%0d", index);
    if (index < 2 * TRIM_CODES) return $sformatf("g_im_%0d", index - TRIM_CODES);
    case (index - 2 * TRIM_CODES)
      0: return "g_re_dis";
      1: return "g_im_dis";
      2: return "am_beta";
      3: return "am_gamma";
      4: return "pm_alpha";
      default: return "pm_beta";
    endcase
  endfunction

  function automatic int param_index(input string name);
    for (int index = 0; index < PARAM_COUNT; index++) begin
      if (name == param_name(index)) return index;
    end
    return -1;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // sign, digits with at most one point, optional exponent
  function automatic bit is_number(input string text);
    int position = 0;
    int mantissa = 0;
    int exponent = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      mantissa++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        mantissa++;
      end
    end
    if (mantissa == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        exponent++;
      end
      if (exponent == 0) return 0;
    end
    return position == text.len();
  endfunction

  initial begin : load
    string path;
    string line;
    string name;
    string value;
    string extra;
    int file;
    int line_number;
    int fields;
    int index;
    int cut;
    real number;
    real values[PARAM_COUNT];
    bit seen[PARAM_COUNT];

    if (!$value$plusargs("params=%s", path)) $fatal(1, "papstack28_env: no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "papstack28_env: cannot open parameter file %s", path);
    line_number = 0;
    for (index = 0; index < PARAM_COUNT; index++) seen[index] = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      cut = 0;
      while (cut < line.len() && line[cut] != "#") cut++;
      line = line.substr(0, cut - 1);
      fields = $sscanf(line, "%s %s %s", name, value, extra);
      if (fields <= 0) continue;
      if (fields == 1) $fatal(1, "papstack28_env: %s:%0d: no value for %s", path, line_number, name);
      if (fields > 2) $fatal(1, "papstack28_env: %s:%0d: %s after the value", path, line_number, extra);
      index = param_index(name);
      if (index < 0) $fatal(1, "papstack28_env: %s:%0d: unknown name %s", path, line_number, name);
      if (seen[index]) $fatal(1, "papstack28_env: %s:%0d: repeated name %s", path, line_number, name);
      if (!is_number(value) || $sscanf(value, "%f", number) != 1)
        $fatal(1, "papstack28_env: %s:%0d: %s is not a number", path, line_number, value);
      // An overflowed value reads as infinite, and only then is this product not zero.
      if (number * 0.0 != 0.0) $fatal(1, "papstack28_env: %s:%0d: %s overflows", path, line_number, value);
      values[index] = number;
      seen[index] = 1;
    end
    $fclose(file);
    for (index = 0; index < PARAM_COUNT; index++) begin
      if (!seen[index]) $fatal(1, "papstack28_env: %s: no %s", path, param_name(index));
    end

    for (index = 0; index < TRIM_CODES; index++) begin
      g_re[index] = values[index];
      g_im[index] = values[TRIM_CODES + index];
    end
    g_re_dis = values[2 * TRIM_CODES];
    g_im_dis = values[2 * TRIM_CODES + 1];
    am_beta  = values[2 * TRIM_CODES + 2];
    am_gamma = values[2 * TRIM_CODES + 3];
    pm_alpha = values[2 * TRIM_CODES + 4];
    pm_beta  = values[2 * TRIM_CODES + 5];
  end

endmodule
