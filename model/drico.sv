// Real-number model of the DRICO receiver: pin voltages in, CLK_OUT edges out.
`timescale 1ns / 1fs

module drico #(
  parameter string PARAMS = "model/params/tt.txt"
) (
  input  real  INP,
  input  real  INN,
  input  real  VDDIO,
  input  real  VDD,
  input  real  TEMP,       // junction temperature, degrees C
  input  logic TERM_EN,
  input  logic ACC_EN,
  output logic CLK_OUT
);

  // PARAMETERS FROM THE FIT
  real vddio_fit, vdd_fit, temp_fit;
  real stage_rise_ns, stage_fall_ns;
  real merge_rise_ns, merge_fall_ns;
  real lsdrv_rise_ns, lsdrv_fall_ns;
  real overdrive_n_mv, overdrive_p_mv;
  real cm_n_on_v, headroom_p_v, handover_width_v;
  real share_vddio, vddio_knee_v, share_vdd, vdd_knee_v, k_temp_per_k;
  real input_min_mv, vddio_min_v, vdd_min_v;

  bit [21:0] seen = 0;

  task automatic take(input string name, input real value);
    int index;
    if (name == "vddio_fit") begin vddio_fit = value; index = 0; end
    else if (name == "vdd_fit") begin vdd_fit = value; index = 1; end
    else if (name == "temp_fit") begin temp_fit = value; index = 2; end
    else if (name == "stage_rise_ns") begin stage_rise_ns = value; index = 3; end
    else if (name == "stage_fall_ns") begin stage_fall_ns = value; index = 4; end
    else if (name == "merge_rise_ns") begin merge_rise_ns = value; index = 5; end
    else if (name == "merge_fall_ns") begin merge_fall_ns = value; index = 6; end
    else if (name == "lsdrv_rise_ns") begin lsdrv_rise_ns = value; index = 7; end
    else if (name == "lsdrv_fall_ns") begin lsdrv_fall_ns = value; index = 8; end
    else if (name == "overdrive_n_mv") begin overdrive_n_mv = value; index = 9; end
    else if (name == "overdrive_p_mv") begin overdrive_p_mv = value; index = 10; end
    else if (name == "cm_n_on_v") begin cm_n_on_v = value; index = 11; end
    else if (name == "headroom_p_v") begin headroom_p_v = value; index = 12; end
    else if (name == "handover_width_v") begin handover_width_v = value; index = 13; end
    else if (name == "share_vddio") begin share_vddio = value; index = 14; end
    else if (name == "vddio_knee_v") begin vddio_knee_v = value; index = 15; end
    else if (name == "share_vdd") begin share_vdd = value; index = 16; end
    else if (name == "vdd_knee_v") begin vdd_knee_v = value; index = 17; end
    else if (name == "k_temp_per_k") begin k_temp_per_k = value; index = 18; end
    else if (name == "input_min_mv") begin input_min_mv = value; index = 19; end
    else if (name == "vddio_min_v") begin vddio_min_v = value; index = 20; end
    else if (name == "vdd_min_v") begin vdd_min_v = value; index = 21; end
    else $fatal(1, "drico: unknown parameter %s", name);
    if (seen[index]) $fatal(1, "drico: parameter %s given twice", name);
    seen[index] = 1'b1;
  endtask

  function automatic bit is_number(input string text);
    bit digit = 0;
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++) begin
      if (text[i] >= "0" && text[i] <= "9") digit = 1;
      else if (text[i] != "+" && text[i] != "-" && text[i] != "." && text[i] != "e" && text[i] != "E")
        return 0;
    end
    return digit;
  endfunction

  // PARAMETER FILE
  // One "name value" pair a line; lines starting with # are comments. Every name must be
  // given exactly once, so a short or garbled file stops the simulation.
  initial begin
    int    fd, count;
    string path, line, name, text, rest;
    real   value;

    path = PARAMS;
    void'($value$plusargs("drico_params=%s", path));
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "drico: cannot open parameter file %s", path);
    while ($fgets(line, fd) != 0) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      count = $sscanf(line, "%s %s %s", name, text, rest);
      if (count == 3 || !is_number(text) || $sscanf(text, "%f", value) != 1)
        $fatal(1, "drico: %s: cannot read line: %s", path, line);
      take(name, value);
    end
    $fclose(fd);
    if (!(&seen)) $fatal(1, "drico: %s: parameters missing (mask %b)", path, seen);
    if (overdrive_n_mv <= 0 || overdrive_p_mv <= 0 || handover_width_v <= 0 || input_min_mv <= 0)
      $fatal(1, "drico: %s: overdrive, handover width and least input must be positive", path);
    if (vddio_knee_v >= vddio_min_v || vdd_knee_v >= vdd_min_v)
      $fatal(1, "drico: %s: supply knees must lie below the least supplies", path);
  end

  // DELAY
  // Each output edge is made once by each stage, so it takes the mean of the stage's own
  // rising and falling delays. After the pin crossing the input must still move by the
  // stage's overdrive, which takes overdrive/slope. The overdrive is set by whichever pairs
  // conduct at this common mode: the NMOS pair turns on above cm_n_on_v, and the PMOS pair
  // turns off within headroom_p_v of VDDIO.
  function automatic real pair_weight(input real margin);
    return 1.0 / (1.0 + $exp(-margin / handover_width_v));
  endfunction

  function automatic real overdrive_v(input real cm, input real supply);
    real weight_n, weight_p;
    weight_n = pair_weight(cm - cm_n_on_v);
    weight_p = pair_weight(supply - cm - headroom_p_v);
    return 1e-3 / (weight_n / overdrive_n_mv + weight_p / overdrive_p_mv);
  endfunction

  // The share of a delay that is a slew at a current growing with the supply above its knee
  // scales as 1/(supply - knee); the rest does not move with the supply. The core follows
  // VDDIO and the level shifter VDD. At or below the knee CLK_OUT is unknown anyway, so the
  // scale is held at 1 there rather than divided by zero.
  function automatic real supply_scale(input real share, input real supply, input real fit, input real knee);
    if (supply <= knee) return 1.0;
    return 1.0 - share + share * (fit - knee) / (supply - knee);
  endfunction

  function automatic real edge_delay_ns(input bit rising, input real slope_v_per_ns, input real cm);
    real core, lsdrv, thermal;
    thermal = 1.0 + k_temp_per_k * (TEMP - temp_fit);
    core = 0.5 * (stage_rise_ns + stage_fall_ns) + (rising ? merge_rise_ns : merge_fall_ns)
           + overdrive_v(cm, VDDIO) / slope_v_per_ns;
    core = core * supply_scale(share_vddio, VDDIO, vddio_fit, vddio_knee_v) * thermal;
    lsdrv = (rising ? lsdrv_rise_ns : lsdrv_fall_ns) * supply_scale(share_vdd, VDD, vdd_fit, vdd_knee_v) * thermal;
    return core + lsdrv;
  endfunction

  // EDGES
  // The differential input must pass half the least input beyond zero before an edge is
  // made, so an input below the least one holds CLK_OUT. The edge is timed from the zero
  // crossing, with the slope taken from the samples on either side of it.
  real  vd_last, t_last;
  real  t_zero, slope_zero, cm_zero;
  bit   armed_high, armed_low, state, started;
  real  due;
  logic level;

  wire powered = VDDIO >= vddio_min_v && VDD >= vdd_min_v;
  wire straps_known = !$isunknown({TERM_EN, ACC_EN});

  initial begin
    {armed_high, armed_low, state, started} = '0;
    level = 1'bx;
  end

  always @(INP or INN) begin : track
    real vd, t_now, half;
    vd = INP - INN;
    t_now = $realtime;
    half = 0.5e-3 * input_min_mv;

    if (!started) begin
      state = vd > 0.0;
      level = state;
    end else if (vd_last < 0.0 && vd >= 0.0 && t_now > t_last) begin
      slope_zero = (vd - vd_last) / (t_now - t_last);
      t_zero = t_last - vd_last / slope_zero;
      cm_zero = 0.5 * (INP + INN);
      armed_high = 1;
      armed_low = 0;
    end else if (vd_last > 0.0 && vd <= 0.0 && t_now > t_last) begin
      slope_zero = (vd_last - vd) / (t_now - t_last);
      t_zero = t_last + vd_last / slope_zero;
      cm_zero = 0.5 * (INP + INN);
      armed_low = 1;
      armed_high = 0;
    end

    if (armed_high && vd >= half && !state) begin
      armed_high = 0;
      state = 1;
      due = t_zero + edge_delay_ns(1, slope_zero, cm_zero) - t_now;
      level <= #(due > 0.0 ? due : 0.0) 1'b1;
    end else if (armed_low && vd <= -half && state) begin
      armed_low = 0;
      state = 0;
      due = t_zero + edge_delay_ns(0, slope_zero, cm_zero) - t_now;
      level <= #(due > 0.0 ? due : 0.0) 1'b0;
    end

    vd_last = vd;
    t_last = t_now;
    started = 1;
  end

  // SUPPLIES AND STRAPS
  // Below its working supplies, or with a strap left unknown, the receiver's output is unknown.
  assign CLK_OUT = powered && straps_known ? level : 1'bx;

endmodule
