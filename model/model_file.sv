// Model parameters from a plusarg file
`timescale 1ns/1fs

package model_file;

  // Return the value given for key in the file named by +model_params=. A line is "key value" or a
  // comment starting with #, and any other line stops the run, so that a garbled fit never passes
  // unseen. A key given twice takes its last value, so that a case can append its own values to a
  // fitted file. A key that the file lacks stops the run too: a fit must carry every value the models
  // read. Only a run with no file at all takes the fallback, the model's first-cut parameter.
  function automatic real lookup(string key, real fallback);
    string path, line, name, rest;
    real   value;
    int    fd, count;
    logic  found;
    lookup = fallback;
    if (!$value$plusargs("model_params=%s", path))
      return fallback;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model_params: cannot open %s", path);
    found = 1'b0;
    while ($fgets(line, fd) != 0) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n")
        continue;
      rest = "";
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count != 2)
        $fatal(1, "model_params: unreadable line in %s: %s", path, line);
      if (name == key) begin
        lookup = value;
        found  = 1'b1;
      end
    end
    $fclose(fd);
    if (!found)
      $fatal(1, "model_params: %s has no value for %s", path, key);
  endfunction

  // cubic Hermite segment between (x0, f0) and (x1, f1) with slopes d0 and d1
  function automatic real hermite(real x, real x0, real x1, real f0, real f1, real d0, real d1);
    real h, t;
    h = x1 - x0;
    t = (x - x0) / h;
    return (2 * t ** 3 - 3 * t ** 2 + 1) * f0 + (t ** 3 - 2 * t ** 2 + t) * h * d0
           + (3 * t ** 2 - 2 * t ** 3) * f1 + (t ** 3 - t ** 2) * h * d1;
  endfunction

endpackage
