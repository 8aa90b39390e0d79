// Real-number model of the snap-pulse analog core around its own sequencer.
`timescale 1ns / 1ps

module snap_pulse_model #(
    parameter string PARAMS = "snap_pulse_model.params"
) (
    input  real        vin,         // V
    input  real        vth,         // V
    input  real        iref,        // A
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [4:0] gain_code,
    input  logic [3:0] ratio_code,
    output logic [7:0] code,
    output logic       done,
    output logic       busy
);

  // PARAMETERS, read from the file at time zero
  real reference_current;  // iref at which the current tables hold
  real plate_capacitance;
  real source_current[32];  // by gain code, ratio code 8
  real sink_current[32];
  real source_ratio[16];  // by ratio code, against ratio code 8
  real sink_ratio[16];
  real source_charge_first;  // charge per pulse beyond I N T, first after tracking
  real source_charge_same;  // after a pulse of the same mirror
  real source_charge_opposite;  // after a pulse of the other mirror
  real sink_charge_first;
  real sink_charge_same;
  real sink_charge_opposite;
  real source_memory;  // relative current change per pulse
  real sink_memory;
  real comparator_offset;
  real comparator_resolve;  // resolve time at the reference overdrive
  real comparator_overdrive;
  real comparator_tau;
  real dac_pedestal;
  real ref_pedestal;
  real noise_sigma;
  integer noise_seed;

  // SEQUENCER
  logic track, src_en, snk_en, strobe;
  logic cmp = 1'b0;

  snap_pulse_seq sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .cmp(cmp),
      .track(track),
      .src_en(src_en),
      .snk_en(snk_en),
      .strobe(strobe),
      .code(code),
      .done(done),
      .busy(busy)
  );

  // PARAMETER FILE
  string file_name;

  function automatic bit is_number(input string text);
    int position, digits;
    byte character;
    position = 0;
    digits = 0;
    if (text.len() == 0) return 0;
    character = text[0];
    if (character == "+" || character == "-") position++;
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
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-"))
        position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_space(input byte character);
    return character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  task load_parameters;
    int handle, line_number, count, first, last, index;
    string line, name;
    string words[$];
    real values[$];
    bit seen[22];
    string required[22];

    required = '{"reference_current", "plate_capacitance", "source_current", "sink_current",
                 "source_ratio", "sink_ratio", "source_charge_first", "source_charge_same",
                 "source_charge_opposite", "sink_charge_first", "sink_charge_same",
                 "sink_charge_opposite", "source_memory", "sink_memory", "comparator_offset",
                 "comparator_resolve", "comparator_overdrive", "comparator_tau", "dac_pedestal",
                 "ref_pedestal", "noise_sigma", "noise_seed"};

    file_name = PARAMS;
    void'($value$plusargs("model_params=%s", file_name));
    handle = $fopen(file_name, "r");
    if (handle == 0) $fatal(1, "snap_pulse_model: no parameter file %s", file_name);

    line_number = 0;
    while ($fgets(line, handle) > 0) begin
      line_number++;
      index = 0;
      while (index < line.len() && line[index] != "#") index++;
      line = line.substr(0, index - 1);

      // Words of the line
      words.delete();
      index = 0;
      while (index < line.len()) begin
        while (index < line.len() && is_space(line[index])) index++;
        if (index >= line.len()) break;
        first = index;
        while (index < line.len() && !is_space(line[index])) index++;
        last = index - 1;
        words.push_back(line.substr(first, last));
      end
      if (words.size() == 0) continue;

      name = words.pop_front();
      values.delete();
      foreach (words[position]) begin
        real value;
        if (!is_number(words[position]))
          $fatal(1, "snap_pulse_model: %s line %0d: '%s' is not a number", file_name,
                 line_number, words[position]);
        void'($sscanf(words[position], "%f", value));
        values.push_back(value);
      end
      index = 0;
      while (index < 22 && required[index] != name) index++;
      if (index == 22)
        $fatal(1, "snap_pulse_model: %s line %0d: unknown parameter %s", file_name, line_number,
               name);
      if (seen[index])
        $fatal(1, "snap_pulse_model: %s line %0d: %s given twice", file_name, line_number, name);
      seen[index] = 1;

      count = values.size();
      if (name == "source_current" || name == "sink_current") begin
        if (count != 32)
          $fatal(1, "snap_pulse_model: %s line %0d: %s needs 32 values, has %0d", file_name,
                 line_number, name, count);
        for (int code = 0; code < 32; code++)
          if (name == "source_current") source_current[code] = values[code];
          else sink_current[code] = values[code];
      end else if (name == "source_ratio" || name == "sink_ratio") begin
        if (count != 16)
          $fatal(1, "snap_pulse_model: %s line %0d: %s needs 16 values, has %0d", file_name,
                 line_number, name, count);
        for (int code = 0; code < 16; code++)
          if (name == "source_ratio") source_ratio[code] = values[code];
          else sink_ratio[code] = values[code];
      end else begin
        if (count != 1)
          $fatal(1, "snap_pulse_model: %s line %0d: %s needs one value, has %0d", file_name,
                 line_number, name, count);
        if (name == "reference_current") reference_current = values[0];
        else if (name == "plate_capacitance") plate_capacitance = values[0];
        else if (name == "source_charge_first") source_charge_first = values[0];
        else if (name == "source_charge_same") source_charge_same = values[0];
        else if (name == "source_charge_opposite") source_charge_opposite = values[0];
        else if (name == "sink_charge_first") sink_charge_first = values[0];
        else if (name == "sink_charge_same") sink_charge_same = values[0];
        else if (name == "sink_charge_opposite") sink_charge_opposite = values[0];
        else if (name == "source_memory") source_memory = values[0];
        else if (name == "sink_memory") sink_memory = values[0];
        else if (name == "comparator_offset") comparator_offset = values[0];
        else if (name == "comparator_resolve") comparator_resolve = values[0];
        else if (name == "comparator_overdrive") comparator_overdrive = values[0];
        else if (name == "comparator_tau") comparator_tau = values[0];
        else if (name == "dac_pedestal") dac_pedestal = values[0];
        else if (name == "ref_pedestal") ref_pedestal = values[0];
        else if (name == "noise_sigma") noise_sigma = values[0];
        else begin
          if (values[0] != $rtoi(values[0]))
            $fatal(1, "snap_pulse_model: %s line %0d: noise_seed must be whole", file_name,
                   line_number);
          noise_seed = $rtoi(values[0]);
        end
      end
    end
    $fclose(handle);

    foreach (required[position])
      if (!seen[position])
        $fatal(1, "snap_pulse_model: %s lacks %s", file_name, required[position]);
    if (plate_capacitance <= 0.0 || reference_current <= 0.0 || comparator_overdrive <= 0.0
        || noise_sigma < 0.0 || comparator_tau < 0.0)
      $fatal(1, "snap_pulse_model: %s: capacitance, reference current and overdrive must be positive, noise sigma and tau not negative",
             file_name);
  endtask

  initial load_parameters();

  // PLATES
  real dac_plate;  // V
  real ref_plate;
  real source_scale = 1.0;  // memory of earlier pulses
  real sink_scale = 1.0;
  real last_edge = -1.0;  // ns
  logic source_was_on = 1'b0;
  logic sink_was_on = 1'b0;
  int last_pulse = 0;  // since the fall of track: 0 none, 1 source, 2 sink

  function automatic real normal_draw();
    real first, second;
    first = ($unsigned($random(noise_seed)) + 0.5) / 4294967296.0;
    second = ($unsigned($random(noise_seed)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979 * second);
  endfunction

  function automatic real mirror_current(input bit sink);
    real scale;
    scale = iref / reference_current;
    if (sink) return sink_current[gain_code] * sink_ratio[ratio_code] * scale * sink_scale;
    return source_current[gain_code] * source_ratio[ratio_code] * scale * source_scale;
  endfunction

  always @(vin or vth or track)
    if (track === 1'b1) begin
      dac_plate = vin;
      ref_plate = vth;
    end

  // Each plate takes its pedestal and the sampled noise goes on their difference.
  always @(negedge track) begin
    dac_plate = vin + dac_pedestal;
    ref_plate = vth + ref_pedestal;
    if (noise_sigma > 0.0) dac_plate = dac_plate + noise_sigma * normal_draw();
    source_scale = 1.0;
    sink_scale = 1.0;
    last_pulse = 0;
  end

  function automatic real turn_on_charge(input bit sink);
    if (last_pulse == 0) return sink ? sink_charge_first : source_charge_first;
    if ((last_pulse == 2) == sink) return sink ? sink_charge_same : source_charge_same;
    return sink ? sink_charge_opposite : source_charge_opposite;
  endfunction

  // The enables are sampled before the sequencer's own update at this edge, so they
  // are the levels of the period that just ended.
  always @(posedge clk) begin
    real period;  // s
    period = (last_edge < 0.0) ? 0.0 : ($realtime - last_edge) * 1e-9;
    last_edge = $realtime;

    if ($isunknown(src_en) || $isunknown(snk_en)) begin
      if (rst_n === 1'b1) $error("snap_pulse_model: unknown enable at %0t", $time);
    end else begin
      if ((src_en || snk_en) && $isunknown({gain_code, ratio_code}))
        $error("snap_pulse_model: unknown trim code in a pulse at %0t", $time);
      if (src_en) begin
        if (!source_was_on) dac_plate = dac_plate + turn_on_charge(0) / plate_capacitance;
        dac_plate = dac_plate + mirror_current(0) * period / plate_capacitance;
      end else if (source_was_on) begin
        source_scale = source_scale + source_memory;
        last_pulse = 1;
      end
      if (snk_en) begin
        if (!sink_was_on) dac_plate = dac_plate - turn_on_charge(1) / plate_capacitance;
        dac_plate = dac_plate - mirror_current(1) * period / plate_capacitance;
      end else if (sink_was_on) begin
        sink_scale = sink_scale + sink_memory;
        last_pulse = 2;
      end
      source_was_on = src_en;
      sink_was_on = snk_en;
    end
  end

  // COMPARATOR
  // A decision arrives at the resolve time of its overdrive. One that would arrive
  // after the next strobe is dropped, and the output latch keeps the last decision,
  // so cmp is never unknown. A difference of exactly zero with a finite tau never
  // resolves.
  int decision_number = 0;

  task automatic decide(input logic decision, input real delay, input int number);
    #(delay * 1e9);
    if (number == decision_number) cmp = decision;
  endtask

  always @(posedge strobe) begin
    real overdrive, delay;
    bit resolves;
    overdrive = dac_plate - ref_plate - comparator_offset;
    decision_number++;
    resolves = 1;
    if (comparator_tau == 0.0) delay = comparator_resolve;
    else if (overdrive == 0.0) resolves = 0;
    else
      delay = comparator_resolve + comparator_tau * $ln(comparator_overdrive / $abs(overdrive));
    if (delay < 0.0) delay = 0.0;
    if (resolves)
      fork
        decide(overdrive >= 0.0, delay, decision_number);
      join_none
  end

endmodule
