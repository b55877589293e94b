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

The figures below come from `signoff run signoff/goose.toml` as `.ci/run` calls it, at the three locked corners: tt (3.3 V, 1.8 V, 25 C), ss_cold (3.0 V, 1.62 V, -40 C) and ff_hot (3.6 V, 1.98 V, 125 C), all with VBIAS at 8.0 V. goose_driver is simulated extracted from its layout (capacitance only), and every other block from its schematic with estimated wire loads. The run writes the whole table to build/signoff/goose/spec/table.md. `signoff run signoff/goose_driver.toml` holds the drawn driver to DRC in Magic and KLayout, LVS in netgen and the charge row, and ends SIGNOFF PASS.

| Figure | Bench | Range over corners | Specification |
|---|---|---|---|
| Charge per bit, five pulses including a bit 1 then bit 0 pair | pulse | 3.17 (ff_hot) to 4.21 pC (ss_cold) | 3.0 to 4.4 pC |
| The same over 30 mismatch samples a corner | pulse | 3.17 to 4.21 pC | 3.0 to 4.4 pC (own row) |
| The same at both temperature ends of each corner | pulse | 3.16 (ff, -40 C) to 4.24 pC (ss, 125 C) | 3.0 to 4.4 pC (own row) |
| Emitter current below 10 uA after in rises | pulse | 16.2 to 22.0 ns (ss_cold), 23.1 ns at ss with 125 C | at most 30 ns |
| The same at VBIAS 7.5 and 8.5 V | pulse | 14.9 to 22.2 ns | at most 30 ns (own row) |
| Anode and switch-side capacitance of the drawn driver | parasitics | Cp 98 to 104 fF, Cs 55 to 56 fF | Cp at most 200 fF, Cs at most 60 fF (own rows, from the plan) |
| Falling brown-out trip, 30 mismatch samples a corner | bod | 2.816 to 2.876 V | 2.80 to 2.95 V |
| Rising brown-out trip, mean + 3 sigma | bod | at most 2.946 V (tt) | at most 2.97 V (own row) |
| Hysteresis, 30 mismatch samples a corner | bod | 54.6 to 57.6 mV | 50 to 60 mV (own row, the plan's budget) |
| Comparator response at 20 mV overdrive, falling and rising | bod_response | 74.6 to 91.5 ns and 64.7 to 81.2 ns (ss_cold) | at most 100 ns (own rows, the plan's budget) |
| Edges of bod_ok and of ok on a slow sweep through each trip with 50 mV of 4 MHz ripple | bod_ripple | exactly one each way | exactly one (own rows) |
| Power-down release to ready, long power-down, wake by data through the sleep controller, two-clock power-down | wake | 0.07 to 1.14 us (ss_cold) | at most 5 us |
| Enabled idle vdd current | idle | 8.00 uA (tt) | at most 15 uA at tt |
| Power-down current, vdd and vddl, VBIAS at 0 V, 8.0 V or floating | pd | at most 0.146 uA (ff_hot) | at most 0.5 uA |
| Bias start-up to 90 % | startup | 0.118 to 0.133 us | at most 5 us |
| vdd from which the bias current stays within 10 %, ramps from 0 V over 10 and 100 us | bias_ramp | 1.49 (ff_hot) to 2.12 V (ss_cold, 10 us) | at most 2.5 V (own row) |
| 16-bit PRBS, bit errors | prbs | 0 at every corner | 0 |
| vdd energy per bit | prbs | 13.64 pJ (tt) | at most 8 pJ (stretch, missed) |
| Events before the rising trip on a 10 us ramp, VBIAS at 0 V | ramp | 0 | 0 |
| Rising trip seen on that ramp | ramp | 2.950 to 2.952 V (ss_cold) | at most 2.97 V (own row) |
| The same with vref settling late and pd released after it | ramp_vref | 0 | 0 (own row) |
| Forward emitter current with ready high and VBIAS at 0 V or ramping | vbias_late | 0.082 to 0.104 uA | at most 1 uA (own row) |
| Bit errors of a burst after VBIAS has settled | vbias_late | 0 | 0 (own row) |
| Errors around a dip of vdd to 2.6 V in 200 ns and over 2 us | dip | 0 | 0 (locked row and own row) |
| Errors and ready drops around a step of vdd from 3.6 to 3.0 V and back, 10 ns each way | dip | 0 | 0 (own row) |
| Errors around a loss of vddl for 1 us, returning over 5 us | vddl_loss | 0 | 0 (own row) |
| Errors around a collapse of vdd to 1.0 V in 200 ns | collapse | 0 | 0 (own row) |
| ready high after the trip, collapses to 2.2, 1.8, 1.4, 1.0 and 0.6 V in 50 ns and over 2 us | collapse_levels | 28 to 142 ns (ss_cold, 2.2 V over 2 us) | at most 200 ns (own row) |
| ready high from two bits after the trip until vdd is back, and switch closures, in the same cases | collapse_levels | 0 and 0 | 0 (own rows) |
| Charge moving across vdd 3.0 to 3.6 V | vdd_sweep | 2.98 to 3.63 % (ff_hot) | under 5 % (stretch) |
| ready and packets with vref at 0 V and pd released | vref_loss | 0 | 0 (own rows) |
| ready low and emission ended after vref passes the reference sense level | vref_loss | 26.8 to 46.8 ns (ss_cold) | at most 200 ns (own row) |
| ready high at vdd 2.7 V while vref returns with pd already released | vref_return | 685 to 918 ns, 7 to 17 packets | 0 (own rows, missed, see the datasheet) |
| The same with the sleep controller driving pd | vref_return | 0 ns, 0 packets | 0 (own rows) |
| Model charge per bit, from each corner's block runs | model | 3.187 to 4.214 pC | 3.0 to 4.4 pC (own row) |
| Model against the extracted transistors, worst of five pulses | model | 0.340 to 0.395 % | at most 5 % |
| Falling trip that the model reads from the brown-out run | model | 2.854 to 2.858 V | 2.80 to 2.95 V (own row) |
| Encoder bench around the model, failures | encoder_bench | 0 | 0 |
| Unknown outputs after reset, clock running and stopped | encoder_reset | 0 | 0 |
| Routed encoder and sleep controller: violations, setup and hold slack with a 5 % derate | encoder_flow | 0, 1.19 ns, 0.102 ns | 0, at least 0, at least 0 |

The missed rows stand in signoff/pending with their best figures, so the run ends SIGNOFF OPEN, not PASS. The list also holds figures of the plan that no row gates (the comparator's current at ff_hot, the control block's enabled current, a collapse at one crossed corner) and the blocks not drawn yet. Four planted faults are caught: the level shifter's loads sized like its pull-downs (charge row at ss_cold), the brown-out divider tap moved up by nine units (the falling trip that the model reads), the sleep controller releasing pd without waiting for ready to fall (encoder_bench), and the clearing NMOS gate drawn on hold (LVS, in the driver's configuration). `.ci/run` prints its wall time and the CPU time of everything it ran: 28 minutes and 168 CPU-minutes on 8 cores for this tree.

Two records are too long for CI and are kept in doc/. `make ramp-1ms` ramps vdd over 1 ms through the whole macro at the three corners (doc/ramp_1ms.rst). Its run on this tree was stopped by its two-hour time-out at every corner, and the record says so; the last figures it gave (ok at 2.918 to 2.921 V, no early event) are from the circuits before the comparator with diode loads, the start-up that re-arms and the collapse detector on two diode drops. The configuration now allows four hours. `make model-prbs127` sends a whole PRBS7 period through the model at the three corners with no bit error (doc/model_prbs127.txt).

## Use

Build the encoder library, run the 16-bit PRBS through the whole macro at the typical corner and plot the emitter current and its packets (doc/prbs_tt.png):

    make prbs-plot

Run the tests, then `signoff run` on every configuration in signoff/, and print the open items:

    make test

Both make the Python environment build/venv from requirements.txt first (`make venv`), and `.ci/run` uses it too. Other targets: `make flow` (the logic through OpenROAD), `make plots` (the datasheet's plots), `make ramp-1ms` and `make model-prbs127` (the records), `make crossed-corners`, `make layout-plot`.

## Tools

The project needs `signoff`, the sign-off command of this design flow, on the PATH. It judges every row of the specification from the project's own benches at the locked corners. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which `make test` prints.

The benches run in ngspice 45 with the SKY130 models under `$PDK_ROOT` (sky130A). The encoder and the sleep controller run inside ngspice through d_cosim, built by `ngspice vlnggen` with Verilator. Measurements are Python with numpy, tested with pytest, and plots use matplotlib. The driver core is drawn by a klayout.db script (`make layout` writes build/layout/goose_driver.gds), and signoff checks it with Magic, netgen and KLayout and extracts its capacitance. The model, the encoder bench and the reset test run in Icarus Verilog, and the logic goes through Yosys and OpenROAD in the kit's stock OpenROAD-flow-scripts for sky130hd (`$FLOW_HOME`).

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, and goose_tx.spice, the top netlist |
| layout/ | goose_driver.py, the klayout.db script that draws the driver core, and plot.py |
| bench/ | ngspice decks, the emitter bench model and the encoder's d_cosim includes |
| measure/ | Python measurements that the benches call after each run, the model's parameter runs and bench, and the plot and record scripts |
| rtl/ | the encoder, the sleep controller and goose_tx_logic, which holds both |
| tb/ | the d_cosim wrappers, the encoder bench, the reset test and the model's testbenches |
| model/ | goose_tx_model.sv, the real-number model |
| flow/ | the OpenROAD flow's configuration, SDC and script for goose_tx_logic |
| tests/ | pytest tests of the measurements and the emitter model, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configurations (goose.toml for the macro, goose_driver.toml for the drawn driver), the locked limits and the open items |
| corners/ | configurations run outside CI: crossed.toml (`make crossed-corners`), records.toml (`make ramp-1ms`) and model_records.toml (`make model-prbs127`) |
| doc/ | datasheet, design review, design notes, the records, and the plots (`make plots`, `make prbs-plot`, `make layout-plot`) |
