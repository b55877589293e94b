`timescale 1ns / 1ps

module goose_tx_model_bits;

  localparam real CLOCK = 12.5;
  localparam real BIT_NS = 8 * CLOCK;
  localparam real HALF = BIT_NS / 2;
  localparam int MAX_BITS = 4096;

  logic in = 1'b0;
  logic rst = 1'b1;
  logic pd = 1'b1;
  logic ready;
  real vdd;
  real vddl;
  real vbias;
  real vref;
  real i_anode;
  real charge_last;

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

  logic bits [MAX_BITS];
  int count;
  string bits_file;

  // emitter charge, exact for the model's piecewise-constant current
  real charge = 0.0;
  real last_change = 0.0;
  real last_current = 0.0;

  always @(i_anode) begin
    charge = charge + last_current * ($realtime - last_change) * 1e-9;
    last_current = i_anode;
    last_change = $realtime;
  end

  function automatic real charge_now();
    return charge + last_current * ($realtime - last_change) * 1e-9;
  endfunction

  function automatic real supply(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "no +%s=VOLTS", name);
    return value;
  endfunction

  task automatic read_bits();
    integer handle;
    integer bit_value;
    if (!$value$plusargs("bits=%s", bits_file))
      $fatal(1, "no +bits=FILE");
    handle = $fopen(bits_file, "r");
    if (handle == 0)
      $fatal(1, "cannot open %s", bits_file);
    count = 0;
    while ($fscanf(handle, "%d\n", bit_value) == 1) begin
      if (bit_value != 0 && bit_value != 1)
        $fatal(1, "%s: %0d is no bit", bits_file, bit_value);
      if (count == MAX_BITS)
        $fatal(1, "%s: more than %0d bits", bits_file, MAX_BITS);
      bits[count] = bit_value[0];
      count++;
    end
    if (!$feof(handle))
      $fatal(1, "%s: unreadable line after bit %0d", bits_file, count);
    $fclose(handle);
    if (count == 0)
      $fatal(1, "%s holds no bits", bits_file);
  endtask

  real start;
  real frame;
  real first_half;
  real second_half;

  // the pulse bench's frame timing: rst rises at T/2 of the firing half, in at T, both fall at 4T
  initial begin
    vdd = supply("vdd");
    vddl = supply("vddl");
    vbias = supply("vbias");
    vref = supply("vref");
    read_bits();

    #100 pd = 1'b0;
    fork
      @(posedge ready);
      #20000 $fatal(1, "no ready within 20 us of pd release");
    join_any
    disable fork;
    $display("ready_ns %.3f", $realtime - 100.0);

    start = $ceil(($realtime + 200.0) / BIT_NS) * BIT_NS;
    for (int index = 0; index < count; index++) begin
      frame = start + index * BIT_NS;
      #(frame - $realtime);
      rst = 1'b0;
      first_half = charge_now();
      if (bits[index]) begin
        #(HALF);
        second_half = charge_now();
      end
      #(CLOCK / 2) rst = 1'b1;
      #(CLOCK / 2) in = 1'b1;
      #(3 * CLOCK) in = 1'b0;
      rst = 1'b0;
      if (!bits[index]) begin
        second_half = charge_now();
        #(HALF);
      end

      // let the model close its window before charge_last is read
      #0;
      $display("bit %0d %0d %.6e %.6e %.6e", index, bits[index], second_half - first_half,
               charge_now() - second_half, charge_last);
    end
    #(HALF);
    rst = 1'b1;
    #(BIT_NS) $finish;
  end

endmodule
