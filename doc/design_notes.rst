Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix that is in the tree.
Figures are from the schematic unless an entry says otherwise.

Driver
------

Avalanche blip when the TG opens
   The first quench figures read about 39 ns at every corner. The edge of the switch NMOS pulled charge
   off the anode as it opened, and nothing put it back, so the isolated anode dropped about 110 mV and
   the emitter fired a 40 uA spike. Opening the NMOS first still left a 10 to 50 mV dip, and a half-width
   dummy was too small and too late when driven from the switch gate. The NMOS now opens first and the
   PMOS last, and a full-width NMOS dummy with drain and source on the anode is driven from the earlier
   ``close`` node, so its charge lands ahead of the switch's. The blip is now 3.6 uA at ss_cold.

Dead time too short
   The break-before-make gaps measured 0.35 and 0.39 ns against the 0.5 to 1.5 ns budget. A long-channel
   inverter pair in each feedback path gives 0.66 to 0.86 ns, and the reset PMOS now also waits for the
   delayed open sense.

Keeper too strong
   One minimum PMOS at L = 20 um, the longest the models accept, passes 1.6 uA. The keeper is a stack of
   16 such devices, which gives 71 to 104 nA over the corners.

Level shifter
-------------

Input inverter leakage
   The 1.8 V input inverter leaked 206 nA from vddl at ff_hot with its input high, which is the steady
   state of the pd shifter in power-down. L = 0.5 um brings it to 30 pA or less. That slowed the ss_cold
   fall to 1.15 ns, so the PMOS was widened to 3 um, which gives 0.77 ns.

Encoder in ngspice
------------------

Time step too small next to idle standard cells
   Decks with sky130_fd_sc_hd buffers on an otherwise idle vddl stopped with "timestep too small" at
   clock and d_cosim events. The idle cells draw about 17 pA, and right after a breakpoint Newton could
   not settle that current to the default 1 pA absolute tolerance. An ideal bridge output placed straight
   on a gate stalled too. Each output bridge now drives its net through 100 ohm, and the encoder smoke
   deck sets ``abstol=1e-10``.

vlnggen with SystemVerilog sources
   vlnggen names its library after the first source ending in ``.v``, so with ``.sv`` sources it wrote a
   file called ``.so``, and it exits 0 when the build fails. The Makefile renames the library, and the
   rename fails when no library was written.

Redirects in a control block
   ``>`` and ``<`` inside a ``.control`` block were taken as file redirects and created stray files.
   The smoke deck uses ``gt`` and ``lt``.
