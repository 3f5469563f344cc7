`timescale 1ns / 1ps

module adc_model (
  input  real        VINP,
  input  real        VINN,
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       PD,
  output logic [9:0] CODE,
  output logic       VALID,
  output logic       ASSIST
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real VREF = 0.8;
  localparam real PI = 3.14159265358979;

  // block figures at the corner, read from the file named by +parameters=
  real    step_p [0:10];
  real    step_n [0:10];
  real    vref_p [0:10];
  real    vref_n [0:10];
  real    vref_first_v;
  real    noise_low_v;
  real    noise_high_v;
  real    decision_ns;
  real    track_fraction;
  real    input_gain;
  real    input_cubic;
  real    input_offset_v;
  real    sampling_cap_f;
  real    temperature_k;
  real    aperture_ns;
  integer seed;

  logic        sample;
  logic        clkc;
  logic        cmp_p;
  logic        cmp_n;
  logic [10:0] dnp;
  logic [10:0] dnn;
  logic [10:0] dnp_before;
  logic [10:0] dnn_before;

  real top_diff;
  real top_cm;
  real sampled_diff;
  real on_vref_p;
  real on_vref_n;
  real vref_error;

  sar_logic core (
    .CLK    (CLK),
    .RST_N  (RST_N),
    .PD     (PD),
    .CMP_P  (cmp_p),
    .CMP_N  (cmp_n),
    .SAMPLE (sample),
    .CLKC   (clkc),
    .ASSIST (ASSIST),
    .DNP    (dnp),
    .DNN    (dnn),
    .CODE   (CODE),
    .VALID  (VALID)
  );

  function automatic real uniform();
    return ($unsigned($random(seed)) + 0.5) / 4294967296.0;
  endfunction

  function automatic real gaussian(input real sigma);
    return sigma * $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  // input-referred comparator noise, linear in the top-plate common mode between 0.50 and 0.90 V
  function automatic real comparator_sigma(input real common_mode);
    real weight;
    weight = (common_mode - 0.5) / 0.4;
    if (weight < 0.0) weight = 0.0;
    if (weight > 1.0) weight = 1.0;
    return noise_low_v + weight * (noise_high_v - noise_low_v);
  endfunction

  // parameter file
  initial begin : read_parameters
    string  path;
    string  name;
    real    value;
    integer handle;
    integer count;
    integer found;
    integer index;
    string  prefix;
    string  suffix;

    found = 0;
    seed = 1;
    if (!$value$plusargs("parameters=%s", path))
      $fatal(1, "adc_model: no +parameters= file");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "adc_model: cannot open %s", path);
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%s %f\n", name, value);
      if (count != 2)
        $fatal(1, "adc_model: unreadable line in %s", path);
      found = found + 1;
      prefix = name.substr(0, 6);
      suffix = name.substr(7, name.len() - 1);
      index = suffix.atoi();
      if (name == "noise_low_v") noise_low_v = value;
      else if (name == "noise_high_v") noise_high_v = value;
      else if (name == "decision_ns") decision_ns = value;
      else if (name == "track_fraction") track_fraction = value;
      else if (name == "input_gain") input_gain = value;
      else if (name == "input_cubic") input_cubic = value;
      else if (name == "input_offset_v") input_offset_v = value;
      else if (name == "vref_first_v") vref_first_v = value;
      else if (name == "sampling_cap_f") sampling_cap_f = value;
      else if (name == "temperature_k") temperature_k = value;
      else if (name == "aperture_ns") aperture_ns = value;
      else if (name == "seed") seed = $rtoi(value);
      else if (prefix == "step_p_" && index >= 0 && index <= 10) step_p[index] = value;
      else if (prefix == "step_n_" && index >= 0 && index <= 10) step_n[index] = value;
      else if (prefix == "vref_p_" && index >= 0 && index <= 10) vref_p[index] = value;
      else if (prefix == "vref_n_" && index >= 0 && index <= 10) vref_n[index] = value;
      else $fatal(1, "adc_model: unknown parameter %s", name);
    end
    $fclose(handle);
    if (found != 56)
      $fatal(1, "adc_model: %0d parameters in %s, expected 56", found, path);
  end

  // input pins
  // The testbench moves the pins in small steps. The value at an instant between two of them is
  // interpolated, and a pin that holds still for INPUT_WAIT_NS is taken as constant.
  localparam real INPUT_WAIT_NS = 5.0;
  real input_changed_ns;
  initial input_changed_ns = 0.0;
  always @(VINP or VINN)
    input_changed_ns = $realtime;

  task automatic pins_now(output real positive, output real negative);
    real before_ns;
    real before_p;
    real before_n;
    real now_ns;
    before_ns = input_changed_ns;
    before_p = VINP;
    before_n = VINN;
    now_ns = $realtime;
    fork
      begin
        @(VINP or VINN);
        #0;
      end
      #(INPUT_WAIT_NS);
    join_any
    disable fork;
    if (input_changed_ns > now_ns && now_ns > before_ns) begin
      positive = before_p + (VINP - before_p) * (now_ns - before_ns) / (input_changed_ns - before_ns);
      negative = before_n + (VINN - before_n) * (now_ns - before_ns) / (input_changed_ns - before_ns);
    end else begin
      positive = before_p;
      negative = before_n;
    end
  endtask

  // sampler
  // SAMPLE falls on the clock edge here, and the held charge is the pins' value aperture_ns
  // later, the delay the sampler bench measures from the clock pin. Tracking starts from the
  // held value of the conversion before, which leaves track_fraction of the difference, and the
  // held difference reaches the decisions through input_gain, input_cubic and input_offset_v.
  initial sampled_diff = 0.0;
  always @(negedge sample) begin
    real input_p;
    real input_n;
    real input_diff;
    #(aperture_ns);
    pins_now(input_p, input_n);
    input_diff = input_p - input_n;
    sampled_diff = input_diff + (sampled_diff - input_diff) * track_fraction;
    top_diff = input_gain * sampled_diff + input_cubic * sampled_diff ** 3 + input_offset_v + gaussian($sqrt(2.0 * BOLTZMANN * temperature_k / sampling_cap_f));
    top_cm = 0.5 * (input_p + input_n);
    on_vref_p = 0.0;
    on_vref_n = 0.0;
    for (int index = 0; index <= 10; index++) begin
      on_vref_p = on_vref_p + step_p[index];
      on_vref_n = on_vref_n + step_n[index];
    end
    vref_error = vref_first_v;
  end

  // comparator: decides on the rising CLKC edge, its latch output follows after the decision time;
  // a VREF error moves every plate still on VREF, which the held charge does not follow
  always @(posedge clkc) begin
    logic decision;
    real seen;
    seen = top_diff + vref_error / VREF * (on_vref_p - on_vref_n);
    decision = seen + gaussian(comparator_sigma(top_cm)) > 0.0;
    cmp_p <= #(decision_ns) decision;
    cmp_n <= #(decision_ns) !decision;
  end

  always @(negedge RST_N) begin
    cmp_p <= 1'b0;
    cmp_n <= 1'b0;
  end

  // dac: a p group falling to ground lowers TOPP - TOPN, an n group raises it, and every step
  // lowers the common mode by half its size; the VREF error that a step leaves is seen at the
  // decision that follows it
  initial begin
    dnp_before = '0;
    dnn_before = '0;
  end
  always @(dnp or dnn) begin
    for (int group = 0; group <= 10; group++) begin
      if (dnp[group] && !dnp_before[group]) begin
        top_diff = top_diff - step_p[10 - group];
        top_cm = top_cm - 0.5 * step_p[10 - group];
        on_vref_p = on_vref_p - step_p[10 - group];
        vref_error = vref_p[10 - group];
      end
      if (dnn[group] && !dnn_before[group]) begin
        top_diff = top_diff + step_n[10 - group];
        top_cm = top_cm - 0.5 * step_n[10 - group];
        on_vref_n = on_vref_n - step_n[10 - group];
        vref_error = vref_n[10 - group];
      end
    end
    dnp_before = dnp;
    dnn_before = dnn;
  end

endmodule
