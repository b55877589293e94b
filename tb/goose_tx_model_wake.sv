`timescale 1ns / 1ps

module goose_tx_model_wake;

  logic in = 1'b0;
  logic rst = 1'b1;
  logic pd = 1'b1;
  logic ready;
  real vdd = 3.3;
  real vddl = 1.8;
  real vbias = 8.0;
  real vref = 1.2;
  real i_anode;
  real charge_last;

  goose_tx_model macro (.*);

  real released;

  // pd falls in the same step as a change of vdd, so the decision block wakes on both at once
  task automatic release_with_vdd(input real volts);
    released = $realtime;
    vdd = volts;
    pd = 1'b0;
    @(posedge ready);
    $display("ready_after_ns %0.3f", $realtime - released);
  endtask

  initial begin
    #1000;
    release_with_vdd(3.31);
    #500;
    pd = 1'b1;
    #25;
    release_with_vdd(3.32);
    #500;
    pd = 1'b1;
    #2000;
    vdd = 3.3;
    pd = 1'b0;
    released = $realtime;
    @(posedge ready);
    $display("ready_after_ns %0.3f", $realtime - released);
    $finish;
  end

  initial begin
    #20000;
    $fatal(1, "no ready");
  end

endmodule
