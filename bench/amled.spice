* avalanche-mode emitter, bench model
* the breakdown branch is a behavioural softplus with no temperature term, so the stop voltage
* stays at 6.0 V over the full range. its 1 mV knee width keeps the current at 6.0 V under 0.5 uA.
* the junction capacitance is stated as a constant 0.10 pF, its value at 6 V reverse bias.

.subckt amled anode cathode
.param vbr=6.0 rav=1.45k knee=1m

* breakdown branch
vaval cathode avalanche 0
bav avalanche anode i = (max(v(cathode,anode)-vbr, 0) + knee*ln(1 + exp(-abs(v(cathode,anode)-vbr)/knee))) / rav

* forward junction
dfwd anode cathode amled_forward
.model amled_forward d is=1e-16 n=1.05 rs=20 cjo=0

* junction capacitance
cjunction cathode anode 0.10p
.ends amled
