// Bench of the rota_logband model

`timescale 1ns / 1fs

module rota_logband_tb;

  parameter real STEP_NS = 1.0;

  import rota_logband_parameters::*;

  localparam real TWO_PI = 6.283185307179586;
  localparam real REFERENCE_HZ = 10e3;
  localparam real SMALL_TONE = 0.01;
  localparam real SETTLE_TIME_CONSTANTS = 12.0;

  real iin;
  logic [2:0] code;
  real iout;

  rota_logband_model #(.STEP_NS(STEP_NS)) dut (.iin(iin), .code(code), .iout(iout));

  real step_s;
  real output_sample;
  int failures;

  // output Fourier coefficients of the last tone, harmonics 1 to 9
  real output_re [1:9];
  real output_im [1:9];

  // waveform of the last step
  real waveform [];
  int step_index;

  // stepping

  real input_dc;
  real output_low;
  real output_high;

  // iout lies between -I_E and 20 (I_IN + I_B) in any model that works
  task automatic set_output_range();
    input_dc = dut.i_in;
    output_low = -dut.expander_offset - 1e-9;
    output_high = 20.0 * (dut.i_in + dut.i_b);
  endtask

  task automatic bad_output();
    if (!is_finite(output_sample))
      $display("FAIL iout is not finite at %.1f ns", $realtime);
    else
      $display("FAIL iout = %g A is out of range at %.1f ns", output_sample, $realtime);
    $fatal(1, "bad output");
  endtask

  // read the output of the model's last step and set the input for its next one
  task exchange(input real next_input);
    #(STEP_NS);
    output_sample = iout;
    if (!(output_sample >= output_low && output_sample <= output_high))
      bad_output();
    iin = next_input;
  endtask

  // the next exchange returns the DC solution at code k, taken at time 0
  task automatic restart(input int k);
    code = k;
    iin = dut.i_in;
    dut.restart_at_dc();
  endtask

  // slowest settling of the model at code k
  function automatic real settling_time(input int k);
    real slowest_cell;

    slowest_cell = ((dut.cm[1] > dut.cm[2]) ? dut.cm[1] : dut.cm[2]) * dut.ut / dut.id[k];
    return SETTLE_TIME_CONSTANTS * (slowest_cell + (1.0 / dut.pole_d1[k] + 1.0 / dut.pole_d2[k]
           + 1.0 / dut.pole_r1[k] + 1.0 / dut.pole_r2[k]) / TWO_PI);
  endfunction

  // tones

  // output Fourier sums over the window and their values at its edges, harmonics 1 to 9
  real sum_re [1:9];
  real sum_im [1:9];
  real last_re [1:9];
  real last_im [1:9];
  real end_re [1:9];
  real end_im [1:9];
  real value_re [1:9];
  real value_im [1:9];

  task add_harmonics(input real output_now, input real rotation_re, input real rotation_im,
                     input int harmonics);
    real harmonic_re;
    real harmonic_im;
    real next_re;

    harmonic_re = rotation_re;
    harmonic_im = rotation_im;
    for (int h = 2; h <= harmonics; h++) begin
      next_re = harmonic_re * rotation_re - harmonic_im * rotation_im;
      harmonic_im = harmonic_re * rotation_im + harmonic_im * rotation_re;
      harmonic_re = next_re;
      sum_re[h] += output_now * harmonic_re;
      sum_im[h] += output_now * harmonic_im;
    end
  endtask

  // output times exp(-j h omega t) for every harmonic, into value_re and value_im
  task values_at(input real output_now, input real time_now, input real omega, input int harmonics);
    for (int h = 1; h <= harmonics; h++) begin
      value_re[h] = output_now * $cos(h * omega * time_now);
      value_im[h] = -output_now * $sin(h * omega * time_now);
    end
  endtask

  // trapezoids over the samples in the window, then the partial interval up to its end
  function real coefficient(input real sum, input real first, input real last, input real at_end,
                            input real fraction, input real window);
    return 2.0 / window * step_s * (sum - (first + last) / 2
                                    + fraction * (last + (last + fraction * (at_end - last))) / 2);
  endfunction

  // Fourier coefficients of the output for a tone A sin(omega t), over whole periods after settling
  task tone_response(input int k, input real frequency, input real amplitude, input int harmonics);
    real omega;
    real window;
    real window_end;
    real dc;
    real output_now;
    real output_first;
    real output_last;
    real phase_cos;
    real phase_sin;
    real step_cos;
    real step_sin;
    real next_cos;
    real fraction;
    longint first;
    longint last;
    longint index;

    omega = TWO_PI * frequency;
    first = longint'($ceil(settling_time(k) / step_s));
    // one period at 10 kHz, two at the tones near the cutoff
    window = ((frequency < 50e3) ? 1 : 2) / frequency;
    window_end = first * step_s + window;
    last = longint'($floor(window_end / step_s));
    for (int h = 1; h <= harmonics; h++) begin
      sum_re[h] = 0.0;
      sum_im[h] = 0.0;
    end

    // the tone's phasor at each sample, turned by one step at a time
    phase_cos = 1.0;
    phase_sin = 0.0;
    step_cos = $cos(omega * step_s);
    step_sin = $sin(omega * step_s);

    // settle
    restart(k);
    for (index = 0; index < first; index++) begin
      next_cos = phase_cos * step_cos - phase_sin * step_sin;
      phase_sin = phase_sin * step_cos + phase_cos * step_sin;
      phase_cos = next_cos;
      exchange(input_dc + amplitude * phase_sin);
      if (index == 0)
        dc = output_sample;
    end

    // sum every sample in the window
    for (index = first; index <= last; index++) begin
      exchange(input_dc + amplitude * (phase_sin * step_cos + phase_cos * step_sin));
      output_now = output_sample - dc;
      sum_re[1] += output_now * phase_cos;
      sum_im[1] -= output_now * phase_sin;
      if (harmonics > 1)
        add_harmonics(output_now, phase_cos, -phase_sin, harmonics);
      if (index == first)
        output_first = output_now;
      next_cos = phase_cos * step_cos - phase_sin * step_sin;
      phase_sin = phase_sin * step_cos + phase_cos * step_sin;
      phase_cos = next_cos;
    end
    output_last = output_now;

    // values at the last sample in the window, the first one after it and the first one in it
    values_at(output_last, last * step_s, omega, harmonics);
    for (int h = 1; h <= harmonics; h++) begin
      last_re[h] = value_re[h];
      last_im[h] = value_im[h];
    end
    exchange(input_dc);
    values_at(output_sample - dc, (last + 1) * step_s, omega, harmonics);
    for (int h = 1; h <= harmonics; h++) begin
      end_re[h] = value_re[h];
      end_im[h] = value_im[h];
    end
    values_at(output_first, first * step_s, omega, harmonics);
    fraction = (window_end - last * step_s) / step_s;

    for (int h = 1; h <= harmonics; h++) begin
      output_re[h] = coefficient(sum_re[h], value_re[h], last_re[h], end_re[h], fraction, window);
      output_im[h] = coefficient(sum_im[h], value_im[h], last_im[h], end_im[h], fraction, window);
    end
  endtask

  // small-tone gain from the mixer current to iout, in dB and degrees; the input's own
  // coefficient over whole periods is -j A
  task automatic gain_at(input int k, input real frequency, output real gain_db, output real phase_deg);
    real amplitude;
    real ratio_re;
    real ratio_im;

    amplitude = SMALL_TONE * input_dc;
    tone_response(k, frequency, amplitude, 1);
    ratio_re = -output_im[1] / amplitude;
    ratio_im = output_re[1] / amplitude;
    gain_db = 10.0 * $log10(ratio_re * ratio_re + ratio_im * ratio_im);
    phase_deg = $atan2(ratio_im, ratio_re) * 360.0 / TWO_PI;
  endtask

  // -3 dB point against the 10 kHz gain, bisected in log frequency to 0.1% and then interpolated
  task automatic find_cutoff(input int k, output real cutoff_hz, output real reference_db);
    real target_db;
    real low;
    real high;
    real middle;
    real low_db;
    real high_db;
    real gain_db;
    real phase_deg;
    int widenings;

    gain_at(k, REFERENCE_HZ, reference_db, phase_deg);
    target_db = reference_db - 10.0 * $log10(2.0);
    middle = $sqrt(2.0) * dut.id[k] / (TWO_PI * $sqrt(dut.cm[1] * dut.cm[2]) * dut.ut);
    low = middle / 1.25;
    high = middle * 1.25;

    // widen the bracket until it holds the crossing
    widenings = 0;
    gain_at(k, low, low_db, phase_deg);
    while (low_db < target_db) begin
      widenings++;
      if (widenings > 4 || low / 2 <= REFERENCE_HZ) begin
        $display("FAIL code %0d: no -3 dB crossing above %g Hz", k, low);
        $fatal(1, "no cutoff");
      end
      low = low / 2;
      gain_at(k, low, low_db, phase_deg);
    end
    widenings = 0;
    gain_at(k, high, high_db, phase_deg);
    while (high_db > target_db) begin
      widenings++;
      if (widenings > 4) begin
        $display("FAIL code %0d: no -3 dB crossing below %g Hz", k, high);
        $fatal(1, "no cutoff");
      end
      high = high * 2;
      gain_at(k, high, high_db, phase_deg);
    end

    while (high / low > 1.001) begin
      middle = $sqrt(low * high);
      gain_at(k, middle, gain_db, phase_deg);
      if (gain_db > target_db) begin
        low = middle;
        low_db = gain_db;
      end else begin
        high = middle;
        high_db = gain_db;
      end
    end

    // interpolate in log frequency inside the last bracket, which the bisection leaves 0.1% wide
    cutoff_hz = low * $pow(high / low, (low_db - target_db) / (low_db - high_db));
  endtask

  // steps

  // the input steps by amplitude between samples 10 and 11, the waveform holds every sample
  task automatic step_response(input int k, input real amplitude, input int samples);
    waveform = new[samples];
    restart(k);
    for (int index = 0; index < samples; index++) begin
      exchange(input_dc + ((index + 1 > 10) ? amplitude : 0.0));
      waveform[index] = output_sample;
    end
    step_index = 10;
  endtask

  // modes

  function automatic int code_from_plusarg(input int fallback);
    int k;

    if (!$value$plusargs("code=%d", k))
      return fallback;
    if (k < 0 || k > 7) begin
      $display("FAIL +code=%0d is not a code from 0 to 7", k);
      $fatal(1, "bad code");
    end
    return k;
  endfunction

  function automatic real positive_plusarg(input string name, input real fallback);
    string text;
    real value;

    if (!$value$plusargs({name, "=%s"}, text))
      return fallback;
    if (!is_number_text(text) || !(text.atoreal() > 0.0) || !is_finite(text.atoreal())) begin
      $display("FAIL +%s=%s is not a positive number", name, text);
      $fatal(1, "bad plusarg");
    end
    value = text.atoreal();
    return value;
  endfunction

  task automatic run_cutoff();
    int first_code;
    int last_code;
    real cutoff_hz;
    real reference_db;

    first_code = 0;
    last_code = 7;
    if ($test$plusargs("code=")) begin
      first_code = code_from_plusarg(0);
      last_code = first_code;
    end
    for (int k = first_code; k <= last_code; k++) begin
      find_cutoff(k, cutoff_hz, reference_db);
      $display("model_fc_code%0d_hz = %.6g", k, cutoff_hz);
      $display("model_gain_code%0d_db = %.4f", k, reference_db);
    end
  endtask

  task automatic run_tone();
    int k;
    real frequency;
    real gain_db;
    real phase_deg;

    k = code_from_plusarg(3);
    frequency = positive_plusarg("freq", 100e3);
    gain_at(k, frequency, gain_db, phase_deg);
    $display("model_tone_gain_db = %.6f", gain_db);
    $display("model_tone_phase_deg = %.4f", phase_deg);
  endtask

  task automatic run_thd();
    int k;
    real modulation;
    real frequency;
    real harmonic_power;
    real fundamental_power;
    real thd_dbc;

    k = code_from_plusarg(3);
    modulation = positive_plusarg("m", 0.5);
    frequency = positive_plusarg("freq", 100e3);
    $display("thd at code %0d, %g Hz, modulation index %g", k, frequency, modulation);
    dut.clear_monitors();
    tone_response(k, frequency, modulation * dut.i_in, 9);
    fundamental_power = output_re[1] * output_re[1] + output_im[1] * output_im[1];
    harmonic_power = 0.0;
    for (int h = 2; h <= 9; h++)
      harmonic_power += output_re[h] * output_re[h] + output_im[h] * output_im[h];
    thd_dbc = 10.0 * $log10(harmonic_power / fundamental_power);
    if (!is_finite(thd_dbc) || !(fundamental_power > 0.0)) begin
      $display("FAIL thd is not finite");
      $fatal(1, "non-finite thd");
    end
    $display("model_thd_dbc = %.2f", thd_dbc);
    $display("model_fundamental_ua = %.5f", $sqrt(fundamental_power) * 1e6);
    $display("model_least_d1_ua = %.4f", dut.least_drive1 * 1e6);
    $display("model_least_d2_ua = %.4f", dut.least_drive2 * 1e6);
  endtask

  task automatic run_step();
    int k;
    int samples;
    int file;
    int last_outside;
    real modulation;
    real initial_value;
    real final_value;
    real peak;
    real height;
    string path;

    k = code_from_plusarg(3);
    modulation = positive_plusarg("m", 0.8);
    if (!$value$plusargs("out=%s", path)) begin
      $display("FAIL no waveform file: give +out=PATH");
      $fatal(1, "no output file");
    end
    samples = 11 + int'($ceil(3.0 * settling_time(k) / step_s));
    $display("step at code %0d from %g uA to %g uA", k, dut.i_in * 1e6, dut.i_in * (1 + modulation) * 1e6);
    dut.clear_monitors();
    step_response(k, modulation * dut.i_in, samples);

    initial_value = waveform[0];
    final_value = waveform[samples - 1];
    height = final_value - initial_value;
    peak = initial_value;
    last_outside = step_index;
    for (int n = step_index + 1; n < samples; n++) begin
      if ((waveform[n] - peak) * height > 0)
        peak = waveform[n];
      if ($abs(waveform[n] - final_value) > 0.01 * $abs(height))
        last_outside = n;
    end
    if (!(height > 0.0)) begin
      $display("FAIL the output did not follow the step (%g A)", height);
      $fatal(1, "no step");
    end

    file = $fopen(path, "w");
    if (file == 0) begin
      $display("FAIL cannot write %s", path);
      $fatal(1, "no output file");
    end
    $fdisplay(file, "# rota_logband model step, generated by rota_logband_tb +mode=step");
    $fdisplay(file, "# code %0d, input %g A to %g A at time 0", k, dut.i_in, dut.i_in * (1 + modulation));
    $fdisplay(file, "# time_s iout_a");
    for (int n = 0; n < samples; n++)
      $fdisplay(file, "%.6e %.9e", (n - step_index - 0.5) * step_s, waveform[n]);
    $fclose(file);

    $display("model_step_overshoot_pct = %.4f", 100.0 * (peak - final_value) / height);
    $display("model_step_settle_ns = %.1f", (last_outside + 0.5 - step_index) * STEP_NS);
    $display("model_step_final_ua = %.5f", final_value * 1e6);
    $display("model_step_least_d1_ua = %.4f", dut.least_drive1 * 1e6);
    $display("model_step_least_d2_ua = %.4f", dut.least_drive2 * 1e6);
  endtask

  // self-check against the known answers of a reference parameter file

  task automatic verdict(input bit ok, input string what);
    if (ok)
      $display("ok   %s", what);
    else begin
      $display("FAIL %s", what);
      failures++;
    end
  endtask

  task automatic run_check();
    string path;
    parameter_set reference;
    real expected_hz [0:7];
    real reference_db [0:7];
    real cutoff_hz;
    real passband_db;
    real gain_db;
    real phase_deg;
    real cell_time;
    real height;
    real analytic;
    real worst;
    real peak;
    real overshoot;
    real settled;
    real elapsed;
    real dc_error;
    int samples;
    int step_codes [0:2];

    if (!$value$plusargs("reference=%s", path)) begin
      $display("FAIL check needs the known answers: give +reference=PATH");
      $fatal(1, "no reference");
    end
    reference = read_parameter_file(path);
    if (parameter_of(reference, "cm1_f") != parameter_of(reference, "cm2_f")) begin
      $display("FAIL the reference file must give both cells the same C m");
      $fatal(1, "unusable reference");
    end
    for (int k = 0; k < 8; k++)
      expected_hz[k] = $sqrt(2.0) * parameter_of(reference, $sformatf("id_a_code%0d", k))
                       / (TWO_PI * parameter_of(reference, "cm1_f") * parameter_of(reference, "ut_v"));

    // (d) DC output against I_IN
    for (int k = 0; k < 8; k++) begin
      restart(k);
      repeat (int'($ceil(settling_time(k) / step_s)))
        exchange(input_dc);
      dc_error = output_sample / parameter_of(reference, "iin_a") - 1.0;
      $display("check_dc_code%0d_ua = %.5f", k, output_sample * 1e6);
      verdict($abs(dc_error) <= 1e-3,
              $sformatf("DC at code %0d is %.3f%% from I_IN (limit 0.1%%)", k, 100.0 * dc_error));
    end

    // (a) cutoff, (c) tone at the cutoff
    for (int k = 0; k < 8; k++) begin
      find_cutoff(k, cutoff_hz, passband_db);
      reference_db[k] = passband_db;
      $display("check_fc_code%0d_hz = %.6g", k, cutoff_hz);
      verdict($abs(cutoff_hz / expected_hz[k] - 1.0) <= 5e-3,
              $sformatf("cutoff at code %0d is %.4f%% from %.6g Hz (limit 0.5%%)", k,
                        100.0 * (cutoff_hz / expected_hz[k] - 1.0), expected_hz[k]));
      gain_at(k, expected_hz[k], gain_db, phase_deg);
      gain_db -= reference_db[k];
      $display("check_gain_fc_code%0d_db = %.4f", k, gain_db);
      $display("check_phase_fc_code%0d_deg = %.3f", k, phase_deg);
      verdict($abs(gain_db + 3.0103) <= 0.01,
              $sformatf("gain at f_c, code %0d, is %.4f dB (-3.0103 dB within 0.01 dB)", k, gain_db));
      verdict($abs(phase_deg + 90.0) <= 0.1,
              $sformatf("phase at f_c, code %0d, is %.3f deg (-90 deg within 0.1 deg)", k, phase_deg));
    end

    // (b) small step against 1 - exp(-t/tau) (cos(t/tau) + sin(t/tau)), tau = C m U_T / I_D
    step_codes[0] = 0;
    step_codes[1] = 3;
    step_codes[2] = 7;
    foreach (step_codes[slot]) begin
      automatic int k = step_codes[slot];

      cell_time = $sqrt(2.0) / (TWO_PI * expected_hz[k]);
      height = SMALL_TONE * parameter_of(reference, "iin_a");
      samples = 11 + int'($ceil(20.0 * cell_time / step_s));
      step_response(k, height, samples);
      worst = 0.0;
      peak = waveform[0];
      for (int n = 0; n < samples; n++) begin
        elapsed = (n - step_index - 0.5) * step_s / cell_time;
        analytic = (elapsed > 0.0)
                   ? 1.0 - $exp(-elapsed) * ($cos(elapsed) + $sin(elapsed)) : 0.0;
        if ($abs((waveform[n] - waveform[0]) / height - analytic) > worst)
          worst = $abs((waveform[n] - waveform[0]) / height - analytic);
        if (waveform[n] > peak)
          peak = waveform[n];
      end
      settled = (waveform[samples - 1] - waveform[0]) / height;
      overshoot = 100.0 * (peak - waveform[samples - 1]) / (waveform[samples - 1] - waveform[0]);
      $display("check_step_overshoot_code%0d_pct = %.4f", k, overshoot);
      $display("check_step_error_code%0d_pct = %.4f", k, 100.0 * worst);
      verdict($abs(overshoot - 100.0 * $exp(-TWO_PI / 2)) <= 0.01,
              $sformatf("step overshoot at code %0d is %.4f%% (4.3214%% within 0.01)", k, overshoot));
      verdict($abs(settled - 1.0) <= 1e-3,
              $sformatf("step final value at code %0d is %.5f of the step (1 within 0.001)", k, settled));
      verdict(worst <= 5e-4,
              $sformatf("step waveform at code %0d is within %.4f%% of the step (limit 0.05%%)", k,
                        100.0 * worst));
    end

    if (failures > 0) begin
      $display("FAIL %0d checks missed", failures);
      $fatal(1, "check failed");
    end
    $display("PASS");
  endtask

  initial begin
    string mode;

    step_s = STEP_NS * 1e-9;
    failures = 0;
    code = 3'd3;
    iin = 0.0;
    if (!$value$plusargs("mode=%s", mode)) begin
      $display("FAIL no mode: give +mode=check, cutoff, tone, thd or step");
      $fatal(1, "no mode");
    end

    // run on the half steps between the model's steps
    #(STEP_NS / 2);
    iin = dut.i_in;
    set_output_range();
    if (mode == "check")
      run_check();
    else if (mode == "cutoff")
      run_cutoff();
    else if (mode == "thd")
      run_thd();
    else if (mode == "step")
      run_step();
    else if (mode == "tone")
      run_tone();
    else begin
      $display("FAIL unknown mode %s", mode);
      $fatal(1, "unknown mode");
    end
    $finish;
  end

endmodule
