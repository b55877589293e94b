# GOOSE

GOOSE is a SKY130 hard macro for the transmit side of a monolithic optocoupler. It fires a reverse-biased avalanche-mode LED (the emitter) with a fixed charge of about 3.7 pC per bit, in two-level pulse-position modulation (2-PPM) at 10 Mb/s, and sleeps between bursts.

The charge is set by a self-quenched capacitive driver. A reset PMOS holds the emitter anode at vdd between pulses. A pulse switches the anode through a transmission gate (TG) onto a discharged 2 pF MIM quench capacitor, the anode collapses by charge sharing, and the emitter avalanches until its own current has charged the capacitor to VBIAS - VBR. The avalanche then stops by itself, whatever the emitter's resistance, after a charge of CQ (VBIAS - VBR) - Cp (vdd - VBIAS + VBR). A brown-out detector with a reference sense, a beta-multiplier bias and three level shifters surround the driver. A SystemVerilog encoder turns data into the in and rst pulses, a sleep controller drives pd, and a real-number SystemVerilog model of the macro serves chip simulations.

```
                     goose_tx_logic (sky130_fd_sc_hd, 80 MHz)
  data, valid --->+-----------------------------+
  vref_ok ------->| encoder, sleep controller   |<------------------------------------------- ready
                  +-----------------------------+
                      | in     | rst    | pd
            vddl (1.8 V)                     vdd (3.3 V)
  in  --->[level_shifter]--- fire ----->+--------------------------+
  rst --->[level_shifter]--- hold ----->| goose_driver             |--- anode ---> emitter ---> VBIAS
  pd  --->[level_shifter]--- pd_h --+-->|  interlock, gate drivers |               (off macro)
                                    |   |  reset PMOS, keeper, TG, |
                                    |   |  clearing NMOS, CQ       |
                                    |   +--------------------------+
                                    |               ^ ok
                                    +-->[goose_bias]--ib-->[goose_bod]--bod_ok-->[goose_ctrl]--- ok
  vref (1.2 V) ---------------------------------------------^              vddl --->+------ ready
```

## Results

The figures below come from `signoff run signoff/goose.toml` as `.ci/run` calls it, at the three locked corners: tt (3.3 V, 1.8 V, 25 C), ss_cold (3.0 V, 1.62 V, -40 C) and ff_hot (3.6 V, 1.98 V, 125 C), all with VBIAS at 8.0 V. Every block is simulated extracted from its layout (capacitance only); only the nets between blocks in spice/goose_tx.spice keep estimated wire loads, because the macro is not assembled yet. Where a figure moved when the four other blocks were drawn, the row gives the earlier figure (driver extracted, other blocks schematic) beside it. The run writes the whole table to build/signoff/goose/spec/table.md.

Each drawn block also has a configuration of its own, which holds it to DRC in Magic and KLayout, LVS in netgen and one row on the block alone; each ended SIGNOFF PASS in CI:

| Configuration | Row | Range over corners | Limit |
|---|---|---|---|
| goose_driver.toml | charge per bit | 3.17 (ff_hot) to 4.21 pC (ss_cold) | 3.0 to 4.4 pC |
| goose_bod.toml | falling trip, 30 samples a corner | 2.831 to 2.874 V | 2.80 to 2.95 V |
| goose_bias.toml | vdd from which ib stays within 10 %, 10 and 100 us ramps, with fs and sf at -40 C | 1.61 (ff_hot) to 2.15 V (ss_cold, 10 us) | at most 2.5 V |
| goose_ctrl.toml | vddl where ok is released, 10 us ramp; release less fall level | 1.347 to 1.531 V (ff_hot); 78 to 82 mV | at most 1.55 V; at most 100 mV |
| goose_level_shifter.toml | a at 1.62 V to y into the driver's input | 1.04 to 1.29 ns (ss_cold) | at most 1.5 ns |

| Figure | Bench | Range over corners | Specification |
|---|---|---|---|
| Charge per bit, five pulses including a bit 1 then bit 0 pair | pulse | 3.17 (ff_hot) to 4.21 pC (ss_cold) | 3.0 to 4.4 pC |
| The same over 30 mismatch samples a corner | pulse | 3.17 to 4.22 pC (was 4.21) | 3.0 to 4.4 pC (own row) |
| The same at both temperature ends of each corner | pulse | 3.16 (ff, -40 C) to 4.25 pC (ss, 125 C; was 4.24) | 3.0 to 4.4 pC (own row) |
| Emitter current below 10 uA after in rises | pulse | 16.4 to 22.1 ns (ss_cold), 23.3 ns at ss with 125 C (were 16.2, 22.0 and 23.1) | at most 30 ns |
| The same at VBIAS 7.5 and 8.5 V | pulse | 15.0 to 22.4 ns (was 14.9 to 22.2) | at most 30 ns (own row) |
| Anode and switch-side capacitance of the drawn driver | parasitics | Cp 98 to 104 fF, Cs 55 to 56 fF | Cp at most 200 fF, Cs at most 60 fF (own rows, from the plan) |
| Falling brown-out trip, 30 mismatch samples a corner | bod | 2.836 to 2.888 V (was 2.816 to 2.876) | 2.80 to 2.95 V |
| Rising brown-out trip, mean + 3 sigma | bod | at most 2.945 V (tt; was 2.946) | at most 2.97 V (own row) |
| Hysteresis, 30 mismatch samples at tt | bod | 54.8 to 56.8 mV (was 54.6 to 57.6 over three corners) | 50 to 60 mV (own row, the plan's budget) |
| Comparator response, vdd stepped to 20 mV past each trip from 20 mV on the other side, falling and rising | bod_response | 86.1 to 95.9 ns and 78.9 to 83.9 ns (ss_cold; were 74.6 to 91.5 and 64.7 to 81.2) | at most 100 ns (own rows, the plan's budget) |
| Edges of bod_ok and of ok on a slow sweep through each trip with 50 mV of 4 MHz ripple, and of ok with 40 mV of 1 MHz ripple | bod_ripple | exactly one each way | exactly one (own rows) |
| Power-down release to ready, long power-down, wake by data through the sleep controller, two-clock power-down | wake | 0.12 to 1.03 us (ss_cold; was 0.07 to 1.14) | at most 5 us |
| Enabled idle vdd current | idle | 11.16 uA (tt; was 8.00) | at most 15 uA at tt |
| Power-down current, vdd and vddl, VBIAS at 0 V, 8.0 V or floating | pd | at most 0.146 uA (ff_hot) | at most 0.5 uA |
| Bias start-up to 90 % | startup | 0.140 to 0.159 us (was 0.118 to 0.133) | at most 5 us |
| vdd from which the bias current stays within 10 %, ramps from 0 V over 10 and 100 us | bias_ramp | 1.61 (ff_hot) to 2.15 V (ss_cold, 10 us; was 1.49 to 2.12) | at most 2.5 V (own row) |
| 16-bit PRBS, bit errors | prbs | 0 at every corner | 0 |
| vdd energy per bit | prbs | 15.65 pJ (tt; was 13.64) | at most 8 pJ (stretch, missed) |
| Events before the rising trip on a 10 us ramp, VBIAS at 0 V | ramp | 0 | 0 |
| Rising trip seen on that ramp | ramp | 2.937 to 2.951 V (ff_hot; was 2.950 to 2.952) | at most 2.97 V (own row) |
| The same with vref settling late and pd released after it | ramp_vref | 0 | 0 (own row) |
| Forward emitter current with ready high and VBIAS at 0 V or ramping | vbias_late | 0.082 to 0.104 uA | at most 1 uA (own row) |
| Bit errors of a burst after VBIAS has settled | vbias_late | 0 | 0 (own row) |
| Errors around a dip of vdd to 2.6 V in 200 ns and over 2 us | dip | 0, and 1 over 2 us at ss_cold (was 0; missed and listed) | 0 (locked row and own row) |
| Errors and ready drops around a step of vdd from 3.6 to 3.0 V and back, 10 ns each way | dip | 0 | 0 (own row) |
| Errors around a loss of vddl for 1 us, returning over 5 us, falling in 50 ns and over 10 us | vddl_loss | 0 | 0 (own row) |
| Errors around a collapse of vdd to 1.0 V in 200 ns | collapse | 0 | 0 (own row) |
| ready high after the trip, collapses to 2.2, 1.8, 1.4, 1.0 and 0.6 V in 50 ns and over 2 us | collapse_levels | 45 to 93 ns (ff_hot, 2.2 V over 2 us; was 28 to 142) | at most 200 ns (own row) |
| ready high from two bits after the trip until vdd is back, and switch closures, in the same cases | collapse_levels | 0 and 0 | 0 (own rows) |
| vdd where ready falls, collapses to 2.0 and 1.2 V over 10 us, and switch closures | collapse_levels | 2.819 to 2.834 V, 0 | at least 2.5 V, 0 (own rows) |
| vddl where ready falls and where it returns, vddl falling over 10 us mid-burst | vddl_loss | 1.27 to 1.45 V and 1.37 to 1.55 V | packets and errors 0 (own row) |
| Charge moving across vdd 3.0 to 3.6 V | vdd_sweep | 2.98 to 3.63 % (ff_hot) | under 5 % (stretch) |
| ready and packets with vref at 0 V and pd released | vref_loss | 0 | 0 (own rows) |
| ready low and emission ended after vref passes the reference sense level | vref_loss | 76 to 169 ns (ss_cold; was 26.8 to 46.8) | at most 200 ns (own row) |
| ready high at vdd 2.7 V while vref returns with pd already released | vref_return | 700 to 922 ns, 9 to 10 packets, with rst now toggling (was 685 to 918 ns and 7 to 17 packets with rst held) | 0 (own rows, missed, see the datasheet) |
| The same with the sleep controller driving pd | vref_return | 0 ns, 0 packets | 0 (own rows) |
| Model charge per bit, from each corner's block runs | model | 3.187 to 4.214 pC | 3.0 to 4.4 pC (own row) |
| Model against the extracted transistors, worst of five pulses | model | 0.355 to 0.398 % (was 0.340 to 0.395) | at most 5 % |
| Falling trip that the model reads from the brown-out run | model | 2.851 to 2.856 V (was 2.854 to 2.858) | 2.80 to 2.95 V (own row) |
| Encoder bench around the model, failures | encoder_bench | 0 | 0 |
| Unknown outputs after reset, clock running and stopped | encoder_reset | 0 | 0 |
| Routed encoder and sleep controller: violations, setup and hold slack with a 5 % derate | encoder_flow | 0, 1.19 ns, 0.102 ns | 0, at least 0, at least 0 |

The missed rows stand in signoff/pending with their best figures, so the run ends SIGNOFF OPEN, not PASS. Among them is one regression of this tree: the dip over 2 us gives one wrong bit after recovery at ss_cold, which the first CI run of the drawn blocks did not show (design notes). The list also holds figures of the plan that no row gates (the comparator's and the control block's currents, the vddl sense at crossed corners, a collapse at one crossed corner), the CPU time of CI, and the parts not built yet (the assembled macro, charge select, the SPAD channel). Five planted faults are caught: the level shifter's loads drawn as wide as its pull-downs (charge row at ss_cold), the brown-out divider tap drawn one unit up (the falling trip that the model reads), the sleep controller releasing pd without waiting for ready to fall (encoder_bench), the clearing NMOS gate drawn on hold (LVS, in the driver's configuration) and the bias core resistor tied to vss at its fourth unit (LVS, in the bias configuration). `.ci/run` prints its wall time and the CPU time of everything it ran: 52 minutes and 343 CPU-minutes (was 28 minutes and 168 CPU-minutes before the blocks were drawn) on 8 cores for this tree, over the 60 minutes and 200 CPU-minutes that a 2-core machine needs (listed).

Three records are too long for CI and are kept in doc/. `make ramp-1ms` ramps vdd over 1 ms through the whole macro at the three corners (doc/ramp_1ms.rst). On this tree it was started alone on three cores after CI and stopped unfinished after 31 minutes, so its last figures (ok at 2.918 to 2.921 V, no early event) are from the circuits before the comparator with diode loads. Its deck now keeps the pins still between bursts under a 10 ns step ceiling, which took a fifth of the time points over the first 100 us at tt. `make ripple-record` runs the brown-out sweep with 80 mV of ripple at 1 and 20 MHz and was not run on this tree. `make model-prbs127` sends a whole PRBS7 period through the model at the three corners with no bit error (doc/model_prbs127.txt).

## Use

Build the encoder library, run the 16-bit PRBS through the whole macro at the typical corner and plot the emitter current and its packets (doc/prbs_tt.png):

    make prbs-plot

Run the tests, then `signoff run` on every configuration in signoff/, and print the open items:

    make test

Both make the Python environment build/venv from requirements.txt first (`make venv`), and `.ci/run` uses it too. Other targets: `make flow` (the logic through OpenROAD), `make plots` (the datasheet's plots), `make ramp-1ms`, `make ripple-record` and `make model-prbs127` (the records), `make crossed-corners`, `make layout-plot`.

## Tools

The project needs `signoff`, the sign-off command of this design flow, on the PATH. It judges every row of the specification from the project's own benches at the locked corners. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which `make test` prints.

The benches run in ngspice 45 with the SKY130 models under `$PDK_ROOT` (sky130A). The encoder and the sleep controller run inside ngspice through d_cosim, built by `ngspice vlnggen` with Verilator. Measurements are Python with numpy, tested with pytest, and plots use matplotlib. Each block is drawn by a klayout.db script (`make layout` writes build/layout/BLOCK.gds), and signoff checks each with Magic, netgen and KLayout and extracts its capacitance. The model, the encoder bench and the reset test run in Icarus Verilog, and the logic goes through Yosys and OpenROAD in the kit's stock OpenROAD-flow-scripts for sky130hd (`$FLOW_HOME`).

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, and goose_tx.spice, the top netlist |
| layout/ | one klayout.db script a block (goose_driver.py, goose_bod.py, goose_bias.py, goose_ctrl.py, goose_level_shifter.py), primitives.py with the shapes and rows that they share, and plot.py |
| bench/ | ngspice decks, the emitter bench model and the encoder's d_cosim includes |
| measure/ | Python measurements that the benches call after each run, the model's parameter runs and bench, and the plot and record scripts |
| rtl/ | the encoder, the sleep controller and goose_tx_logic, which holds both |
| tb/ | the d_cosim wrappers, the encoder bench, the reset test and the model's testbenches |
| model/ | goose_tx_model.sv, the real-number model |
| flow/ | the OpenROAD flow's configuration, SDC and script for goose_tx_logic |
| tests/ | pytest tests of the measurements and the emitter model, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configurations (goose.toml for the macro, and one for each drawn block: goose_driver.toml, goose_bod.toml, goose_bias.toml, goose_ctrl.toml, goose_level_shifter.toml), the locked limits and the open items |
| corners/ | configurations run outside CI: crossed.toml (`make crossed-corners`), records.toml (`make ramp-1ms`) and model_records.toml (`make model-prbs127`) |
| doc/ | datasheet, design review, design notes, the records, and the plots (`make plots`, `make prbs-plot`, `make layout-plot`) |
