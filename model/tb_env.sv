// File-driven bench of papstack28_env: one state a stimulus line, one output a response line
module tb_env;

  real        in_i;
  real        in_q;
  logic       en;
  logic [2:0] trim;
  real        out_i;
  real        out_q;

  papstack28_env dut (
      .in_i (in_i),
      .in_q (in_q),
      .en   (en),
      .trim (trim),
      .out_i(out_i),
      .out_q(out_q)
  );

  initial begin : run
    string stimulus_path;
    string response_path;
    string line;
    string extra;
    int stimulus;
    int response;
    int line_number;
    int fields;
    int en_value;
    int trim_value;
    real i_value;
    real q_value;

    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "tb_env: no +stimulus=FILE");
    if (!$value$plusargs("response=%s", response_path)) $fatal(1, "tb_env: no +response=FILE");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "tb_env: cannot open stimulus %s", stimulus_path);
    response = $fopen(response_path, "w");
    if (response == 0) $fatal(1, "tb_env: cannot open response %s", response_path);

    // The model reads its parameter file at time 0, so the first state goes in one step later.
    en = 1'b0;
    trim = 3'd0;
    in_i = 0.0;
    in_q = 0.0;
    #1;

    line_number = 0;
    while ($fgets(line, stimulus) != 0) begin
      line_number++;
      fields = $sscanf(line, "%d %d %f %f %s", en_value, trim_value, i_value, q_value, extra);
      if (fields == 5) $fatal(1, "tb_env: %s:%0d: %s after the input", stimulus_path, line_number, extra);
      if (fields != 4 || en_value < 0 || en_value > 1 || trim_value < 0 || trim_value > 7)
        $fatal(1, "tb_env: %s:%0d: unreadable stimulus line", stimulus_path, line_number);
      en = en_value[0];
      trim = trim_value[2:0];
      in_i = i_value;
      in_q = q_value;
      #1;
      $fwrite(response, "%.12e %.12e\n", out_i, out_q);
    end
    $fclose(stimulus);
    $fclose(response);
    $finish;
  end

endmodule
