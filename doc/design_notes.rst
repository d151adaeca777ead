Design notes
============

Failures met while building the first complete converter, each with its cause and fix.

Comparator and bias
-------------------

- **Metastable latch in the operating point.** The operating point settled the set-reset latch at
  its metastable point, where it draws about 35 uA, and ``.nodeset`` did not move it. The transient
  benches set the outputs with ``.ic``, and the startup bench feeds the preamp from its own supply
  branch so that this current cannot skew its reference.
- **Latch memory.** A NAND set-reset stage straight on the StrongARM outputs loaded them by the held
  state, so the last decision biased the next one by more than 4 mV at the latch input. Output
  inverters and a NOR latch removed it.
- **Time step and reltol.** With a 1 ns print step and the default reltol, decisions near a zero
  input were wrong or alternated, and the trip point moved by up to 1.2 mV with the step size. The
  delay, offset, convert and power decks set reltol = 1e-4, and the offset deck caps the step at
  0.25 ns. Trip points then agree across step sizes.
- **Plot names.** ngspice names plots by the number of analyses run, so the noise deck reads
  plot-qualified vectors after ``setplot previous``.
- **Headroom at ss_cold.** The first cascode-gate offset left 51 mV of Vds - Vdsat at ss_cold with
  Vcmi = 0.85 V. The resistor above VREFP grew to 78 kOhm, which gives 99 mV. The core resistor also
  grew, to bring the tail from 77 uA to 58 uA at typical.
- **Thermal noise above the plan.** The kit's nfet_01v8 channel-noise model (tnoimod = 1) gives the
  pair about 2.4 times 8kT/(3 gm1) in power, so ``.noise`` reads about 170 uV at typical against
  the plan's 145 uV. The limit of 250 uV holds at every corner. The stretch of 150 uV and the hand
  e_n check at 100 MHz are missed for the same reason and are listed as open.
- **Start-up seen on one ramp only.** With the start-up device removed, the startup bench read 1 on
  the 10 ms ramp at every corner and on the 1 us ramp at tt and ff_hot: in simulation, leakage lifts
  the core out of zero current within the slow ramp. Only the 1 us ramp at ss_cold showed the dead
  core (tail ratio 4e-5 at 2 us; a 20 ms run of the same deck shows it starting on its own after
  about 0.19 ms). The bench keeps both ramps and reports the one farther from 1, and the planted
  fault bias_no_startup holds that the row catches a missing start-up device.

Sampling network
----------------

- **Top-plate switch too small.** At 40 um the switch gave 660 Ohm at 0.9 V, ss_cold. It is
  72 um wide, which gives 369 Ohm.
- **False overshoots from coarse steps.** With a 2 ns maximum step the stress bench showed
  overshoots up to 1.99 V that a 10 ps reference run does not have. The stress bench sets
  reltol = 1e-4 and trtol = 1, which agrees with the reference within about 10 mV.
- **Bootstrap capacitor's bottom plate below ground.** Left floating while the switch gate drew
  charge at turn-on, the bottom plate fell to about -0.2 V and pulled the boost device's gate with
  it, stressing the small devices there to 2.0 to 2.13 V. A slow-release hold inverter keeps the
  bottom plate at ground until the gate has its first charge, and the boost edge is ramped.
- **Cascoded pull-down.** The node between the cascode and the pull-down floated low while
  tracking, which put 2.4 V across the cascode. A pmos now holds it at VDD, and the pull-down is
  weaker than the cascode. At turn-off the same node dropped to about 0.9 V under a 3 V gate,
  giving 2.07 V, so the hold inverter now clamps the capacitor first and the gate falls with it.
- **Gate lagging the capacitor at turn-off.** This put 2.01 V between the gate and the capacitor's
  bottom plate. The pmos from the capacitor's top plate to the gate grew to 4 um, and the bottom
  plate's pull-down shrank to 3 um.
- **ngspice names.** A net named ``gnd`` is ground, so a 0 V source on it was shorted; the bench
  calls it ``zero``. Results kept with ``let`` do not survive a new simulation, so the stress bench
  keeps its running maxima in ``set`` variables.
- **Stress outside the checked figures.** The input legs' gate-to-body reaches about 3.0 V while
  their channel is on, the usual exception of a bootstrapped switch. The n-wells of the two pmos
  devices on the capacitor's top plate follow that plate up to 3.0 V, and the n+ drains on the
  boosted gate see up to 3 V, both reverse-biased to the substrate. The stress rows judge
  gate-source, gate-drain and drain-source voltages only.

Logic and co-simulation
-----------------------

- **Icarus and automatic variables.** Icarus rejects ``automatic`` variables inside static
  ``always`` blocks, so the testbench keeps them at module scope.
- **Reset in the testbench.** Initialising ``rst_n`` to 0 in its declaration gives no falling edge,
  so reset took effect only at the first clock edge. The testbench drives it low at 1 ns.
- **Racing checks.** The check that ``up`` and ``dn`` are never high together raced with the other
  bits changing in the same time step. It samples 1 ps after each change.
- **Redirection in .control.** ``>`` in an ngspice ``.control`` block redirects to a file, so the
  decks compare with ``gt``, ``lt`` and ``ne``.
- **Forced small steps.** ``tran 0.1n`` forced a 0.1 ns maximum step in the co-simulation check
  and took 2 minutes. A 1 ns print step with a 5 ns maximum step takes about 13 s.
- **Unit delays in gate-level runs.** The default 1 ns unit delay per cell broke the 1 ns reset
  check in the netlist simulation. It uses 20 ps.
- **Cell choice.** abc chose low-power-flow cells, so the power script excludes ``lpflow`` and
  ``probe`` cells.
- **Port width of the Icarus shim.** ngspice's Icarus shim carries at most 32 bits a port, and the
  logic has 37 outputs, so the wrapper has one input vector and two output vectors.

Whole converter
---------------

- **References ahead of the supply.** With the references at 1.1 V while VDD was still 0 V, the
  p+ diffusions of the pfet_01v8_lvt switches forward-biased their n-wells and drew 9 mA into the
  VDD node. The references ramp with the supply in the convert bench, and the datasheet states that
  VREFP must not lead VDD.
- **Post scripts could not import the measurements.** Run as ``python3 benches/X.py``, a script
  puts benches/ first on the path, so ``mosnib_meas`` was not found. The post scripts run as
  modules from the repository root.
- **DC points on code transitions.** The first DC points sat exactly on code transitions, so
  quantization alone gave errors of up to 0.5 LSB. Every point now sits in the middle of its code.
- **Current into VREFP.** The cascode-gate replica returns its current (about 4.5 uA at typical,
  3 to 7 uA over the corners) into VREFP, so VREFP sinks net current while converting: the power
  bench reads -2.5 uW from VREFP at typical. The reference buffer must be able to sink it.
- **Sampling network typed twice.** The sampler benches first wired their own copy of the drivers,
  bootgates, switch and arrays. Both the top level and the benches now instantiate one parent
  subcircuit, sampler, so the benches load the network exactly as the converter does.
