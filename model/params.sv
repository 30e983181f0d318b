`timescale 1ns/1fs
// parameters from a plain `name value` file (+params=FILE), read once a name; a name that the
// file lacks comes from model/params_default.txt, as sim.py merges them
package params;

  bit found;

  // the name's value in the file; found says whether the file has it
  function automatic real lookup(input string file, input string name);
    string key, rest;
    real   value;
    int    fd, r;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "cannot open the parameter file %s", file);
    found = 0;
    while (!found && !$feof(fd)) begin
      r = $fscanf(fd, "%s", key);
      if (r != 1) break;
      if (key.substr(0, 0) == "#") r = $fgets(rest, fd);
      else begin
        r = $fscanf(fd, "%f", value);
        if (r != 1) $fatal(1, "%s: no number after %s", file, key);
        found = key == name;
      end
    end
    $fclose(fd);
    return value;
  endfunction

  function automatic real param(input string name);
    string file, defaults;
    real   value;
    defaults = "model/params_default.txt";
    if (!$value$plusargs("params=%s", file)) file = defaults;
    value = lookup(file, name);
    if (found) return value;
    if (file != defaults) begin
      value = lookup(defaults, name);
      if (found) return value;
    end
    $fatal(1, "%s: parameter %s missing", file, name);
    return 0.0;
  endfunction

endpackage
