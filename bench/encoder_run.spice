* 80 MHz clock, encoder reset and a steady valid, on the logic supply
vclk clk_src 0 pulse(0 {vddl} 0 100p 100p 6.15n 12.5n)
rclk clk_src clk 50
vrstn rstn_src 0 pwl(0 0 50n 0 50.1n {vddl})
rrstn rstn_src rst_n 1k
vvalid valid_src 0 {vddl}
rvalid valid_src valid 1k

xencoder clk rst_n ready valid in rst take data logic 0 goose_encoder_stim
