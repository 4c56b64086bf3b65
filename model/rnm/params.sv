// Reuna model parameters
`timescale 1ns/1fs

package reuna_rnm_params;

  string names[$];
  string texts[$];
  real values[$];
  bit file_read = 0;
  string source = "";

  // accept a plain decimal or exponent number and nothing else
  function automatic bit is_number(string text);
    int position;
    int digits;
    int exponent_digits;
    position = 0;
    digits = 0;
    exponent_digits = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "+" || text[0] == "-") position++;
    while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_blank(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  // split a line into words at blanks
  string words[$];

  function automatic void split(string line);
    int position;
    int first;
    words.delete();
    position = 0;
    while (position < line.len()) begin
      while (position < line.len() && is_blank(line[position])) position++;
      if (position >= line.len()) break;
      first = position;
      while (position < line.len() && !is_blank(line[position])) position++;
      words.push_back(line.substr(first, position - 1));
    end
  endfunction

  // read the file named by +params=FILE once, at the first lookup
  function automatic void load();
    int file;
    int number;
    string line;
    string first;
    if (file_read) return;
    if (!$value$plusargs("params=%s", source)) $fatal(1, "reuna_rnm: no +params=FILE given");
    file = $fopen(source, "r");
    if (file == 0) $fatal(1, "reuna_rnm: cannot open parameter file %s", source);
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      split(line);
      if (words.size() == 0) continue;
      first = words[0];
      if (first[0] == "#") continue;
      if (words.size() != 2) $fatal(1, "reuna_rnm: %s line %0d: expected 'name value', got '%s'", source, number, line);
      names.push_back(words[0]);
      texts.push_back(words[1]);
      if (is_number(words[1])) values.push_back(words[1].atoreal());
      else if (words[0] == "corner") values.push_back(0.0);
      else $fatal(1, "reuna_rnm: %s line %0d: %s is not a number: '%s'", source, number, words[0], words[1]);
    end
    $fclose(file);
    if (names.size() == 0) $fatal(1, "reuna_rnm: %s holds no parameters", source);
    file_read = 1;
  endfunction

  // search on from the last name found, since blocks read their names in file order
  int last_found = 0;

  function automatic int find(string name);
    int index;
    load();
    for (int step = 0; step < names.size(); step++) begin
      index = (last_found + step) % names.size();
      if (names[index] == name) begin
        last_found = index;
        return index;
      end
    end
    $fatal(1, "reuna_rnm: %s has no parameter %s", source, name);
    return -1;
  endfunction

  function automatic real value(string name);
    return values[find(name)];
  endfunction

  function automatic string text(string name);
    return texts[find(name)];
  endfunction

  // filter voltage of a segment: level + slope*t + decay*exp(-t/tau), clamped to the rails
  function automatic real segment_voltage(real now, real start, real level, real slope, real decay, real tau,
                                          real rail);
    real elapsed;
    real voltage;
    elapsed = now - start;
    voltage = level + slope * elapsed;
    if (decay != 0.0) voltage += decay * $exp(-elapsed / tau);
    if (voltage < 0.0) return 0.0;
    if (voltage > rail) return rail;
    return voltage;
  endfunction

endpackage
