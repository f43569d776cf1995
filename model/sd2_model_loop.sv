// ============================================================================
// sd2_model_loop.sv  real-number loop clocked by its phases
// ============================================================================

`timescale 1ns / 1ps

module sd2_model_loop (
  input  logic phi1e,
  input  logic phi1d,
  input  logic phi2,
  input  logic dp,
  input  logic dn,
  output logic q
);

  // --------------------------------------------------------------------------
  // Parameters, each settable as +name=value or from +params=file
  // --------------------------------------------------------------------------

  // loop coefficients (capacitor ratios)
  real a1     = 4.0 / 48.0;   // Cs1 / Ci1, also b1
  real a2     = 6.0 / 24.0;   // Cs2 / Ci2
  real b2     = 1.0 / 24.0;   // Cd2 / Ci2
  real vref   = 0.6;          // DAC level, refp - refn (V)

  // integrators
  real gain1_db = 80.0;       // OTA DC gains, where no gain table is given
  real gain2_db = 80.0;
  real tau1     = 0.0;        // linear settling time constants (s)
  real tau2     = 0.0;
  real slew1    = 1.0e12;     // slew rates (V/s)
  real slew2    = 1.0e12;
  real tset     = 33.0e-9;    // settling time, the length of phi2 (s)

  // comparator
  real cmp_offset = 0.0;      // V
  real cmp_hyst   = 0.0;      // width of the hysteresis (V)
  real decide_ns  = 0.3;      // decision time after phi1e rises

  // noise, input-referred rms per clock (V)
  real noise    = 0.0;
  integer seed  = 1;

  // input
  real fs       = 13.8e6;
  real fin      = 5.0e3;
  real amp      = 0.0;        // sine amplitude (V)
  real dc       = 0.0;        // DC input (V)
  string params = "";

  // --------------------------------------------------------------------------
  // Loop state
  // --------------------------------------------------------------------------

  real x1, x2, d1, d2, u, v;
  real gain_x1, gain_x2, error_x1, error_x2;
  real pi = 3.14159265358979;
  integer samples_taken = 0;
  integer dac_errors    = 0;
  logic   rose_dp       = 1'b0;
  logic   rose_dn       = 1'b0;

  // --------------------------------------------------------------------------
  // OTA gain tables, rows of differential output (V) and gain (V/V)
  // --------------------------------------------------------------------------

  localparam integer TABLE_ROWS = 1024;

  real    table_vod  [1:2][0:TABLE_ROWS-1];
  real    table_gain [1:2][0:TABLE_ROWS-1];
  real    table_error[1:2][0:TABLE_ROWS-1];   // input error e, V
  integer table_rows [1:2] = '{0, 0};
  logic   gain_db_set[1:2] = '{1'b0, 1'b0};

  // --------------------------------------------------------------------------
  // Gaussian samples, Box-Muller on the seeded generator
  // --------------------------------------------------------------------------

  function real uniform();
    integer r;
    r = $random(seed);
    uniform = (r + 2147483648.0 + 0.5) / 4294967296.0;
  endfunction

  function real gauss();
    real r1, r2;
    r1 = uniform();
    r2 = uniform();
    gauss = $sqrt(-2.0 * $ln(r1)) * $cos(2.0 * pi * r2);
  endfunction

  // --------------------------------------------------------------------------
  // Settling of one output step, linear with a slew limit
  // --------------------------------------------------------------------------

  function real settle(input real step, input real tau, input real slew);
    real size, dir, slewing;
    size = (step < 0.0) ? -step : step;
    dir  = (step < 0.0) ? -1.0 : 1.0;
    if (tau <= 0.0)
      settle = step;
    else if (size <= slew * tau)
      settle = step * (1.0 - $exp(-tset / tau));
    else begin
      slewing = size / slew - tau;
      if (slewing >= tset)
        settle = dir * slew * tset;
      else
        settle = step - dir * slew * tau * $exp(-(tset - slewing) / tau);
    end
  endfunction

  // --------------------------------------------------------------------------
  // Gain and input error at an output, linear between rows
  // --------------------------------------------------------------------------

  // Past the table's ends the gain stays at the last row's and the error
  // goes on with it.
  task automatic look_up(input integer ota, input real x, output real gain, output real error);
    integer low, high, middle;
    real share;
    low  = 0;
    high = table_rows[ota] - 1;
    if (x <= table_vod[ota][low]) begin
      gain  = table_gain[ota][low];
      error = table_error[ota][low] + (x - table_vod[ota][low]) / gain;
    end
    else if (x >= table_vod[ota][high]) begin
      gain  = table_gain[ota][high];
      error = table_error[ota][high] + (x - table_vod[ota][high]) / gain;
    end
    else begin
      while (high - low > 1) begin
        middle = (low + high) / 2;
        if (table_vod[ota][middle] <= x)
          low = middle;
        else
          high = middle;
      end
      share = (x - table_vod[ota][low]) / (table_vod[ota][high] - table_vod[ota][low]);
      gain  = table_gain[ota][low] + share * (table_gain[ota][high] - table_gain[ota][low]);
      error = table_error[ota][low] + share * (table_error[ota][high] - table_error[ota][low]);
    end
  endtask

  // --------------------------------------------------------------------------
  // Parameter file and plusargs
  // --------------------------------------------------------------------------

  task automatic add_row(input integer ota, input real vod, input real gain);
    integer rows;
    rows = table_rows[ota];
    if (rows >= TABLE_ROWS) begin
      $display("error: gain%0d table longer than %0d rows", ota, TABLE_ROWS);
      $finish(1);
    end
    else if (gain <= 0.0) begin
      $display("error: gain%0d table has gain %g at %g V", ota, gain, vod);
      $finish(1);
    end
    else if (rows > 0 && vod <= table_vod[ota][rows - 1]) begin
      $display("error: gain%0d table output does not rise at %g V", ota, vod);
      $finish(1);
    end
    else begin
      table_vod[ota][rows]  = vod;
      table_gain[ota][rows] = gain;
      table_rows[ota]       = rows + 1;
    end
  endtask

  // A flat table stands in for a missing one. The error integrates 1/A by
  // trapezoids and is zero at zero output.
  task automatic make_table(input integer ota, input real gain_db);
    integer k, last;
    real gain, zero;
    if (table_rows[ota] == 0) begin
      add_row(ota, -1.0, 10.0 ** (gain_db / 20.0));
      add_row(ota,  1.0, 10.0 ** (gain_db / 20.0));
    end
    else if (gain_db_set[ota]) begin
      $display("error: both gain%0d_db and a gain%0d table are given", ota, ota);
      $finish(1);
    end
    last = table_rows[ota] - 1;
    if (last < 1 || table_vod[ota][0] >= 0.0 || table_vod[ota][last] <= 0.0) begin
      $display("error: gain%0d table does not span zero output", ota);
      $finish(1);
    end
    table_error[ota][0] = 0.0;
    for (k = 1; k <= last; k = k + 1)
      table_error[ota][k] = table_error[ota][k - 1] + 0.5 * (table_vod[ota][k] - table_vod[ota][k - 1])
                            * (1.0 / table_gain[ota][k - 1] + 1.0 / table_gain[ota][k]);
    look_up(ota, 0.0, gain, zero);
    for (k = 0; k <= last; k = k + 1)
      table_error[ota][k] = table_error[ota][k] - zero;
  endtask

  task automatic set_value(input string name, input real value);
    if      (name == "a1")          a1 = value;
    else if (name == "a2")          a2 = value;
    else if (name == "b2")          b2 = value;
    else if (name == "vref")        vref = value;
    else if (name == "gain1_db")    begin gain1_db = value; gain_db_set[1] = 1'b1; end
    else if (name == "gain2_db")    begin gain2_db = value; gain_db_set[2] = 1'b1; end
    else if (name == "tau1")        tau1 = value;
    else if (name == "tau2")        tau2 = value;
    else if (name == "slew1")       slew1 = value;
    else if (name == "slew2")       slew2 = value;
    else if (name == "tset")        tset = value;
    else if (name == "cmp_offset")  cmp_offset = value;
    else if (name == "cmp_hyst")    cmp_hyst = value;
    else if (name == "decide_ns")   decide_ns = value;
    else if (name == "noise")       noise = value;
    else if (name == "fs")          fs = value;
    else if (name == "fin")         fin = value;
    else if (name == "amp")         amp = value;
    else if (name == "dc")          dc = value;
    else begin
      $display("error: unknown parameter %s", name);
      $finish(1);
    end
  endtask

  task automatic read_params(input string path);
    integer file, count;
    string line, name;
    real value, second;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open parameter file %s", path);
      $finish(1);
    end
    while ($fgets(line, file)) begin
      if (line.len() > 1 && line.substr(0, 0) != "#") begin
        count = $sscanf(line, "%s %f %f", name, value, second);
        if (count == 3 && name == "gain1")
          add_row(1, value, second);
        else if (count == 3 && name == "gain2")
          add_row(2, value, second);
        else if (count == 2 && name != "gain1" && name != "gain2")
          set_value(name, value);
        else begin
          $display("error: unreadable line in %s: %s", path, line);
          $finish(1);
        end
      end
    end
    $fclose(file);
  endtask

  task automatic read_plusargs();
    string names[] = '{"a1", "a2", "b2", "vref", "gain1_db", "gain2_db", "tau1", "tau2",
                       "slew1", "slew2", "tset", "cmp_offset", "cmp_hyst", "decide_ns",
                       "noise", "fs", "fin", "amp", "dc"};
    string format;
    real value;
    if ($value$plusargs("params=%s", params)) read_params(params);
    foreach (names[index]) begin
      format = {names[index], "=%f"};
      if ($value$plusargs(format, value)) set_value(names[index], value);
    end
    void'($value$plusargs("seed=%d", seed));
  endtask

  // --------------------------------------------------------------------------
  // Start
  // --------------------------------------------------------------------------

  initial begin
    read_plusargs();
    make_table(1, gain1_db);
    make_table(2, gain2_db);
    x1 = 0.0;
    x2 = 0.0;
    q  = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Comparator at the start of phi1
  // --------------------------------------------------------------------------

  always @(posedge phi1e)
    q <= #(decide_ns) (x2 + cmp_offset + (q ? -0.5 : 0.5) * cmp_hyst > 0.0);

  // --------------------------------------------------------------------------
  // Input with its noise, sampled as S1 opens
  // --------------------------------------------------------------------------

  always @(negedge phi1d) begin
    u = dc + amp * $sin(2.0 * pi * fin * samples_taken / fs) + noise * gauss();
    samples_taken = samples_taken + 1;
  end

  // --------------------------------------------------------------------------
  // Charge transfer as S3 opens
  // --------------------------------------------------------------------------

  // The DAC level is the select that rose since the last transfer. Neither
  // or both count as a DAC error and leave the integrators untouched.
  always @(posedge dp) rose_dp = 1'b1;
  always @(posedge dn) rose_dn = 1'b1;

  always @(negedge phi2) begin
    if (rose_dp !== rose_dn) begin
      v = rose_dp ? vref : -vref;
      look_up(1, x1, gain_x1, error_x1);
      look_up(2, x2, gain_x2, error_x2);
      d1 = a1 * (u - v - error_x1) / (1.0 + (1.0 + a1) / gain_x1);
      d2 = (a2 * x1 - b2 * v - (a2 + b2) * error_x2) / (1.0 + (1.0 + a2 + b2) / gain_x2);
      x1 = x1 + settle(d1, tau1, slew1);
      x2 = x2 + settle(d2, tau2, slew2);
    end
    else
      dac_errors = dac_errors + 1;
    rose_dp = 1'b0;
    rose_dn = 1'b0;
  end

endmodule
