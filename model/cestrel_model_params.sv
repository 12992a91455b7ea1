`timescale 1ps/1fs
// Block parameters of the Cestrel model, read once from a parameter file.
package cestrel_model_params;

  localparam int COARSE_SETTINGS = 8;
  localparam int FINE_CODES      = 144;

  real tap_ps [COARSE_SETTINGS];
  real fine_ps [FINE_CODES];
  real jump_ps;
  real replica_ps;
  real fanout_ps;
  real outbuf_ps;
  real inbuf_ps;
  real duty;
  real pd_offset_ps;
  real pd_window_ps;
  real pd_resolve_ps;
  real dac_tau_ps;
  real clkdet_timeout_ns;
  real sigma_ps;

  bit  loaded = 1'b0;
  int  noise_seed;
  int  violations = 0;

  // ASSERTIONS
  // A failed model assertion is counted and printed, so a testbench can report
  // it as a failure of the case it was running.
  task automatic violation(input string what);
    violations++;
    $display("MODEL ASSERTION %0.3f ps: %s", $realtime, what);
  endtask

  // ENTRY BOOKKEEPING
  // Scalar entries in file order, then one slot for every tap_ps and fine_ps index.
  localparam int SCALARS = 12;
  localparam int ENTRIES = SCALARS + COARSE_SETTINGS + FINE_CODES;

  function automatic string slot_name(input int slot);
    string names [SCALARS] = '{"jump_ps", "replica_ps", "fanout_ps", "outbuf_ps", "inbuf_ps", "duty",
                               "pd_offset_ps", "pd_window_ps", "pd_resolve_ps", "dac_tau_ps",
                               "clkdet_timeout_ns", "sigma_ps"};
    if (slot < SCALARS) return names[slot];
    if (slot < SCALARS + COARSE_SETTINGS) return $sformatf("tap_ps %0d", slot - SCALARS);
    return $sformatf("fine_ps %0d", slot - SCALARS - COARSE_SETTINGS);
  endfunction

  function automatic int scalar_slot(input string name);
    for (int slot = 0; slot < SCALARS; slot++) if (name == slot_name(slot)) return slot;
    return -1;
  endfunction

  // A token is a number only if the conversion takes all of it.
  task automatic to_real(input string token, output bit ok, output real value);
    string rest;
    ok = $sscanf(token, "%f%s", value, rest) == 1;
  endtask

  task automatic to_index(input string token, output bit ok, output int value);
    string rest;
    byte   digit;
    ok = token.len() > 0;
    for (int i = 0; i < token.len(); i++) begin
      digit = token[i];
      if (digit < "0" || digit > "9") ok = 1'b0;
    end
    if (ok) ok = $sscanf(token, "%d%s", value, rest) == 1;
  endtask

  task automatic set_scalar(input int slot, input real value);
    case (slot)
      0:  jump_ps           = value;
      1:  replica_ps        = value;
      2:  fanout_ps         = value;
      3:  outbuf_ps         = value;
      4:  inbuf_ps          = value;
      5:  duty              = value;
      6:  pd_offset_ps      = value;
      7:  pd_window_ps      = value;
      8:  pd_resolve_ps     = value;
      9:  dac_tau_ps        = value;
      10: clkdet_timeout_ns = value;
      default: sigma_ps     = value;
    endcase
  endtask

  // READER
  task automatic load(input string path);
    int    fd;
    int    line_number;
    int    count;
    int    slot;
    int    index;
    int    hash;
    real   value;
    string text;
    string name;
    string first;
    string second;
    string extra;
    bit    seen [ENTRIES];
    bit    index_ok;
    bit    value_ok;
    byte   character;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model parameters: cannot open %s", path);
    foreach (seen[i]) seen[i] = 1'b0;
    line_number = 0;

    while ($fgets(text, fd)) begin
      line_number++;
      hash = -1;
      for (int i = 0; i < text.len() && hash < 0; i++) begin
        character = text[i];
        if (character == "#") hash = i;
      end
      if (hash == 0) continue;
      if (hash > 0) text = text.substr(0, hash - 1);

      name = "";
      first = "";
      second = "";
      extra = "";
      count = $sscanf(text, "%s %s %s %s", name, first, second, extra);
      if (count <= 0 || name == "") continue;

      if (name == "tap_ps" || name == "fine_ps") begin
        to_index(first, index_ok, index);
        to_real(second, value_ok, value);
        if (count != 3 || !index_ok || !value_ok)
          $fatal(1, "model parameters: %s line %0d: expected '%s INDEX VALUE'", path, line_number, name);
        if (name == "tap_ps") begin
          if (index >= COARSE_SETTINGS)
            $fatal(1, "model parameters: %s line %0d: tap_ps index %0d out of range", path, line_number, index);
          slot = SCALARS + index;
          tap_ps[index] = value;
        end else begin
          if (index >= FINE_CODES)
            $fatal(1, "model parameters: %s line %0d: fine_ps index %0d out of range", path, line_number, index);
          slot = SCALARS + COARSE_SETTINGS + index;
          fine_ps[index] = value;
        end
      end else begin
        slot = scalar_slot(name);
        if (slot < 0)
          $fatal(1, "model parameters: %s line %0d: unknown entry '%s'", path, line_number, name);
        to_real(first, value_ok, value);
        if (count != 2 || !value_ok)
          $fatal(1, "model parameters: %s line %0d: expected '%s VALUE'", path, line_number, name);
        set_scalar(slot, value);
      end

      if (seen[slot])
        $fatal(1, "model parameters: %s line %0d: %s given twice", path, line_number, slot_name(slot));
      seen[slot] = 1'b1;
    end
    $fclose(fd);

    for (int i = 0; i < ENTRIES; i++)
      if (!seen[i]) $fatal(1, "model parameters: %s: %s missing", path, slot_name(i));

    check_values(path);
    loaded = 1'b1;
  endtask

  // VALUE CHECKS
  task automatic check_values(input string path);
    for (int c = 0; c < COARSE_SETTINGS; c++)
      if (!(tap_ps[c] > 0.0)) $fatal(1, "model parameters: %s: tap_ps %0d must be positive", path, c);
    if (fine_ps[0] != 0.0) $fatal(1, "model parameters: %s: fine_ps 0 must be 0", path);
    for (int f = 1; f < FINE_CODES; f++)
      if (!(fine_ps[f] >= 0.0)) $fatal(1, "model parameters: %s: fine_ps %0d is negative", path, f);
    if (!(jump_ps >= 0.0)) $fatal(1, "model parameters: %s: jump_ps must not be negative", path);
    if (!(replica_ps >= 0.0 && fanout_ps >= 0.0 && outbuf_ps >= 0.0 && inbuf_ps >= 0.0))
      $fatal(1, "model parameters: %s: buffer delays must not be negative", path);
    if (!(duty > 0.0 && duty < 1.0)) $fatal(1, "model parameters: %s: duty must lie between 0 and 1", path);
    if (!(pd_window_ps >= 0.0)) $fatal(1, "model parameters: %s: pd_window_ps must not be negative", path);
    if (!(pd_resolve_ps > 0.0)) $fatal(1, "model parameters: %s: pd_resolve_ps must be positive", path);
    if (!(dac_tau_ps > 0.0)) $fatal(1, "model parameters: %s: dac_tau_ps must be positive", path);
    if (!(clkdet_timeout_ns > 0.0)) $fatal(1, "model parameters: %s: clkdet_timeout_ns must be positive", path);
    if (!(sigma_ps >= 0.0)) $fatal(1, "model parameters: %s: sigma_ps must not be negative", path);
  endtask

  // SEGMENT DELAY
  // D_seg(c, f) with f real: a vfine level between two DAC codes interpolates
  // between their delays.
  function automatic real segment_ps(input int coarse, input real fine, input real drift);
    int  low;
    real part;
    if (fine <= 0.0) return tap_ps[coarse] * (1.0 + drift);
    if (fine >= FINE_CODES - 1) return (tap_ps[coarse] + fine_ps[FINE_CODES - 1]) * (1.0 + drift);
    low  = int'($floor(fine));
    part = fine - low;
    return (tap_ps[coarse] + fine_ps[low] + part * (fine_ps[low + 1] - fine_ps[low])) * (1.0 + drift);
  endfunction

endpackage
