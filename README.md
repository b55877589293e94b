# GOOSE

GOOSE is a SKY130 hard macro for the transmit side of a monolithic optocoupler. It fires a reverse-biased avalanche-mode LED (the emitter) with a fixed charge of about 3.7 pC per bit, in two-level pulse-position modulation (2-PPM) at 10 Mb/s, and sleeps between bursts.

The charge is set by a self-quenched capacitive driver. A reset PMOS holds the emitter anode at vdd between pulses. A pulse switches the anode through a transmission gate (TG) onto a discharged 2 pF MIM quench capacitor, the anode collapses by charge sharing, and the emitter avalanches until its own current has charged the capacitor to VBIAS - VBR. The avalanche then stops by itself, whatever the emitter's resistance, after a charge of CQ (VBIAS - VBR) - Cp (vdd - VBIAS + VBR). A brown-out detector, a beta-multiplier bias and three level shifters surround the driver, and a SystemVerilog encoder turns data into the in and rst pulses.

```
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

The figures below come from `signoff run signoff/goose.toml` as `.ci/run` calls it, on the schematic of every block (no layout is drawn yet), at the three locked corners: tt (3.3 V, 1.8 V, 25 C), ss_cold (3.0 V, 1.62 V, -40 C) and ff_hot (3.6 V, 1.98 V, 125 C), all with VBIAS at 8.0 V. The run writes the whole table to build/signoff/goose/spec/table.md.

| Figure | Bench | Range over corners, schematic | Specification |
|---|---|---|---|
| Charge per bit, five pulses including a bit 1 then bit 0 pair | pulse | 3.18 (ff_hot) to 4.30 pC (ss_cold) | 3.0 to 4.4 pC |
| Emitter current below 10 uA after in rises | pulse | 16.2 to 22.1 ns (ss_cold) | at most 30 ns |
| The same at VBIAS 7.5 and 8.5 V | pulse | 14.8 to 22.4 ns | at most 30 ns (own row) |
| Falling brown-out trip, 30 mismatch samples a corner | bod | 2.828 to 2.869 V | 2.80 to 2.95 V |
| Rising brown-out trip, mean + 3 sigma | bod | at most 2.941 V (tt) | at most 2.97 V (own row) |
| Power-down release to ready, long and two-clock power-down | wake | 0.22 to 0.71 us (ss_cold) | at most 5 us |
| Enabled idle vdd current | idle | 5.43 uA (tt) | at most 15 uA at tt |
| Power-down current, vdd and vddl, VBIAS at 0 V or 8.0 V | pd | at most 0.138 uA (ff_hot, VBIAS at 0 V) | at most 0.5 uA |
| Bias start-up to 90 % | startup | 0.115 to 0.126 us | at most 5 us |
| 16-bit PRBS, bit errors | prbs | 0 at every corner | 0 |
| vdd energy per bit | prbs | 9.75 pJ (tt) | at most 8 pJ (stretch, missed) |
| Events before the rising trip on a 10 us ramp, VBIAS at 0 V | ramp | 0 | 0 |
| The same with vref settling late and pd released after it | ramp_vref | 0 | 0 (own row) |
| Errors around a dip of vdd to 2.6 V | dip | 0 | 0 |
| Charge moving across vdd 3.0 to 3.6 V | vdd_sweep | 3.91 to 4.94 % (ff_hot) | under 5 % (stretch) |

The model, the encoder's own benches and flow, the layout and the planted faults are not built yet. They stand in signoff/pending with the figures not met, so the run ends SIGNOFF OPEN, not PASS.

## Use

Build the encoder library, run the 16-bit PRBS through the whole macro at the typical corner and plot the emitter current and its packets (doc/prbs_tt.png):

    make prbs-plot

Run the tests, then `signoff run` on every configuration in signoff/, and print the open items:

    make test

`.ci/run` installs the Python packages in requirements.txt and calls `make test`.

## Tools

The project needs `signoff`, the sign-off command of this design flow, on the PATH. It judges every row of the specification from the project's own benches at the locked corners. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which `make test` prints.

The benches run in ngspice 45 with the SKY130 models under `$PDK_ROOT` (sky130A). The encoder runs inside ngspice through d_cosim, built by `ngspice vlnggen` with Verilator. Measurements are Python with numpy, tested with pytest. Magic, netgen, KLayout, Icarus Verilog, Yosys and OpenROAD serve the layout, the logic benches and the flow, which are not built yet.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, and goose_tx.spice, the top netlist |
| bench/ | ngspice decks, the emitter bench model and the encoder's d_cosim include |
| measure/ | Python measurements that the benches call after each run |
| rtl/, tb/ | the encoder and its d_cosim wrapper |
| tests/ | pytest tests of the measurements and the emitter model, with their inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | datasheet, design review, design notes, and prbs_tt.png, which `make prbs-plot` writes |
