`timescale 1s/1fs
package model_params;

  // one "name value" line a parameter, in the file named by +params=FILE
  function automatic real value(input string name);
    string file, key;
    real number;
    int fd, found;
    if (!$value$plusargs("params=%s", file))
      $fatal(1, "model: no +params=FILE");
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "model: cannot open %s", file);
    found = 0;
    while (!found && $fscanf(fd, "%s %f\n", key, number) == 2)
      if (key == name)
        found = 1;
    $fclose(fd);
    if (!found)
      $fatal(1, "model: %s has no %s", file, name);
    return number;
  endfunction

  function automatic real indexed(input string name, input int index);
    return value($sformatf("%s_%0d", name, index));
  endfunction

endpackage
