// Model parameters from a plusarg file
`timescale 1ns/1fs

package model_file;

  // Return the value given for key in the file named by +model_params=, else the fallback. Every
  // line of that file must read "key value", so that a garbled fit never passes unseen.
  function automatic real lookup(string key, real fallback);
    string path, name;
    real   value;
    int    fd, count;
    lookup = fallback;
    if (!$value$plusargs("model_params=%s", path))
      return fallback;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model_params: cannot open %s", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count != 2)
        $fatal(1, "model_params: unreadable line in %s", path);
      if (name == key)
        lookup = value;
    end
    $fclose(fd);
  endfunction

endpackage
