// Real-number model of rota_logband

`timescale 1ns / 1fs

// parameter file reader, shared by the model and its bench
package rota_logband_parameters;

  localparam int PARAMETER_COUNT = 60;
  localparam int ANY_VALUE = 0;
  localparam int NOT_NEGATIVE = 1;
  localparam int POSITIVE = 2;

  // every value of a file, each as the 64 bits of a real at 64 times its slot
  typedef logic [PARAMETER_COUNT * 64 - 1:0] parameter_set;

  function automatic string parameter_name(input int slot);
    string group;

    case (slot)
      0: return "temp_c";
      1: return "ut_v";
      2: return "iin_a";
      3: return "ib_a";
      4: return "iy_a";
      5: return "lambda_m";
      6: return "lambda_n";
      7: return "loop_gain";
      8: return "expander_gain";
      9: return "expander_offset_a";
      10: return "cm1_f";
      11: return "cm2_f";
      default: ;
    endcase
    case ((slot - 12) / 8)
      0: group = "id_a";
      1: group = "ir_a";
      2: group = "pole_d1_hz";
      3: group = "pole_d2_hz";
      4: group = "pole_r1_hz";
      default: group = "pole_r2_hz";
    endcase
    return $sformatf("%s_code%0d", group, (slot - 12) % 8);
  endfunction

  function automatic int parameter_rule(input int slot);
    if (slot == 0)
      return ANY_VALUE;
    if (slot == 3 || slot == 4 || slot == 9)
      return NOT_NEGATIVE;
    return POSITIVE;
  endfunction

  function automatic int slot_of(input string name);
    for (int slot = 0; slot < PARAMETER_COUNT; slot++)
      if (parameter_name(slot) == name)
        return slot;
    return -1;
  endfunction

  function automatic bit is_finite(input real value);
    return (value - value) == 0.0;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // accept [sign] digits [. digits] [e [sign] digits] with at least one mantissa digit
  function automatic bit is_number_text(input string text);
    int position;
    int digits;

    position = 0;
    digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-"))
      position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      digits = 0;
      if (position < text.len() && (text[position] == "+" || text[position] == "-"))
        position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0)
        return 0;
    end
    return position == text.len();
  endfunction

  // spell nan and inf in any case, signed or not
  function automatic bit names_non_finite(input string text);
    string word;
    byte character;

    word = "";
    for (int index = 0; index < text.len(); index++) begin
      character = text[index];
      if (character >= "A" && character <= "Z")
        character = character + 8'd32;
      if (!(index == 0 && (character == "+" || character == "-")))
        word = {word, string'(character)};
    end
    return word == "nan" || word == "inf" || word == "infinity";
  endfunction

  function automatic void file_error(input string path, input int line_number, input string message);
    if (line_number > 0)
      $display("FAIL parameter file %s line %0d: %s", path, line_number, message);
    else
      $display("FAIL parameter file %s: %s", path, message);
    $fatal(1, "unusable parameter file");
  endfunction

  // read every line, then insist on every name
  function automatic parameter_set read_parameter_file(input string path);
    parameter_set values;
    bit seen [0:PARAMETER_COUNT-1];
    int file;
    int line_number;
    int fields;
    int slot;
    string line;
    string name;
    string text;
    string rest;
    real value;

    values = '0;
    foreach (seen[index])
      seen[index] = 0;
    file = $fopen(path, "r");
    if (file == 0)
      file_error(path, 0, "cannot be opened");
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      name = "";
      text = "";
      rest = "";
      fields = $sscanf(line, "%s %s %s", name, text, rest);
      if (fields <= 0 || name[0] == "#")
        continue;
      if (fields == 1)
        file_error(path, line_number, $sformatf("'%s' has no value", name));
      slot = slot_of(name);
      if (slot < 0)
        file_error(path, line_number, $sformatf("unknown name '%s'", name));
      if (seen[slot])
        file_error(path, line_number, $sformatf("'%s' is given twice", name));
      if (names_non_finite(text))
        file_error(path, line_number, $sformatf("'%s' is not finite (%s)", name, text));
      if (!is_number_text(text))
        file_error(path, line_number, $sformatf("cannot read the value of '%s' (%s)", name, text));
      value = text.atoreal();
      if (!is_finite(value))
        file_error(path, line_number, $sformatf("'%s' is not finite (%s)", name, text));
      if (parameter_rule(slot) == POSITIVE && !(value > 0.0))
        file_error(path, line_number, $sformatf("'%s' must be positive (%s)", name, text));
      if (parameter_rule(slot) == NOT_NEGATIVE && value < 0.0)
        file_error(path, line_number, $sformatf("'%s' must not be negative (%s)", name, text));
      if (fields == 3 && rest[0] != "#")
        file_error(path, line_number, "more than a name and a value");
      values[slot * 64 +: 64] = $realtobits(value);
      seen[slot] = 1;
    end
    $fclose(file);
    foreach (seen[index])
      if (!seen[index])
        file_error(path, 0, $sformatf("'%s' is missing", parameter_name(index)));
    return values;
  endfunction

  function automatic real parameter_of(input parameter_set values, input string name);
    int slot;

    slot = slot_of(name);
    if (slot < 0)
      $fatal(1, "no parameter named %s", name);
    return $bitstoreal(values[slot * 64 +: 64]);
  endfunction

endpackage

// Halving the 1 ns step moves the cutoff at code 7 by 0.005% with every element pole at 20 MHz.
module rota_logband_model #(
  parameter real STEP_NS = 1.0
) (
  input real iin,
  input logic [2:0] code,
  output real iout
);

  import rota_logband_parameters::*;

  localparam real TWO_PI = 6.283185307179586;
  localparam real FLOOR_A = 1e-12;

  // elements, each with its own first-order equation
  localparam int D1 = 0;
  localparam int CELL1 = 1;
  localparam int R1 = 2;
  localparam int D2 = 3;
  localparam int CELL2 = 4;
  localparam int R2 = 5;

  real not_a_number;

  // values from the parameter file
  parameter_set file_values;
  real temp_c;
  real ut;
  real i_in;
  real i_b;
  real i_y;
  real lambda_m;
  real lambda_n;
  real loop_gain;
  real expander_gain;
  real expander_offset;
  real cm [1:2];
  real id [0:7];
  real ir [0:7];
  real pole_d1 [0:7];
  real pole_d2 [0:7];
  real pole_r1 [0:7];
  real pole_r2 [0:7];

  // step coefficients of each element at each code
  real decay [0:5][0:7];
  real start_weight [0:5][0:7];
  real end_weight [0:5][0:7];

  // the same at the present code
  int present_code;
  real readout_gain;
  real decay_d1, decay_cell1, decay_r1, decay_d2, decay_cell2, decay_r2;
  real start_d1, start_cell1, start_r1, start_d2, start_cell2, start_r2;
  real end_d1, end_cell1, end_r1, end_d2, end_cell2, end_r2;

  // state
  real i1;
  real i2;
  real p1;
  real p2;
  real p1_read;
  real p2_read;
  real p2_read_last;
  real iin_last;
  bit started;
  bit poisoned;

  // class-A monitors for the bench
  real least_drive1;
  real least_drive2;

  // weight dx/dt = source - conductance x, stepped exactly for a source linear across the step:
  // x(t + h) = decay x(t) + start_weight source(t) + end_weight source(t + h)
  task automatic equation(input int element, input int k, input real weight, input real conductance);
    real rate_step;
    real ramp;

    rate_step = conductance / weight * STEP_NS * 1e-9;
    decay[element][k] = $exp(-rate_step);
    // series below 1e-3 because 1 - decay loses its digits there
    if (rate_step < 1e-3)
      ramp = rate_step / 2 - rate_step * rate_step / 6 + rate_step ** 3 / 24;
    else
      ramp = 1.0 - (1.0 - decay[element][k]) / rate_step;
    start_weight[element][k] = (1.0 - decay[element][k] - ramp) / conductance;
    end_weight[element][k] = ramp / conductance;
  endtask

  task automatic load_parameters();
    string path;

    if (!$value$plusargs("params=%s", path)) begin
      $display("FAIL no parameter file: give +params=PATH");
      $fatal(1, "no parameter file");
    end
    file_values = read_parameter_file(path);
    temp_c = parameter_of(file_values, "temp_c");
    ut = parameter_of(file_values, "ut_v");
    i_in = parameter_of(file_values, "iin_a");
    i_b = parameter_of(file_values, "ib_a");
    i_y = parameter_of(file_values, "iy_a");
    lambda_m = parameter_of(file_values, "lambda_m");
    lambda_n = parameter_of(file_values, "lambda_n");
    loop_gain = parameter_of(file_values, "loop_gain");
    expander_gain = parameter_of(file_values, "expander_gain");
    expander_offset = parameter_of(file_values, "expander_offset_a");
    cm[1] = parameter_of(file_values, "cm1_f");
    cm[2] = parameter_of(file_values, "cm2_f");
    for (int k = 0; k < 8; k++) begin
      id[k] = parameter_of(file_values, $sformatf("id_a_code%0d", k));
      ir[k] = parameter_of(file_values, $sformatf("ir_a_code%0d", k));
      pole_d1[k] = parameter_of(file_values, $sformatf("pole_d1_hz_code%0d", k));
      pole_d2[k] = parameter_of(file_values, $sformatf("pole_d2_hz_code%0d", k));
      pole_r1[k] = parameter_of(file_values, $sformatf("pole_r1_hz_code%0d", k));
      pole_r2[k] = parameter_of(file_values, $sformatf("pole_r2_hz_code%0d", k));
    end

    for (int k = 0; k < 8; k++) begin
      // C_k m U_T dp_k/dt = lambda_M I_k - I_D p_k
      equation(CELL1, k, cm[1] * ut, id[k]);
      equation(CELL2, k, cm[2] * ut, id[k]);

      // element lags, dx/dt / (2 pi f) = input - x
      equation(D1, k, 1.0 / (TWO_PI * pole_d1[k]), 1.0);
      equation(D2, k, 1.0 / (TWO_PI * pole_d2[k]), 1.0);
      equation(R1, k, 1.0 / (TWO_PI * pole_r1[k]), 1.0);
      equation(R2, k, 1.0 / (TWO_PI * pole_r2[k]), 1.0);
    end
    present_code = -1;
  endtask

  task automatic select_code(input int k);
    present_code = k;
    // n_k = lambda_N I_r p_k
    readout_gain = lambda_n * ir[k];
    decay_d1 = decay[D1][k];
    decay_cell1 = decay[CELL1][k];
    decay_r1 = decay[R1][k];
    decay_d2 = decay[D2][k];
    decay_cell2 = decay[CELL2][k];
    decay_r2 = decay[R2][k];
    start_d1 = start_weight[D1][k];
    start_cell1 = start_weight[CELL1][k];
    start_r1 = start_weight[R1][k];
    start_d2 = start_weight[D2][k];
    start_cell2 = start_weight[CELL2][k];
    start_r2 = start_weight[R2][k];
    end_d1 = end_weight[D1][k];
    end_cell1 = end_weight[CELL1][k];
    end_r1 = end_weight[R1][k];
    end_d2 = end_weight[D2][k];
    end_cell2 = end_weight[CELL2][k];
    end_r2 = end_weight[R2][k];
  endtask

  // the bench restarts the model at its DC solution on the next step
  task automatic restart_at_dc();
    started = 0;
    poisoned = 0;
  endtask

  task automatic clear_monitors();
    least_drive1 = 1.0;
    least_drive2 = 1.0;
  endtask

  task automatic poison(input string why);
    if (!poisoned)
      $display("rota_logband_model: %s at %.1f ns, iout is NaN until a restart", why, $realtime);
    poisoned = 1;
    i1 = not_a_number;
    i2 = not_a_number;
    p1 = not_a_number;
    p2 = not_a_number;
    p1_read = not_a_number;
    p2_read = not_a_number;
  endtask

  // a diode carries no negative current, so its drive stops at a floor and class A is lost
  function automatic real diode(input real drive);
    return (drive < FLOOR_A) ? FLOOR_A : drive;
  endfunction

  // DC solution of the equations, with n_k = gain I_k
  task automatic start_at_dc(input int k, input real source);
    real gain;
    real drive1;
    real drive2;

    gain = lambda_m * lambda_n * ir[k] / id[k];
    drive1 = (source + gain * i_y) / (1.0 + loop_gain * gain * gain);
    drive2 = loop_gain * gain * drive1 - i_y;
    if (drive2 < FLOOR_A) begin
      drive2 = FLOOR_A;
      drive1 = source - gain * FLOOR_A;
    end
    if (drive1 < FLOOR_A) begin
      drive1 = FLOOR_A;
      drive2 = diode(loop_gain * gain * FLOOR_A - i_y);
    end
    i1 = drive1;
    i2 = drive2;
    p1 = lambda_m * i1 / id[k];
    p2 = lambda_m * i2 / id[k];
    p1_read = p1;
    p2_read = p2;
    p2_read_last = p2;
    started = 1;
  endtask

  // Icarus takes about half a microsecond a statement, so the step is kept short and the diode
  // floor is written out in place instead of calling diode().
  task take_step();
    real source_start;
    real source_end;
    real drive1;
    real drive2;
    real i1_next, i2_next, p1_next, p2_next, p1_read_next, p2_read_next;
    real i1_held, i2_held, p1_held, p2_held, p1_read_held, p2_read_held;

    // wait for a known code before the start, poison after it
    if ($isunknown(code)) begin
      if (started)
        poison("code has unknown bits");
      iout = not_a_number;
      return;
    end
    if (code != present_code)
      select_code(code);
    if (!((iin - iin) == 0.0))
      poison("iin is not finite");
    if (poisoned) begin
      iout = not_a_number;
      return;
    end

    // I_S = I_IN + i + I_B from the input buffer
    source_end = iin + i_b;
    if (!started) begin
      start_at_dc(present_code, source_end);
    end else begin
      source_start = iin_last + i_b;

      // each state decays through the step and takes its drive at the start
      drive1 = source_start - readout_gain * p2_read;
      drive2 = loop_gain * readout_gain * p1_read - i_y;
      i1_held = decay_d1 * i1 + start_d1 * ((drive1 < FLOOR_A) ? FLOOR_A : drive1);
      i2_held = decay_d2 * i2 + start_d2 * ((drive2 < FLOOR_A) ? FLOOR_A : drive2);
      p1_held = decay_cell1 * p1 + start_cell1 * lambda_m * i1;
      p2_held = decay_cell2 * p2 + start_cell2 * lambda_m * i2;
      p1_read_held = decay_r1 * p1_read + start_r1 * p1;
      p2_read_held = decay_r2 * p2_read + start_r2 * p2;

      // extrapolate n_2 to the end of the step, then go once around the loop in signal order
      p2_read_next = 2.0 * p2_read - p2_read_last;

      // I_1 = I_S - n_2 through D_1
      drive1 = source_end - readout_gain * p2_read_next;
      i1_next = i1_held + end_d1 * ((drive1 < FLOOR_A) ? FLOOR_A : drive1);

      // cell 1 (C_1 m U_T dp_1/dt = lambda_M I_1 - I_D p_1), then R_1
      p1_next = p1_held + end_cell1 * lambda_m * i1_next;
      p1_read_next = p1_read_held + end_r1 * p1_next;

      // I_2 = g_L n_1 - I_Y through D_2
      drive2 = loop_gain * readout_gain * p1_read_next - i_y;
      i2_next = i2_held + end_d2 * ((drive2 < FLOOR_A) ? FLOOR_A : drive2);

      // cell 2 (C_2 m U_T dp_2/dt = lambda_M I_2 - I_D p_2), then R_2
      p2_next = p2_held + end_cell2 * lambda_m * i2_next;
      p2_read_next = p2_read_held + end_r2 * p2_next;

      if (drive1 < least_drive1)
        least_drive1 = drive1;
      if (drive2 < least_drive2)
        least_drive2 = drive2;

      i1 = i1_next;
      i2 = i2_next;
      p1 = p1_next;
      p2 = p2_next;
      p1_read = p1_read_next;
      p2_read_last = p2_read;
      p2_read = p2_read_next;
    end
    iin_last = iin;

    // expander: a copy of R_2 at g_E times N_2, less I_E
    iout = expander_gain * readout_gain * p2_read - expander_offset;
  endtask

  initial begin
    not_a_number = $bitstoreal(64'h7ff8_0000_0000_0000);
    iout = not_a_number;
    started = 0;
    poisoned = 0;
    clear_monitors();
    load_parameters();
    forever begin
      #(STEP_NS);
      take_step();
    end
  end

endmodule
