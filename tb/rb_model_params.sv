`timescale 1ns/1ps

module rb_model_params #(
  parameter int MaxRows = 32
);

  string corner;
  real   temp;
  real   f_clk;
  real   duty;
  real   tap [0:63];
  int    gm_rows = 0;
  real   gm_vtune [0:MaxRows-1];
  real   gm_value [0:MaxRows-1];
  real   go_value [0:MaxRows-1];
  real   c1e;
  real   c2e;
  real   g1_other;
  real   g2;
  real   gm_ratio;
  real   tau_gm;
  real   a3;
  real   csc;
  real   dv_ref;
  real   c_int;
  real   t_open;
  real   t_win;
  real   cmp_offset;
  real   rep_error;
  real   sigma_cmp;
  real   sigma_rep;

  string path;
  int    line_number;
  string keys [0:19];
  bit    key_given [0:19];
  real   value [0:19];
  bit    tap_given [0:63];

  function automatic void fail(input string message);
    if (line_number > 0) $fatal(1, "%s:%0d: %s", path, line_number, message);
    else $fatal(1, "%s: %s", path, message);
  endfunction

  function automatic bit is_number_character(input byte c);
    return (c >= "0" && c <= "9") || c == "." || c == "-" || c == "+" || c == "e" || c == "E";
  endfunction

  function automatic real number(input string word);
    real   value;
    string rest;

    for (int k = 0; k < word.len(); k++)
      if (!is_number_character(word[k])) fail({"not a number: ", word});
    if ($sscanf(word, "%f%s", value, rest) != 1) fail({"not a number: ", word});
    if (value != value || value > 1e300 || value < -1e300) fail({"not a number: ", word});
    return value;
  endfunction

  function automatic int whole_number(input string word);
    for (int k = 0; k < word.len(); k++)
      if (word[k] < "0" || word[k] > "9") fail({"not a whole number: ", word});
    return word.atoi();
  endfunction

  function automatic int key_index(input string key);
    foreach (keys[k]) if (keys[k] == key) return k;
    fail({"unknown key: ", key});
  endfunction

  function automatic real value_of(input string key);
    return value[key_index(key)];
  endfunction

  // text before the first #
  function automatic string strip_comment(input string text);
    for (int k = 0; k < text.len(); k++)
      if (text[k] == "#") return text.substr(0, k - 1);
    return text;
  endfunction

  task automatic read_record(input string text);
    string key;
    string word1;
    string word2;
    string word3;
    string extra;
    int    count;
    int    code;
    int    index;

    count = $sscanf(text, "%s %s %s %s %s", key, word1, word2, word3, extra);
    if (count <= 0) return;

    // tables
    if (key == "tap") begin
      if (count != 3) fail("tap needs a code and a voltage");
      code = whole_number(word1);
      if (code > 63) fail({"tap code out of 0 to 63: ", word1});
      if (tap_given[code]) fail({"tap code given twice: ", word1});
      tap_given[code] = 1'b1;
      tap[code] = number(word2);
      if (tap[code] <= 0.0) fail("tap voltage must be positive");
      return;
    end
    if (key == "gm") begin
      if (count != 4) fail("gm needs vtune, gm and go");
      if (gm_rows == MaxRows) fail($sformatf("more than %0d gm rows", MaxRows));
      gm_vtune[gm_rows] = number(word1);
      gm_value[gm_rows] = number(word2);
      go_value[gm_rows] = number(word3);
      if (gm_rows > 0 && gm_vtune[gm_rows] <= gm_vtune[gm_rows - 1])
        fail("gm rows must have increasing vtune");
      if (gm_value[gm_rows] <= 0.0) fail("gm must be positive");
      gm_rows++;
      return;
    end

    // scalars
    index = key_index(key);
    if (count != 2) fail({"one value expected after ", key});
    if (key_given[index]) fail({"key given twice: ", key});
    key_given[index] = 1'b1;
    if (key == "corner") corner = word1;
    else value[index] = number(word1);
  endtask

  task automatic read(input string file_path);
    int    fd;
    string text;

    keys = '{"corner", "temp", "f_clk", "duty", "c1e", "c2e", "g1_other", "g2", "gm_ratio", "tau_gm",
             "a3", "csc", "dv_ref", "c_int", "t_open", "t_win", "cmp_offset", "rep_error", "sigma_cmp",
             "sigma_rep"};
    path = file_path;
    line_number = 0;
    gm_rows = 0;
    foreach (key_given[k]) key_given[k] = 1'b0;
    foreach (tap_given[k]) tap_given[k] = 1'b0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "%s: cannot open the parameter file", path);
    while (!$feof(fd)) begin
      text = "";
      if ($fgets(text, fd) == 0) break;
      line_number++;
      read_record(strip_comment(text));
    end
    $fclose(fd);

    // completeness
    line_number = 0;
    foreach (keys[k]) if (!key_given[k]) fail({"missing key: ", keys[k]});
    foreach (tap_given[code]) if (!tap_given[code]) fail($sformatf("missing tap code %0d", code));
    if (gm_rows < 5) fail($sformatf("%0d gm rows, at least 5 needed", gm_rows));
    temp = value_of("temp");
    f_clk = value_of("f_clk");
    duty = value_of("duty");
    c1e = value_of("c1e");
    c2e = value_of("c2e");
    g1_other = value_of("g1_other");
    g2 = value_of("g2");
    gm_ratio = value_of("gm_ratio");
    tau_gm = value_of("tau_gm");
    a3 = value_of("a3");
    csc = value_of("csc");
    dv_ref = value_of("dv_ref");
    c_int = value_of("c_int");
    t_open = value_of("t_open");
    t_win = value_of("t_win");
    cmp_offset = value_of("cmp_offset");
    rep_error = value_of("rep_error");
    sigma_cmp = value_of("sigma_cmp");
    sigma_rep = value_of("sigma_rep");

    // ranges
    if (f_clk <= 0.0 || duty <= 0.0 || duty >= 1.0) fail("f_clk must be positive and duty within 0 to 1");
    if (c1e <= 0.0 || c2e <= 0.0 || c_int <= 0.0 || csc <= 0.0 || dv_ref <= 0.0)
      fail("c1e, c2e, c_int, csc and dv_ref must be positive");
    if (gm_ratio <= 0.0) fail("gm_ratio must be positive");
    if (tau_gm < 0.0) fail("tau_gm must not be negative");
    if (sigma_cmp < 0.0 || sigma_rep < 0.0) fail("sigma_cmp and sigma_rep must not be negative");
    if (t_open < 0.0 || t_win <= 0.0) fail("t_open must not be negative and t_win must be positive");
    if ((t_open + t_win) * f_clk >= 1.0) fail("t_open and t_win leave no time for the decision");
  endtask

endmodule
