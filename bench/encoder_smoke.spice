goose_ppm_encoder in d_cosim: first bits after ready, a valid gap, ready lost mid-pulse

.include encoder.spice

.csparam vddl_cs = {vddl}

* supplies
vvddl vddl 0 {vddl}

* clock, reset and handshake
* ready rises between clock edges, and falls again inside the in window of
* the second frame after the valid gap (bit 18, a 1)
vclk clk_source 0 pulse(0 1.8 5n 100p 100p 6.15n 12.5n)
rclk clk_source clk 50
vrst_n rst_n_source 0 pwl(0 0 40n 0 40.1n 1.8)
rrst_n rst_n_source rst_n 50
vvalid valid_source 0 pwl(0 1.8 1750n 1.8 1750.1n 0 1900n 0 1900.1n 1.8)
rvalid valid_source valid 50
vready ready_source 0 pwl(0 0 103n 0 103.2n {vddl} 2090n {vddl} 2090.2n 0)
rready ready_source ready 50

* encoder
xencoder clk rst_n ready valid in rst take data vddl 0 goose_encoder_stim

* loads
cin in 0 20f
crst rst 0 20f
ctake take 0 20f
cdata data 0 20f

.save v(in) v(rst) v(take) v(ready)

* the idle pin buffers draw about 17 pA from vddl. in the short steps after a
* breakpoint newton does not settle that branch current to the default 1 pA,
* and the run stops with a timestep too small. this bench measures no current.
.option abstol=1e-10

.control
set noaskquit
tran 10p 2200n

let half_level = vddl_cs / 2
let t = time

* first pulse after ready
meas tran first_in_after_ready trig v(ready) val=$&half_level rise=1 targ v(in) val=$&half_level rise=1
meas tran first_in_after_frame trig v(take) val=$&half_level fall=1 targ v(in) val=$&half_level rise=1
meas tran early_in_max_v max v(in) from=0 to=103n
meas tran early_rst_max_v max v(rst) from=0 to=103n
let first_in_after_ready_ns = first_in_after_ready * 1e9
let first_in_after_frame_ns = first_in_after_frame * 1e9
echo "first_in_after_ready_ns = $&first_in_after_ready_ns"
echo "first_in_after_frame_ns = $&first_in_after_frame_ns"

* every pulse of the first 16 bits
let lead_min = 1
let lead_max = 0
let width_min = 1
let width_max = 0
let skew_max = 0
let index = 1
repeat 16
  meas tran rst_lead trig v(rst) val=$&half_level rise=$&index targ v(in) val=$&half_level rise=$&index
  meas tran in_width trig v(in) val=$&half_level rise=$&index targ v(in) val=$&half_level fall=$&index
  meas tran fall_skew trig v(in) val=$&half_level fall=$&index targ v(rst) val=$&half_level fall=$&index
  if rst_lead lt lead_min
    let lead_min = rst_lead
  end
  if rst_lead gt lead_max
    let lead_max = rst_lead
  end
  if in_width lt width_min
    let width_min = in_width
  end
  if in_width gt width_max
    let width_max = in_width
  end
  if abs(fall_skew) gt skew_max
    let skew_max = abs(fall_skew)
  end
  let index = index + 1
end
let rst_lead_min_ns = lead_min * 1e9
let rst_lead_max_ns = lead_max * 1e9
let in_width_min_ns = width_min * 1e9
let in_width_max_ns = width_max * 1e9
let fall_skew_max_ns = skew_max * 1e9
echo "rst_lead_min_ns = $&rst_lead_min_ns"
echo "rst_lead_max_ns = $&rst_lead_max_ns"
echo "in_width_min_ns = $&in_width_min_ns"
echo "in_width_max_ns = $&in_width_max_ns"
echo "fall_skew_max_ns = $&fall_skew_max_ns"

* bit 6 is a 1 and bit 7 a 0, so rst must drop for half a clock between them
meas tran rst_gap trig v(rst) val=$&half_level fall=7 targ v(rst) val=$&half_level rise=8
let rst_gap_ns = rst_gap * 1e9
echo "rst_gap_ns = $&rst_gap_ns"

* decode the first 16 frames against the bench PRBS
* expected bits b0 to b15 of s = 7'h7F, b = s[6] ^ s[5], s <= {s[5:0], b}
compose expected values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0
let last = length(t) - 1
let before = last - 1
let in_high = v(in) gt half_level
let rst_high = v(rst) gt half_level
let in_rises = (in_high[1,$&last] - in_high[0,$&before]) gt 0
let rst_rises = (rst_high[1,$&last] - rst_high[0,$&before]) gt 0
let edge_time = t[1,$&last]
let frames_right = 0
let in_pulses = 0
let frame = 0
repeat 16
  unlet frame_start first second in_first in_second rst_first rst_second right
  let fall = frame + 1
  meas tran frame_start when v(take)=$&half_level fall=$&fall
  let first = (edge_time ge frame_start) * (edge_time lt frame_start + 50n)
  let second = (edge_time ge frame_start + 50n) * (edge_time lt frame_start + 100n)
  let in_first = floor(mean(in_rises * first) * length(first) + 0.5)
  let in_second = floor(mean(in_rises * second) * length(second) + 0.5)
  let rst_first = floor(mean(rst_rises * first) * length(first) + 0.5)
  let rst_second = floor(mean(rst_rises * second) * length(second) + 0.5)
  let in_pulses = in_pulses + in_first + in_second
  let bit = expected[$&frame]
  let right = (in_first eq 1 - bit) * (in_second eq bit) * (rst_first eq 1 - bit) * (rst_second eq bit)
  let frames_right = frames_right + right
  let frame = frame + 1
end
let bit_errors = 16 - frames_right
echo "in_pulses = $&in_pulses"
echo "bit_errors = $&bit_errors"

* valid low from 1750 ns to 1900 ns: frame 16 ends at 1842.55 ns and no
* frame may start before valid returns
meas tran gap_in_max_v max v(in) from=1845n to=1905n

* ready lost inside the in window of bit 18
meas tran in_drop trig v(ready) val=$&half_level fall=1 targ v(in) val=$&half_level fall=19
meas tran rst_drop trig v(ready) val=$&half_level fall=1 targ v(rst) val=$&half_level fall=19
meas tran late_in_max_v max v(in) from=2100n to=2200n
meas tran late_rst_max_v max v(rst) from=2100n to=2200n
let in_drop_ns = in_drop * 1e9
let rst_drop_ns = rst_drop * 1e9
echo "in_drop_ns = $&in_drop_ns"
echo "rst_drop_ns = $&rst_drop_ns"
.endc

.end
