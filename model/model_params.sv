// Model parameter file

`timescale 1ns / 1fs

package model_params;

  localparam int BANDS = 16;
  localparam int CODES = 16;

  string names[$];
  real   values[$];
  bit    loaded = 0;
  int    points = 0;

  // Tables, copied out of the file once so that the models index arrays rather than names
  real   grid[16];
  real   vco_hz[BANDS][16];
  real   pump_dn_amps[BANDS][16];
  real   pump_up_ratio[BANDS][16];
  real   duty_pct[CODES];

  string keys[$];

  // Keys that every parameter file must hold, and no others
  function automatic void expected_keys(int grid);
    keys = '{"vdd", "vmid", "vctrl_points", "vco_start_ns", "vco_settle_ns", "vco_settle_pct", "prescaler_max_hz",
             "divider_delay_ps",
             "pfd_delay_ps", "pfd_reset_ps", "pump_headroom_v", "filter_r_ohm", "filter_c1_farad",
             "filter_c2_farad", "filter_preset_ohm", "detector_threshold_pct", "detector_offset_pct", "detector_residual_pct",
             "detector_zero_ns", "detector_settle_ns", "gate_delay_ps"};
    for (int i = 0; i < grid; i++)
      keys.push_back($sformatf("vctrl_%0d", i));
    for (int b = 0; b < BANDS; b++)
      for (int i = 0; i < grid; i++) begin
        keys.push_back($sformatf("vco_hz_%0d_%0d", b, i));
        keys.push_back($sformatf("pump_dn_amps_%0d_%0d", b, i));
        keys.push_back($sformatf("pump_up_ratio_%0d_%0d", b, i));
      end
    for (int c = 0; c < CODES; c++)
      keys.push_back($sformatf("duty_pct_%0d", c));
  endfunction

  function automatic int find(string name);
    foreach (names[i])
      if (names[i] == name)
        return i;
    return -1;
  endfunction

  // Read the file named by +params=, one "name value" a line; # starts a comment
  function automatic void load();
    string path;
    string line;
    string name;
    string rest;
    real   value;
    int    file;
    int    number;
    int    fields;

    if (loaded)
      return;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model parameters: no +params=FILE given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model parameters: cannot open %s", path);

    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      name = "";
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
        continue;
      if (fields != 2)
        $fatal(1, "model parameters: %s line %0d is not 'name value': %s", path, number, line);
      if (find(name) >= 0)
        $fatal(1, "model parameters: %s line %0d repeats %s", path, number, name);
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(file);

    // Check the keys against the grid that the file declares
    if (find("vctrl_points") < 0)
      $fatal(1, "model parameters: %s has no vctrl_points", path);
    points = int'(values[find("vctrl_points")]);
    if (points < 2 || points > 16)
      $fatal(1, "model parameters: vctrl_points is %0d, outside 2 to 16", points);
    expected_keys(points);
    foreach (keys[i])
      if (find(keys[i]) < 0)
        $fatal(1, "model parameters: %s has no %s", path, keys[i]);
    foreach (names[i]) begin
      bit known = 0;
      foreach (keys[j])
        if (keys[j] == names[i])
          known = 1;
      if (!known)
        $fatal(1, "model parameters: %s holds an unknown key %s", path, names[i]);
    end
    for (int i = 0; i < points; i++)
      grid[i] = values[find($sformatf("vctrl_%0d", i))];
    for (int i = 1; i < points; i++)
      if (grid[i] <= grid[i - 1])
        $fatal(1, "model parameters: the vctrl grid must rise");

    // Fill the tables
    for (int b = 0; b < BANDS; b++)
      for (int i = 0; i < points; i++) begin
        vco_hz[b][i]        = values[find($sformatf("vco_hz_%0d_%0d", b, i))];
        pump_dn_amps[b][i]  = values[find($sformatf("pump_dn_amps_%0d_%0d", b, i))];
        pump_up_ratio[b][i] = values[find($sformatf("pump_up_ratio_%0d_%0d", b, i))];
      end
    for (int c = 0; c < CODES; c++)
      duty_pct[c] = values[find($sformatf("duty_pct_%0d", c))];
    loaded = 1;
  endfunction

  function automatic real get(string name);
    int index;
    load();
    index = find(name);
    if (index < 0)
      $fatal(1, "model parameters: no key %s", name);
    return values[index];
  endfunction

  localparam int VCO   = 0;
  localparam int DN    = 1;
  localparam int RATIO = 2;

  function automatic real entry(int kind, int band, int i);
    case (kind)
      VCO:     return vco_hz[band][i];
      DN:      return pump_dn_amps[band][i];
      default: return pump_up_ratio[band][i];
    endcase
  endfunction

  // Linear between grid points and beyond the ends
  function automatic real lookup(int kind, int band, real vctrl);
    int  i;
    real low;
    real high;
    i = 0;
    while (i < points - 2 && vctrl > grid[i + 1])
      i++;
    low  = entry(kind, band, i);
    high = entry(kind, band, i + 1);
    return low + (vctrl - grid[i]) / (grid[i + 1] - grid[i]) * (high - low);
  endfunction

endpackage
