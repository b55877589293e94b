* d_cosim lists vectors msb first and takes a swapped list without a message:
* din = [clk rst_n ready valid vref_ok], dout = [in rst take pd data]
* the bench prbs source is the encoder stimulus's. the sleep controller inside
* takes two idle bits.

.subckt goose_logic_stim clk rst_n ready valid vref_ok in rst take pd data vddl vss

* analog to digital, at half of vddl
ain [%vd(clk vss) %vd(rst_n vss) %vd(ready vss) %vd(valid vss) %vd(vref_ok vss)]
+ [clk_d rst_n_d ready_d valid_d vref_ok_d] logic_adc
.model logic_adc adc_bridge(in_low={vddl/2} in_high={vddl/2}
+ rise_delay=10p fall_delay=10p)

* encoder and sleep controller
* the output delay stands for a flip-flop's clock-to-output time
alogic [clk_d rst_n_d ready_d valid_d vref_ok_d] [in_d rst_d take_d pd_d data_d] logic_cosim
.model logic_cosim d_cosim(simulation="$ROOT/build/logic_cosim/goose_logic_cosim.so"
+ delay=300p)

* digital to analog
* each bridge drives through 100 ohm, because an ideal bridge output straight
* onto a gate or a load capacitor stalls the timestep at its own breakpoints
aout [in_d rst_d take_d pd_d data_d]
+ [%vd(in_source vss) %vd(rst_source vss) %vd(take_source vss) %vd(pd_source vss) %vd(data_source vss)]
+ logic_dac
.model logic_dac dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2}
+ t_rise=100p t_fall=100p)
rin in_source in_a 100
rrst rst_source rst_a 100
rtake take_source take 100
rpd pd_source pd 100
rdata data_source data 100

* pin drivers
xbuffer_in in_a vss vss vddl vddl in sky130_fd_sc_hd__buf_2
xbuffer_rst rst_a vss vss vddl vddl rst sky130_fd_sc_hd__buf_2

.ends goose_logic_stim
