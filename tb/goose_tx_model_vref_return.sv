`timescale 1ns / 1ps

module goose_tx_model_vref_return;

  localparam real BIT_NS = 100.0;
  localparam real VDD_LOW = 2.7;
  localparam real TRIP_FLOOR = 2.80;
  localparam real ONSET_A = 10e-6;
  localparam real STOP_NS = 4500.0;

  logic in = 1'b0;
  logic rst = 1'b0;
  logic pd = 1'b1;
  logic ready;
  real vdd = VDD_LOW;
  real vddl;
  real vbias;
  real vref = 0.0;
  real i_anode;
  real charge_last;
  real vdd_corner;

  goose_tx_model macro (
      .in         (in),
      .rst        (rst),
      .pd         (pd),
      .vdd        (vdd),
      .vddl       (vddl),
      .vbias      (vbias),
      .vref       (vref),
      .ready      (ready),
      .i_anode    (i_anode),
      .charge_last(charge_last)
  );

  function automatic real supply(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "no +%s=VOLTS", name);
    return value;
  endfunction

  // ready time and packets while vdd is under the trip floor
  real ready_high_ns = 0.0;
  real ready_since = 0.0;
  real low_end = -1.0;
  real ready_back = -1.0;
  int  packets = 0;
  logic emitting = 1'b0;

  always @(ready) begin
    if (ready === 1'b1) begin
      ready_since = $realtime;
      if (low_end >= 0.0 && ready_back < 0.0) ready_back = $realtime;
    end else if (low_end < 0.0) begin
      ready_high_ns += $realtime - ready_since;
    end
  end

  always @(i_anode) begin
    if (!emitting && i_anode > ONSET_A) begin
      emitting = 1'b1;
      if (low_end < 0.0) packets++;
    end else if (emitting && i_anode <= ONSET_A) begin
      emitting = 1'b0;
    end
  end

  always @(vdd)
    if (low_end < 0.0 && vdd >= TRIP_FLOOR) begin
      low_end = $realtime;
      // a ready already high as vdd passes the floor counts as back at once
      if (ready === 1'b1) begin
        ready_high_ns += $realtime - ready_since;
        ready_back = $realtime;
      end
    end

  // bit 0 frames as the transistor bench drives them
  always begin
    #6.25 rst = 1'b1;
    #6.25 in = 1'b1;
    #37.5 in = 1'b0;
    rst = 1'b0;
    #50.0;
  end

  initial begin
    vddl = supply("vddl");
    vbias = supply("vbias");
    vdd_corner = supply("vdd");

    #100 pd = 1'b0;

    // vref over 100 ns from 1 us, vdd back to the corner over 200 ns from 3 us
    #900;
    for (int step = 1; step <= 100; step++) begin
      #1 vref = 1.2 * step / 100.0;
    end
    #1900;
    for (int step = 1; step <= 100; step++) begin
      #2 vdd = VDD_LOW + (vdd_corner - VDD_LOW) * step / 100.0;
    end
    #(STOP_NS - $realtime);

    if (ready_back < 0.0) $fatal(1, "ready never rises once vdd is back");
    $display("ready_high_ns %.3f", ready_high_ns);
    $display("packets %0d", packets);
    $display("ready_back_us %.6f", (ready_back - low_end) * 1e-3);
    $finish;
  end

endmodule
