`timescale 1ns / 1ps

module goose_tx_model (
  input  logic in,
  input  logic rst,
  input  logic pd,
  input  real  vdd,
  input  real  vddl,
  input  real  vbias,
  input  real  vref,
  output logic ready,
  output real  i_anode,
  output real  charge_last
);

  string params_file;

  real cq;
  real cp;
  real r_tg;
  real r_emitter;
  real vbr;
  real trip_fall;
  real trip_rise;
  real wake_ns;
  real response_fall_ns;
  real response_rise_ns;
  real vddl_fall;
  real vddl_rise;
  real vref_nominal;
  real vref_fall;
  real vref_rise;
  real vref_tau_ns;
  real vref_response_ns;
  real tau_ns;

  logic loaded = 1'b0;
  logic vddl_present = 1'b0;
  logic vref_present = 1'b0;
  logic bod_ok = 1'b0;
  logic deciding = 1'b0;
  logic dropping = 1'b0;
  logic ok;

  real vref_filtered;
  real pd_low_since = 0.0;
  logic pd_seen = 1'b0;
  real present_since = -1.0;
  real settle_ns;

  real anode_volts;
  real stop_volts;
  real packet;
  real window_start;
  logic pulsing = 1'b0;

  function automatic real parameter_value(input string wanted);
    integer handle;
    integer count;
    string name;
    real value;
    handle = $fopen(params_file, "r");
    if (handle == 0)
      $fatal(1, "goose_tx_model: cannot open %s", params_file);
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%s %f\n", name, value);
      if (count == 2 && name == wanted) begin
        $fclose(handle);
        return value;
      end
    end
    $fclose(handle);
    $fatal(1, "goose_tx_model: %s gives no %s", params_file, wanted);
    return 0.0;
  endfunction

  // parameters of the corner's block runs
  initial begin
    i_anode = 0.0;
    charge_last = 0.0;
    if (!$value$plusargs("goose_params=%s", params_file))
      $fatal(1, "goose_tx_model: no +goose_params=FILE");
    cq = parameter_value("cq");
    cp = parameter_value("cp");
    r_tg = parameter_value("r_tg");
    r_emitter = parameter_value("r_emitter");
    vbr = parameter_value("vbr");
    trip_fall = parameter_value("trip_fall");
    trip_rise = parameter_value("trip_rise");
    wake_ns = parameter_value("wake") * 1e9;
    response_fall_ns = parameter_value("response_fall") * 1e9;
    response_rise_ns = parameter_value("response_rise") * 1e9;
    vddl_fall = parameter_value("vddl_fall");
    vddl_rise = parameter_value("vddl_rise");
    vref_nominal = parameter_value("vref");
    vref_fall = parameter_value("vref_fall");
    vref_rise = parameter_value("vref_rise");
    vref_tau_ns = parameter_value("vref_tau") * 1e9;
    vref_response_ns = parameter_value("vref_response") * 1e9;

    // dominant time constant of emitter, anode, switch and quench capacitor
    tau_ns = ((r_emitter + r_tg) * cq + r_emitter * cp) * 1e9;
    anode_volts = vdd;
    loaded = 1'b1;
  end

  // comparator reference
  // the divider tap is compared against vref behind an rc filter, so the trips follow
  // the filtered vref and lag a returning reference. the filter starts settled at the
  // vref of time 0, as at an operating point, once every initial block has set it.
  initial begin : reference_filter
    real step;
    wait (loaded);
    #0 vref_filtered = vref;
    step = vref_tau_ns / 50.0;
    forever begin
      if ($abs(vref - vref_filtered) < 1e-4) begin
        vref_filtered = vref;
        @(vref);
      end else begin
        #(step);
        vref_filtered = vref + (vref_filtered - vref) * $exp(-step / vref_tau_ns);
      end
    end
  end

  function automatic real scaled(input real trip);
    return trip * vref_filtered / vref_nominal;
  endfunction

  // reference sense with its hysteresis, cleared in power-down
  always @(vref, pd, loaded)
    if (loaded) begin
      if (pd || vref < vref_fall)
        vref_present = 1'b0;
      else if (vref > vref_rise && !vref_present) begin
        vref_present = 1'b1;
        present_since = $realtime;
      end
    end

  // vddl sense with its hysteresis
  always @(vddl, loaded)
    if (loaded) begin
      if (vddl < vddl_fall)
        vddl_present = 1'b0;
      else if (vddl > vddl_rise)
        vddl_present = 1'b1;
    end

  // brown-out decision: pd or a missing reference resets it at once. a fall below the trip
  // clears it after the comparator's falling response, unless vdd is back above the trip by
  // then. a rise above the rising trip sets it after the rest of the wake time or after the
  // comparator's rising response, whichever is later. a reference that returns with the bias
  // already running is decided after the response of the reference path.
  // pd's fall is taken here, not in a block of its own, because a block that wakes on the same
  // step could run first and read the previous fall
  always @(pd, vdd, vref_filtered, vref_present, loaded) begin
    if (pd !== pd_seen) begin
      if (!pd)
        pd_low_since = $realtime;
      pd_seen = pd;
    end
    if (loaded) begin
      if (pd || !vref_present) begin
        disable settling;
        disable falling;
        deciding = 1'b0;
        dropping = 1'b0;
        bod_ok = 1'b0;
      end else if (vdd < scaled(trip_fall)) begin
        disable settling;
        deciding = 1'b0;
        if (bod_ok && !dropping)
          dropping = 1'b1;
      end else begin
        if (dropping) begin
          disable falling;
          dropping = 1'b0;
        end
        if (!bod_ok && !deciding && vdd > scaled(trip_rise)) begin
          settle_ns = $max(pd_low_since + wake_ns - $realtime, response_rise_ns);
          if ($realtime == present_since)
            settle_ns = $max(pd_low_since + wake_ns - $realtime, vref_response_ns);
          deciding = 1'b1;
        end
      end
    end
  end

  always @(posedge dropping) begin : falling
    #(response_fall_ns);
    bod_ok = 1'b0;
    dropping = 1'b0;
  end

  always @(posedge deciding) begin : settling
    #(settle_ns);
    bod_ok = 1'b1;
    deciding = 1'b0;
  end

  assign ok = bod_ok && !pd && vddl_present && vref_present;

  assign ready = ok;

  // reset pmos, on with rst low while the switch is open; with ok low the keeper holds the anode
  always @(rst, in, ok, vdd)
    if (!ok || (!rst && !in))
      anode_volts = vdd;

  // pulse: charge sharing onto the cleared quench capacitor, then avalanche until the anode
  // is back at VBIAS - VBR. an anode left unreset since the last pulse starts from there, so
  // that pulse carries CQ (VBIAS - VBR); the keeper's slow lift of the anode is left out.
  always @(posedge in)
    if (loaded && ok) begin
      stop_volts = vbias - vbr;
      packet = cq * stop_volts - cp * (anode_volts - stop_volts);
      if (stop_volts <= 0.0 || packet < 0.0) begin
        packet = 0.0;
        anode_volts = cp * anode_volts / (cp + cq);
      end else begin
        anode_volts = stop_volts;
      end
      window_start = $realtime;
      pulsing = 1'b1;
    end

  // the switch opens as in falls, or as ok falls, and the charge window ends there
  always @(negedge in, negedge ok)
    if (pulsing) begin
      pulsing = 1'b0;
      i_anode = 0.0;
      charge_last = packet * (1.0 - $exp(-($realtime - window_start) / tau_ns));
    end

  // Q / tau exp(-t / tau), held at its mean over each step so that its integral is the window term
  always @(posedge pulsing) begin : emission
    real elapsed;
    real step;
    step = tau_ns / 20.0;
    elapsed = 0.0;
    while (pulsing && elapsed < 30.0 * tau_ns) begin
      i_anode = packet * ($exp(-elapsed / tau_ns) - $exp(-(elapsed + step) / tau_ns)) / (step * 1e-9);
      #(step);
      elapsed = $realtime - window_start;
    end
    if (pulsing)
      i_anode = 0.0;
  end

endmodule
