* d_cosim lists vectors msb first and takes a swapped list without a message:
* din = [clk rst_n ready valid], dout = [in rst take data]
* the bench prbs source starts at s = 7'h7F and sends b = s[6] ^ s[5] on every
* clock with take high, then s becomes {s[5:0], b}. a frame starts where take falls.

.subckt goose_encoder_stim clk rst_n ready valid in rst take data vddl vss

* analog to digital, at half of vddl
ain [%vd(clk vss) %vd(rst_n vss) %vd(ready vss) %vd(valid vss)]
+ [clk_d rst_n_d ready_d valid_d] encoder_adc
.model encoder_adc adc_bridge(in_low={vddl/2} in_high={vddl/2}
+ rise_delay=10p fall_delay=10p)

* encoder
* each vector takes its nodes msb first, and a list in the wrong order is
* accepted without a message:
*   din  = [clk rst_n ready valid]  (din3 to din0)
*   dout = [in rst take data]       (dout3 to dout0)
* data is the bit of the frame in progress, for the record. the bench prbs
* inside the wrapper starts at s = 7'h7f and on every clock with take high
* sends b = s[6] ^ s[5] and shifts s to {s[5:0], b}. a frame starts where
* take falls. the output delay stands for a flip-flop's clock-to-output time.
aencoder [clk_d rst_n_d ready_d valid_d] [in_d rst_d take_d data_d] encoder_cosim
.model encoder_cosim d_cosim(simulation="$ROOT/build/cosim/goose_encoder_cosim.so"
+ delay=300p)

* digital to analog
* each bridge drives through 100 ohm, because an ideal bridge output straight
* onto a gate or a load capacitor stalls the timestep at its own breakpoints
aout [in_d rst_d take_d data_d]
+ [%vd(in_source vss) %vd(rst_source vss) %vd(take_source vss) %vd(data_source vss)]
+ encoder_dac
.model encoder_dac dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2}
+ t_rise=100p t_fall=100p)
rin in_source in_a 100
rrst rst_source rst_a 100
rtake take_source take 100
rdata data_source data 100

* pin drivers
xbuffer_in in_a vss vss vddl vddl in sky130_fd_sc_hd__buf_2
xbuffer_rst rst_a vss vss vddl vddl rst sky130_fd_sc_hd__buf_2

.ends goose_encoder_stim
