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
  // drive range: incident wave up to 0 dBm available from 50 ohm, as measure/envelope.py
  localparam real DRIVE_MAX_V2 = 0.05;
  localparam real SMALLEST_NORMAL = 2.2250738585072014e-308;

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

  // text bytes a parameter file may hold: printable ASCII, tab and CR (LF ends a line)
  function automatic bit is_text(input int character);
    return (character >= 32 && character <= 126) || character == 9 || character == 13;
  endfunction

  function automatic bit is_blank(input byte character);
    return character == " " || character == 8'd9 || character == 8'd13;
  endfunction

  // any digit 1 to 9 ahead of the exponent: the value is not zero
  function automatic bit has_nonzero_digit(input string text);
    for (int position = 0; position < text.len(); position++) begin
      if (text[position] == "e" || text[position] == "E") return 0;
      if (text[position] >= "1" && text[position] <= "9") return 1;
    end
    return 0;
  endfunction

  // 1 + beta x + gamma x^2 stays above zero for 0 <= x <= x_max
  function automatic bit denominator_positive(input real beta, input real gamma, input real x_max);
    real vertex;
    if (!(1.0 + beta * x_max + gamma * x_max * x_max > 0.0)) return 0;
    if (gamma > 0.0) begin
      vertex = -beta / (2.0 * gamma);
      if (vertex > 0.0 && vertex < x_max && !(1.0 - beta * beta / (4.0 * gamma) > 0.0)) return 0;
    end
    return 1;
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

  // values read so far
  real values[PARAM_COUNT];
  bit seen[PARAM_COUNT];

  // One line of the parameter file: '#' starts a comment at the line's start or after a blank.
  function automatic void take_line(input string path, input int line_number, input string line);
    string name;
    string value;
    string token;
    int count;
    int position;
    int index;
    real number;
    count = 0;
    position = 0;
    while (position < line.len()) begin
      while (position < line.len() && is_blank(line[position])) position++;
      if (position >= line.len() || line[position] == "#") break;
      token = "";
      while (position < line.len() && !is_blank(line[position])) begin
        if (line[position] == "#")
          $fatal(1, "papstack28_env: %s:%0d: '#' inside a name or value", path, line_number);
        token = {token, line.substr(position, position)};
        position++;
      end
      if (count == 2) $fatal(1, "papstack28_env: %s:%0d: %s after the value", path, line_number, token);
      if (count == 0) name = token;
      else value = token;
      count++;
    end
    if (count == 0) return;
    if (count == 1) $fatal(1, "papstack28_env: %s:%0d: no value for %s", path, line_number, name);
    index = param_index(name);
    if (index < 0) $fatal(1, "papstack28_env: %s:%0d: unknown name %s", path, line_number, name);
    if (seen[index]) $fatal(1, "papstack28_env: %s:%0d: repeated name %s", path, line_number, name);
    if (!is_number(value) || $sscanf(value, "%f", number) != 1)
      $fatal(1, "papstack28_env: %s:%0d: %s is not a number", path, line_number, value);
    // An overflowed value reads as infinite, and only then is this product not zero.
    if (number * 0.0 != 0.0) $fatal(1, "papstack28_env: %s:%0d: %s overflows", path, line_number, value);
    if ((number == 0.0 && has_nonzero_digit(value))
        || (number != 0.0 && number < SMALLEST_NORMAL && number > -SMALLEST_NORMAL))
      $fatal(1, "papstack28_env: %s:%0d: %s underflows", path, line_number, value);
    values[index] = number;
    seen[index] = 1;
  endfunction

  // The file is read a byte at a time, so that a NUL (which ends a string) and a last line cut
  // short without its line end are both seen.
  initial begin : load
    string path;
    string line;
    int file;
    int line_number;
    int character;
    int index;
    bit done;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "papstack28_env: no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "papstack28_env: cannot open parameter file %s", path);
    for (index = 0; index < PARAM_COUNT; index++) begin
      seen[index] = 0;
      values[index] = 0.0;
    end
    line = "";
    line_number = 1;
    done = 0;
    while (!done) begin
      character = $fgetc(file);
      if (character == -1) begin
        if (line.len() != 0)
          $fatal(1, "papstack28_env: %s:%0d: the last line has no line end (file cut short?)", path,
                 line_number);
        done = 1;
      end else if (character == 10) begin
        take_line(path, line_number, line);
        line = "";
        line_number++;
      end else if (character == 0) begin
        $fatal(1, "papstack28_env: %s:%0d: a NUL byte, which is not text", path, line_number);
      end else if (!is_text(character)) begin
        $fatal(1, "papstack28_env: %s:%0d: byte 0x%02h, which is not text", path, line_number, character[7:0]);
      end else begin
        line = {line, $sformatf("%c", character[7:0])};
      end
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
    if (!denominator_positive(am_beta, am_gamma, DRIVE_MAX_V2))
      $fatal(1, "papstack28_env: %s: the AM-AM denominator reaches zero within the drive range", path);
    if (!denominator_positive(pm_beta, 0.0, DRIVE_MAX_V2))
      $fatal(1, "papstack28_env: %s: the AM-PM denominator reaches zero within the drive range", path);
  end

  // past the drive range a denominator may still reach zero, where the output would turn over
  always @(r2 or en) begin
    if (en && (!(1.0 + am_beta * r2 + am_gamma * r2 * r2 > 0.0) || !(1.0 + pm_beta * r2 > 0.0)))
      $fatal(1, "papstack28_env: input %g V rms^2 reaches a denominator's zero", r2);
  end

endmodule
