`timescale 1ns/1fs
// parameters from a plain `name value` file (+params=FILE), read once a name
package params;

  function automatic real param(input string name);
    string file, key, rest;
    real   value;
    int    fd, r;
    bit    found;
    if (!$value$plusargs("params=%s", file)) file = "model/params_default.txt";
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
    if (!found) $fatal(1, "%s: parameter %s missing", file, name);
    return value;
  endfunction

endpackage
