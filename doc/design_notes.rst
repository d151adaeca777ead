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
- **Thermal noise above the first estimate.** The kit's nfet_01v8 channel-noise model (tnoimod = 1) gives the
  pair about 1.65 x 4kT gm1, 2.5 times the long-channel 8kT/(3 gm1), in power, so the preamp's
  ``.noise`` figure lies above the first estimate of 145 uV (long-channel channel noise) on the schematic. The figures at each corner are in
  the comparison of schematic and extraction below. The 250 uV limit holds at every corner, and the
  150 uV stretch is missed at ff_hot only, which signoff reports as a missed goal.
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

- **RANGE into 13 registers.** RANGE reached the drivers, range_q and the DONE flag directly, so an
  edge near the capture edge could leave them in different ranges. It is now captured once a
  conversion, in one flop at the falling edge of cycle 15, and every other register reads that
  flop; under reset the counter rests at 15, so the flop follows the pin and takes it at the
  release edge. tests/test_netlist_fanout.py maps the RTL to sky130_fd_sc_hd with Yosys, follows
  RANGE through logic gates and finds exactly one flop (13 before). DONE rises on the same edge, so
  a receiver that changes RANGE after DONE gets the new range one conversion later.
- **Constraints for a block that did not exist.** Every port had 25 ns against the rising edge. comp
  now arrives at most 21 ns after the falling edge that raises latch_clk (5 ns for latch_clk, 1 ns
  through digbuf, 15 ns for the decision). The DAC, switch and latch controls must change within
  5 ns of their edge, and DOUT and DONE within 10 ns, into 10 fF. rst_n reaches only the
  synchronizer's asynchronous set, and its release is timed by recovery and removal with 10 ns of
  setup and hold, as RANGE is at its capture edge. A 45 to 55 % duty cycle costs paths between
  opposite edges 6.25 ns, on top of 0.5 ns of uncertainty. The corner libraries are named once, in
  flow/config.mk. The slow corner's setup slack fell from 34.59 to 2.30 ns (track_l against its
  5 ns bound).
- **Reset script blind to unknown outputs.** benches/logic_reset.sh checked only that its count line
  existed, so with DOUT's reset removed ``make logic-reset`` passed. It fails unless the count is 0,
  and its tests feed it a clean log, a truncated one and one with ten unknown outputs.
- **Checks that read the testbench.** Two checks of tb_sar_logic compared the bench's own range
  variable; they now read done, track_l, up and dn. Both logic benches hold CLK for 10 us in
  tracking and in the middle of a conversion, and no output moves; tb_reset also resets with
  RANGE = 1, in cycle 1 and in cycle 9, and starts with a 10 ns reset that has no clock edge.
- **Slack rows blind to the comparator loop.** The flow's rows bounded only the worst setup and hold
  slack, which track_l sets against its own 5 ns bound, so with comp's input delay deleted they did
  not move. flow/slack.tcl now prints the worst setup slack of five groups at each corner, and
  flow/run.sh the worst of the slow and fast corners, each with a row: comp to the SAR registers
  32.43 ns, RANGE to its capture flop 9.20 ns, RST_N's recovery at the synchronizer's set 9.71 ns
  (worst at the fast corner, where the flop's clock arrives earlier), the analog controls 2.30 ns
  against their 5 ns bound, and DOUT and DONE 7.89 ns against 10 ns (``bash flow/run.sh`` on
  367875f's tree). A sixth row counts what the timer's own constraint check finds (inputs without a
  delay, endpoints without a check, unclocked registers, loops), and reads 0. Every output is bounded
  by set_max_delay rather than an output delay, so the check's list of outputs without an output
  delay is switched off, and an output that loses its bound shows as an unconstrained endpoint. No
  port is unconstrained by design. A group with no path leaves its figure out, so only its row
  fails, as not measured. The planted fault flow_comp_unconstrained drops comp's input delays: every
  slack stays as it was, comp's group has no path, and the count reads 1.
- **Each group's row shown failing.** ``make sta-slips`` (flow/sta_slips.sh) copies the routed
  database and times it at the slow and fast corners with one line of the written constraints changed
  at a time, with no re-route. RANGE's input delay at the whole period, without its 10 ns setup,
  gives -0.80 ns, and on the rising edge -59.55 ns. The same slip on rst_n gives -0.29 ns, at the
  fast corner only because the set's recovery requirement is negative at the slow corner, and on
  the rising edge -59.04 ns. The controls' bound at 1 ns gives -1.70 ns, and an added 4 ns output
  delay -8.45 ns. The DOUT and DONE bound at 2 ns gives -0.11 ns, and at 1 ns -1.11 ns. Deleting
  the control or the code bound leaves that group with no path and 25 or 11 unconstrained
  endpoints (25, because up_dummy is a tie cell with no timing path). An edit that no longer
  matches the constraints stops the run. These figures are from the routed logic of 367875f.
- **Receiver timing of DOUT.** The same target reports each output's clock-to-output delay into
  10 fF with the constraints' derates, and the receiver's setup and hold of DOUT about DONE's rising
  edge. DOUT follows the rising edge by 1.76 to 2.05 ns at the slow corner (0.58 to 0.68 ns at the
  fast one), and DONE the falling edge by 1.91 to 2.12 ns (0.61 to 0.67 ns). At 45 % duty the
  routed setup is 56.11 ns, and the 10 ns bounds alone guarantee 46.25 ns; hold is at least
  1930.89 ns routed at 55 % duty and 1921.25 ns from the bounds.
- **Reset values.** tb_reset checked only for unknown outputs. It now also checks every output
  against its reset value while RST_N is low (top_on 1, track_h and track_l 0, latch_clk 0, up 0,
  dn all 1, up_dummy 0, dn_dummy 1, DONE 0, DOUT 0), with its own row (11 samples, 0 wrong); with dn[9]'s reset value changed in a copy of the RTL it
  reads 1 wrong value (tests/cases/logic_reset/wrong_dn.log), and the script fails. The
  reset script fails on a log with no samples, one with only the count line and one with an error
  line, each a case in tests/cases/logic_reset.
- **RANGE cases inside the contract's window.** Some RANGE changes of the logic and model
  testbenches fell 1 to 5 ns from the capture edge, inside the 10 ns setup and hold that the
  datasheet allows, where no behaviour is promised. They now sit 12 ns from it, and a guard in the
  shared harness stops a logic run whose RANGE moves within 10 ns of the capture edge.
- **An unused check.** benches/cosim_check.sp was run by nothing and needed signoff's header. The
  convert decks run the same wrapper through cells/logic_io.sp, and their code and DONE rows would
  catch a wrong bit order, so it was removed. The wrapper's first line now says what it has (one
  input vector and two output vectors).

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
  quantization alone gave errors of up to 0.5 LSB. The points then sat in the middle of their codes,
  which hid any error under half an LSB, and now lie at spread fractions of their codes, chosen so
  that every DOUT bit is 0 at one point and 1 at another.
- **Current into VREFP.** The cascode-gate replica returns its current (about 4.5 uA at typical,
  3 to 7 uA over the corners) into VREFP, so VREFP sinks net current while converting: the power
  bench reads -2.5 uW from VREFP at typical. The reference buffer must be able to sink it.
- **Sampling network typed twice.** The sampler benches first wired their own copy of the drivers,
  bootgates, switch and arrays. Both the top level and the benches now instantiate one parent
  subcircuit, sampler, so the benches load the network exactly as the converter does.

- **Convert too slow for a loaded or a small machine.** The single convert transient (reset, then
  16 conversions in each range, two a point) took 12.3 minutes alone on one machine and stopped at
  its 40-minute time-out on a loaded one. On this machine it runs as two decks side by side, one a
  range, and holds each point for one conversion (the first point also for the conversion after
  reset, which raises no DONE), so every conversion but the first tracks from another point's code,
  as in normal use. The wide deck simulates 25.7 us and the narrow one 23.7 us, against 70.2 us. The
  command benches start no more decks at once than their CPU affinity allows, longest first. A tt
  run of the two decks and the three block decks on two cores took 8.7 minutes
  (``taskset -c 0,1 signoff sim signoff/mosnib.toml convert --corner tt``).
- **CI on two cores.** The first clean-clone run with the split decks, still at two conversions a
  point, used 333 CPU-minutes (``.ci/run`` of 1f8b2f2 on cores 2 to 7, 63.5 minutes), which on two
  cores is about 170 minutes. Timed alone at tt, the sampler bench took 7.5 CPU-minutes at
  reltol = 1e-5 and 4.4 at 1e-4, reading 119.03 and 117.67 dB of SFDR against the 68 dB limit, so
  the sampler decks run at 1e-4; the 0.8 Vpp deck reads less, 102.7 dB at tt in the CI run. The model bench took 9.8 CPU-minutes at tt.
- **Residue in mV read as a unit slip.** signoff judged a residue difference of 0.001 mV as a figure
  not printed in mV and left the row unmeasured. The convert bench declares the figure as printed.
- **No DONE at the first point of a range.** With RANGE taken at the falling edge of cycle 15, the
  model's point runs changed RANGE at a conversion boundary, one conversion too late, and the first
  point of each range got no DONE-flagged code. The testbench now waits one extra conversion where
  the range changes.
- **Source-resistance sweep.** ngspice did not expand ``$value`` in ``sampler_$value.txt``, so
  every value wrote one file; the deck writes ``sampler_{$value}.txt``. Four values in one deck ran
  past the 30-minute default time-out on a loaded machine, so the deck runs three values with a
  60-minute time-out.

Comparator layout
-----------------

- **Wrong decisions on the first drawing.** The first layout decided wrongly at +5 mV in
  cmp_delay at tt and rightly only at +20 mV. Its latch nodes carried unequal wiring (xa 14.6 fF
  against xb 10.8 fF, lp 17.8 fF against ln 14.7 fF) from spines at unequal distances and an
  uneven track order; with those wiring capacitors deleted from the extracted netlist the decision
  was right in 0.52 ns. Mirror nets now take mirror spines close to the axis and one track height
  each, with shield tracks between pairs and the A and B drains facing each other. The latch
  nodes read 8.64/8.37 fF and 11.77/12.08 fF, and the trip point of that bench lies between
  -0.2 mV and 0 at every corner. Stretching every track to the far spines doubled the wiring
  without removing the imbalance, so it was dropped.
- **Empty generated devices.** magic::gencell run from a zero-size box drew nothing ("Box tool
  must be present"). Each device is made with magic::gencell_makecell and placed with getcell.
- **Broken devices under micron units.** The generators drew mcon and n-well errors when run
  with ``units microns``. They run in internal units and the script places them in microns.
- **Half-micron offsets.** Tcl's integer division in ``$w / 2`` moved devices by 0.5 um. The
  script divides by 2.0.
- **DRC.** Via enclosures (via.5a, via2.4a), capacitor to metal 3 spacing (capm.11) and the metal 3
  and 4 minimum areas needed larger via pads, wider spacing of the two capacitors with no metal 3
  between them, and minimum spine lengths.
- **Point-symmetric wiring.** The first drawing was point-symmetric in places, which left da and db
  1.35 fF apart and inp and inn 4 % apart, and put metal 2 over 36 % of the po load against 16 % of
  pn. Every pair now has spines mirrored about the axis over the same height, and each track either
  has its partner at the same height or spans the axis symmetrically. The inp and inn labels sit at
  one height. The load ends leave on metal 2 to metal 3 risers beyond the array's ends, so no
  metal 2 lies over either load. The right capacitor is drawn mirrored, and both bottom plates reach
  vss through one metal 4 strip below the array.
- **Dummy fingers.** A dummy that shared the pair's drain diffusion with its terminals on vss stayed
  in the extraction as an extra device and failed LVS. Each input-pair row is one six-finger device
  on the 0.79 um poly pitch, D A B B A D over D B A A B D, and each dummy has its gate and outer
  diffusion on the drain beside it, so LVS drops it as a shorted device. This costs capacitance on
  da and db, and the preamp's output corner falls from 113.8 to 107.9 MHz at tt.
- **Pair capacitance.** ``python3 -m mosnib_meas.pair_caps`` sums the extracted wiring of each pair
  from ``signoff extract``; a capacitor between the two nets of a pair counts on both. Before is the
  layout of eaa3873, after is this one.

  .. list-table::
     :header-rows: 1

     * - pair
       - before A / B, fF
       - difference
       - after A / B, fF
       - difference
     * - inp / inn
       - 9.04 / 8.68
       - 0.36 fF, 4.12 %
       - 14.39 / 14.41
       - -0.02 fF, -0.15 %
     * - da / db
       - 16.05 / 14.71
       - 1.35 fF, 8.76 %
       - 19.93 / 19.93
       - -0.00 fF, -0.01 %
     * - po / pn
       - 17.24 / 17.30
       - -0.06 fF, -0.35 %
       - 18.54 / 18.37
       - 0.17 fF, 0.89 %
     * - xa / xb
       - 8.64 / 8.37
       - 0.27 fF, 3.17 %
       - 9.01 / 8.99
       - 0.01 fF, 0.16 %
     * - lp / ln
       - 11.77 / 12.08
       - -0.32 fF, -2.67 %
       - 12.61 / 12.63
       - -0.01 fF, -0.11 %
     * - rp / rn
       - 12.16 / 12.43
       - -0.27 fF, -2.17 %
       - 12.86 / 12.87
       - -0.00 fF, -0.03 %
     * - outp / outn
       - 12.97 / 12.62
       - 0.35 fF, 2.73 %
       - 14.00 / 14.02
       - -0.01 fF, -0.10 %

  The wiring grew from 247.7 to 284.5 fF in all and the cell from 3962 to 4127 um^2.
- **Imbalance left on po and pn.** The 0.8 % on po and pn comes from the latch's ABBA order, where
  po takes the outer fingers beside the vss dummies and the clock device: with A and B exchanged in
  the latch's input row both this imbalance and the trip point change sign. cmp_delay decides both
  polarities at 0.4 mV at every corner, and the offset search puts the nominal trip point at
  -0.059 mV at tt (see Offset read off a grid, under Model).
- **Unequal supply metal on the loads.** Each load's VDD end ran to the vdd spine on the right, so
  po's end crossed about 34 um of metal 2 and pn's about 11 um (about 16.5 against 5.4 Ohm), which
  a capacitance-only extraction cannot show; at the loads' 30 uA that is about 30 uV of input
  offset. Both VDD ends now take their risers and 22.35 um of metal 2 to the axis, where one metal 1
  strap joins them and feeds the vdd spine from its middle, so both loads see the same metal to
  the common point. DRC stays at 0 and LVS matches (``signoff run signoff/comparator.toml --only
  drc,lvs``, 8a6e90b). The pairs' wiring after the change (``python3 -m mosnib_meas.pair_caps`` on
  ``signoff extract``), with the couplings to the supplies that the layout script's comments state:

  .. list-table::
     :header-rows: 1

     * - pair
       - A / B, fF
       - difference
       - to vdd, A / B, fF
       - to vss, A / B, fF
     * - inp / inn
       - 14.39 / 14.41
       - -0.02 fF, -0.15 %
       - 0.10 / 0.22
       - 6.22 / 6.09
     * - da / db
       - 19.93 / 19.93
       - -0.00 fF, -0.01 %
       - 0.11 / 1.77
       - 7.03 / 5.42
     * - po / pn
       - 18.52 / 18.37
       - 0.15 fF, 0.79 %
       - 1.52 / 0.57
       - 10.11 / 10.95
     * - xa / xb
       - 9.01 / 8.99
       - 0.01 fF, 0.16 %
       - 0.47 / 0.47
       - 2.16 / 2.16
     * - lp / ln
       - 12.61 / 12.63
       - -0.01 fF, -0.11 %
       - 2.79 / 2.80
       - 1.77 / 1.77
     * - rp / rn
       - 12.86 / 12.87
       - -0.00 fF, -0.03 %
       - 2.24 / 2.24
       - 2.07 / 2.08
     * - outp / outn
       - 14.00 / 14.02
       - -0.01 fF, -0.10 %
       - 3.15 / 3.43
       - 4.14 / 3.88

  Only po changes (18.54 to 18.52 fF, its coupling to vdd 1.58 to 1.52 fF). The pairs' totals
  match, but the supplies are a mirror pair of spines as well, so each left net has vss beside it
  and each right net vdd: da and db split 0.11 and 1.77 fF to vdd, and a supply step reaches them
  partly as a differential one. The latch's ABBA order leaves po about 0.15 fF more wiring than pn
  and moves the trip point by about 0.07 mV; the earlier comment that both sides see the same
  neighbours was wrong and is corrected. The shorted dummies of the input pair keep their junctions
  on da and db in the extraction, which the design review of the repaired converter found counts
  da's junction area twice and moves the noise from 144.3 to 143.5 uV at tt (its run, with the
  duplicate removed by hand); it is left as drawn.

The comparator's figures before and after the mirror wiring, on the extraction (``signoff sim``
of each bench on a tree of each layout; cmp_delay in the comparator's configuration, the others in
mosnib.toml):

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - before
     - after
   * - decision time, +0.4 mV after -50 mV / -0.4 mV after +50 mV, ns
     - tt
     - 1.231 / 1.303
     - 1.293 / 1.317
   * - same
     - ss_cold
     - 1.805 / 2.035
     - 1.933 / 2.008
   * - same
     - ff_hot
     - 0.960 / 1.002
     - 1.001 / 1.017
   * - decision time at Vcmi 0.85 / 0.95 V (mosnib.toml), ns
     - tt
     - 1.301 / 1.305
     - 1.317 / 1.317
   * - input-referred noise, uV rms
     - tt
     - 146.62
     - 143.51
   * - flicker share of the noise power
     - tt
     - 0.159
     - 0.164
   * - preamp output load C_L, fF
     - tt
     - 70.7
     - 74.5
   * - preamp output corner, MHz
     - tt
     - 113.8
     - 107.9
   * - offset sigma (mean) of 30 mismatch samples, mV
     - tt
     - 2.344 (+0.209)
     - 2.290 (-0.101)

The offset samples of the two layouts cannot be paired, because the extraction splits the fingers
differently and each draw lands on a different device.

Noise measurement
-----------------

- **Hand flicker 30 % high with the kit's own expression.** The nfet_01v8 card sets
  lintnoi = -1e-7, which ngspice's showmod prints as NAN, and which doubles Leff squared in the
  strong-inversion flicker term. The hand e_n includes it, and the hand e_n test at tt prints
  314.8, 20.04, 12.07 and 10.43 nV/rtHz at 1 kHz, 1 MHz, 10 MHz and 100 MHz against ``.noise``'s
  314.97, 20.05, 12.08 and 10.44.
- **Noise moved when the wire estimates left.** Removing the 1 fF wire estimates from the preamp
  and latch moved cmp_noise on the schematic at tt from 168.0 to 169.5 uV, C_L from 52.2 to
  51.1 fF. The drawn wiring then adds about 20 fF (see the comparison below).

Conversions
-----------

- **Points split by rounding.** The convert post grouped conversions by their input rounded to
  1 uV, and at ff_hot -0.6865625 V sat on a rounding boundary, so one point became two and the
  post failed. Conversions are grouped by a 1 uV tolerance, and a test holds that case.
- **No code converted after a range change.** The wide deck changed RANGE in conversion 8 and
  stopped before the first flagged narrow code, so no DC point followed a range change. Each deck
  now converts seven points of its own range, changes range in the middle of conversion 7, and
  converts one point of the other range in conversion 9, the first flagged code after the change:
  the most negative narrow point (-317 mV) in the wide deck and the most negative wide point
  (-687 mV) in the narrow deck, so a range mix-up would be off by about 200 codes. Conversion 8
  holds the deck's last point, which lies inside the new range with the opposite sign, so the
  flagged conversion tracks across the middle of the range. Both ranges keep 8 points, the post
  fails unless each deck flags exactly one code after its change, and the 16 DONE pulses now come
  from 20 conversions. The narrow deck grows from 23.7 to 25.7 us and the longest deck stays at
  25.7 us. Both points take their ideal codes (72 and 106) at every corner, and the errors, the
  agreement and the DONE count are unchanged (CI run of 9ecc1aa).
- **The logic's routed timing.** tools/routed_delays.py (``make routed-delays``, after ``make
  flow``) times every logic output of the routed logic at the slow corner (ss, 1.60 V, -40 C,
  with the flow's derate) and writes each output's delay beyond the bridges' 0.40 ns into a
  generated block of cells/logic_io.sp, where ``logic_timing = 1`` applies it through one d_buffer
  an output; with the default 0 each buffer adds 1 ps and d_cosim 249 ps, so the decks keep their
  250 ps. The controls arrive 1.84 to 2.70 ns after their CLK edge. dn[k] comes from a set flop
  that rises late and falls early, so in every group the falling control leads the rising one by
  0.11 to 0.53 ns and the drivers break before they make. ``make routed-timing`` converts at
  ss_cold with CLK at 45 % duty and these delays: the 16 codes, the errors and the DONE count
  equal the normal ss_cold run's, and the reference currents move by 2 nA at most (on the tree of
  e17f1c9 before its commit). The capdrv_overlap deck skews the MSB driver's up and dn: at the
  routed skew 0.12 fC passes from VREFP to VREFN at ss_cold, against 39, 155 and 467 fC with the
  rising control 0.5, 1 and 2 ns ahead (146 to 1043 fC at ff_hot). At equal times the switch
  thresholds alone keep the pull-up and pull-down apart, so capdrv is left as it is. OpenSTA gives
  no path for a data check between two output ports, so the constraints cannot bound this skew;
  tools/routed_delays.py fails when a group's rising control leads, whether it writes the delays
  or only checks them (``--check``); ``make routed-delays`` runs it, CI does not.
- **Two LSB drivers swapped (recorded run outside CI).** Swapping the drivers of bits 0 and 1
  cannot give more than 1.5 LSB on any set of points, because code 4k + 1 then never appears and
  a point is off by one code at most, so the points are checked against a swap of bits 1 and 2.
  ``make lsb-swap`` applies runs/slips/lsb_drivers_swapped.patch (the up and dn inputs of
  xdrvp1/xdrvp2 and xdrvn1/xdrvn2 in cells/sampler.sp exchanged) to a clean clone of e17f1c9 and
  runs convert at tt: 2.019 LSB in the 1.6 Vpp range and 2.072 LSB in the 0.8 Vpp range against
  the 1.5 LSB limit, the model 2 codes off and the residues 1.498 mV apart, so the DC points, the
  agreement and the residue rows all catch it.

Sampler with the comparator
---------------------------

- **Code taken at the wrong instant.** The bench first computed each sample's code from the input
  where the legs open, 62.5 ns after the top plates open, and the residue reached 37 mV in
  quadrature with the input. Bottom-plate sampling holds the charge when the top plates open, so
  the code is computed there, and the residue stays under 1.5 mV (two LSB at the top plates).
- **Conditional netlist lines.** An ``.if`` block around the comparator made ngspice lose the
  kit's parameters (undefined crdlp1 and others). The bench without the comparator is a second
  deck that includes the same body.
- **Integration floor.** With reltol = 1e-4 both ideal-code decks read about 110 dB, the largest
  spurs on bins that are no harmonic, because each sample's new code leaves a different
  integration error in the held value. At reltol = 1e-5 they read 121 dB, so these two decks stay
  at 1e-5. The sampler benches in CI ran at 1e-5 until the two-core budget moved them to 1e-4
  (see Whole converter), where they read 102.7 to 118.2 dB against the 68 dB limit.

Model and logic flow
--------------------

- **Tone decks read a larger gain.** The model bench first took the sampler's gain from the
  16-sample tone with the attenuation of the DC decks, and read 1.0106 at tt, 1.0088 at ss_cold and
  1.0137 at ff_hot against about 0.9999 from the DC decks. The tone decks leave the comparator off
  (its input charge is nonlinear at the held plates' swing), so their attenuation is about 1 %
  smaller than that of the DC decks, which carry the comparator's input load. Gain, offset and
  attenuation now come from the DC decks, and the tone's coefficients are scaled to the DC gain,
  which keeps each harmonic's ratio to the fundamental.
- **Harmonics near the integration floor.** The tone decks run at reltol = 1e-5. The third
  harmonic reads about -120 dBc, about 20 dB above the floor in the 0.8 Vpp range and only just
  above it in the 1.6 Vpp range. The second harmonic's bins lie at -125 to -150 dBc, among the
  bins that carry no harmonic, so c2's size and sign are not resolved. Neither moves the SNDR.
- **Model one code off the transistors.** With no comparator offset the model read one code
  under the transistors at two points (1.6 Vpp at -251.7 mV and 0.8 Vpp at -32.1 mV) at every
  corner, both points lying about 0.1 LSB above a transition, so model_error_lsb read 1 LSB, at its
  limit. The extracted comparator of eaa3873 trips at -0.15 mV at tt, which keeps bits that an ideal
  comparator drops, so convert now runs the offset deck at its corner and gives the model that
  offset. Those two points then agree, but the model reads one code above the transistors at
  0.8 Vpp and -222.0 mV, where the transistors read 0.42 LSB low. The transistors' own errors after
  the fit span -0.42 to +0.53 LSB, so a point that lies within about half an LSB of a transition
  can differ by one code, and model_error_lsb stays at 1 LSB.
- **Operating point of the DC decks.** At tt and ff_hot the DC decks print that dynamic gmin
  stepping failed and then that true gmin stepping completed. The top plates float at time zero.
  The transient starts from the completed operating point, and no error is printed.
- **Flow settings.** The stock flow reads the clock period for ABC from the SDC's text and cannot
  follow a Tcl variable, so ABC_CLOCK_PERIOD_IN_PS is set in flow/config.mk. Its make rules do not
  follow edits to config.mk, so flow/run.sh starts every run from empty folders. The slow corner
  is ss at 1.60 V and -40 C, whose flip-flops are slower than at 100 C, and the fast corner ff at
  1.95 V and -40 C.

Comparator before and after extraction
--------------------------------------

The same benches on the comparator's schematic (``signoff sim signoff/mosnib.toml cmp_noise
cmp_delay --schematic``, and cmp_offset with ``--schematic``) and on its extraction (the same
command without ``--schematic``). The schematic column is from those commands on a clean clone
of 9ecc1aa, the extracted one from ``.ci/run`` of 9ecc1aa, with the mirror wiring and the equal
supply metal of the loads. The extraction adds about 285 fF of wiring in all, about 18.5 fF on
each preamp output and 9 to 14 fF on each latch node.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - schematic
     - extracted
   * - input-referred noise, uV rms
     - tt / ss_cold / ff_hot
     - 169.5 / 138.7 / 198.7
     - 143.5 / 121.9 / 162.1
   * - flicker share of the noise power
     - tt / ss_cold / ff_hot
     - 0.126 / 0.174 / 0.101
     - 0.164 / 0.212 / 0.139
   * - preamp output load C_L, fF
     - tt / ss_cold / ff_hot
     - 51.1 / 57.7 / 45.9
     - 74.5 / 80.5 / 71.4
   * - preamp DC gain
     - tt / ss_cold / ff_hot
     - 10.97 / 10.45 / 11.26
     - 10.97 / 10.17 / 11.43
   * - decision time at 0.4 mV, the slower polarity, ns
     - tt / ss_cold / ff_hot
     - 0.41 / 0.56 / 0.33
     - 1.32 / 2.01 / 1.02
   * - decision time at Vcmi 0.85 and 0.95 V, worst, ns
     - ss_cold
     - 0.56
     - 2.01
   * - offset sigma, 30 samples (offset search), mV
     - tt
     - 1.72
     - 2.27
   * - decision_time_drawn (``signoff run signoff/comparator.toml``), ns
     - tt / ss_cold / ff_hot
     - 
     - 1.32 / 2.01 / 1.02

The wiring lowers the noise, because the extra load lowers the noise bandwidth more than it
changes the gain, so the stretch of 150 uV is now met at tt and ss_cold and missed only at ff_hot
(162.1 uV). The decision time triples with the latch's wiring and stays under an eighth of the limit. The
offset sigma on the extraction is 2.27 mV, above the 2.1 mV budget of the architecture and under the 4 mV limit.

Corners and mismatch
--------------------

Runs outside CI, from runs/outside_ci.toml, which includes the sign-off configuration and adds the
crossing corners, the ideal-code sampler benches and a mismatch row. Every figure below was met.

Crossings: ff_hot_lowv is ff at 1.71 V and 85 C with res and cap low; ss_cold_passive_low is ss at
1.71 V and -40 C with res and cap low; ff_hot_passive_high is ff at 1.89 V and 85 C with res and
cap high. Each block's shortest bench ran once at each (``make crossings``, the comparator on its
extraction), and the converter, whose one bench is convert, ran at each (``make
crossings-convert``), both on a clean clone of e17f1c9.

.. list-table::
   :header-rows: 1

   * - block, bench
     - figure (limit)
     - ff_hot_lowv
     - ss_cold_passive_low
     - ff_hot_passive_high
   * - sampling network, sampler
     - SFDR 1.6 Vpp, dB (at least 68)
     - 102.7
     - 107.5
     - 111.6
   * - sampling network, sampler_narrow
     - SFDR 0.8 Vpp, dB (at least 68)
     - 99.3
     - 104.7
     - 122.0
   * - bias, startup
     - tail ratio (0.9 to 1.1)
     - 1.0000
     - 1.0000
     - 1.0000
   * - bootgate, boot_stress
     - largest Vgs, Vgd, Vds, V (at most 1.98)
     - 1.760
     - 1.771
     - 1.938
   * - topsw, switch_ron
     - on-resistance, Ohm (at most 500)
     - 159
     - 369
     - 163
   * - capdrv, switch_ron
     - MSB pull-up, pull-down, Ohm (at most 1000)
     - 353, 239
     - 461, 286
     - 359, 170
   * - capdrv, switch_ron
     - MSB leg worst, spread (300 Ohm, 40 %)
     - 93, 6.5 %
     - 77, 7.7 %
     - 79, 4.7 %
   * - comparator, cmp_noise
     - noise, uV rms (at most 250)
     - 163.6
     - 135.8
     - 144.3
   * - comparator, cmp_delay
     - decision time, ns (at most 15), worst of Vcmi 0.85, 0.9, 0.95 V
     - 1.20
     - 2.03
     - 1.01
   * - preamp, preamp_op
     - Vds - Vdsat, mV (at least 50); gain (at least 6)
     - 164; 10.7
     - 98; 9.9
     - 194; 11.9
   * - converter, convert
     - DC error 1.6 Vpp, 0.8 Vpp, LSB (at most 1.5); DONE pulses (16)
     - 0.297, 0.396; 16
     - 0.534, 0.396; 16
     - 0.297, 0.396; 16
   * - converter, convert
     - model against transistors, LSB (at most 1); residue, mV (at most 0.1)
     - 0; 0.003
     - 0; 0.001
     - 0; 0.001
   * - converter, convert
     - VREFP sink under reset, converting, uA
     - 5.44, 2.99
     - 4.30, 1.88
     - 4.60, 1.01

The lowest SFDR (99.3 dB, 0.8 Vpp) and the highest comparator noise (163.6 uV) both come with the
low supply at ff_hot, and the slowest decision and the smallest headroom with ss transistors and
low passives. The noise reads 1.5 uV above the locked ff_hot's and the headroom 0.6 mV under the
locked ss_cold's, both with wide margins to their limits, so no crossing became a row.

Mismatch: ``make mismatch`` runs convert at tt with five fixed-seed mismatch samples on a clean
clone of e17f1c9. Each sample draws every transistor and every unit capacitor of the arrays, whose
per-instance term the kit applies in mismatch samples only (see Capacitor matching under Model).
The first point of each range is the one converted right after a range change.

.. list-table::
   :header-rows: 1

   * - run
     - worst, 1.6 Vpp, LSB
     - worst, 0.8 Vpp, LSB
     - DONE pulses
     - codes (error, LSB), 1.6 Vpp
     - codes (error, LSB), 0.8 Vpp
   * - nominal
     - 0.297
     - 0.396
     - 16
     - 72 (+0.17), 197 (-0.00), 350 (-0.30), 470 (-0.27), 563 (+0.27), 719 (+0.28), 838 (-0.09), 952 (-0.06)
     - 106 (+0.34), 227 (-0.27), 391 (-0.09), 470 (-0.40), 553 (+0.20), 655 (+0.09), 787 (+0.37), 896 (-0.24)
   * - sample 1
     - 0.604
     - 0.446
     - 16
     - 70 (+0.09), 195 (+0.04), 348 (-0.09), 468 (+0.05), 560 (-0.31), 716 (-0.14), 836 (+0.60), 949 (-0.25)
     - 103 (-0.31), 225 (+0.05), 389 (+0.19), 468 (-0.14), 551 (+0.44), 653 (+0.30), 784 (-0.45), 894 (-0.08)
   * - sample 2
     - 0.460
     - 0.351
     - 16
     - 76 (+0.26), 201 (+0.13), 354 (-0.11), 474 (-0.04), 566 (-0.46), 722 (-0.40), 842 (+0.27), 956 (+0.35)
     - 110 (+0.24), 231 (-0.30), 395 (-0.03), 474 (-0.29), 557 (+0.34), 659 (+0.29), 790 (-0.35), 900 (+0.10)
   * - sample 3
     - 0.297
     - 0.396
     - 16
     - 80 (+0.17), 205 (-0.00), 358 (-0.30), 478 (-0.27), 571 (+0.27), 727 (+0.28), 846 (-0.09), 960 (-0.06)
     - 114 (+0.34), 235 (-0.27), 399 (-0.09), 478 (-0.40), 561 (+0.20), 663 (+0.09), 795 (+0.37), 904 (-0.24)
   * - sample 4
     - 0.162
     - 0.398
     - 16
     - 75 (+0.00), 200 (+0.01), 353 (-0.05), 473 (+0.16), 565 (-0.16), 721 (+0.08), 840 (-0.12), 954 (+0.08)
     - 108 (-0.21), 230 (+0.19), 394 (+0.40), 473 (+0.10), 555 (-0.30), 657 (-0.40), 789 (-0.09), 899 (+0.31)
   * - sample 5
     - 0.162
     - 0.449
     - 16
     - 71 (+0.00), 196 (+0.01), 349 (-0.05), 469 (+0.16), 561 (-0.16), 717 (+0.08), 836 (-0.12), 950 (+0.08)
     - 104 (+0.01), 226 (+0.39), 389 (-0.45), 469 (+0.23), 551 (-0.18), 653 (-0.31), 785 (-0.03), 895 (+0.34)

Every sample meets the 1.5 LSB limit, with 0.60 LSB at worst (sample 1, 1.6 Vpp). Each sample's
codes shift together by up to eight codes from the nominal run (about 6 mV at the top plates),
which is the comparator's offset and which the offset fit takes out.

Sampler with the comparator (design review R8): ``make sampler-comparator`` runs the sampling network
with the comparator on the top plates, its latch in reset, and the drivers at each sample's ideal
code, so the held plates sit within two top-plate LSB of zero, as at the converter's last bit. The
held input of each sample is rebuilt from the residue and the code. On a clean clone of e17f1c9 at
tt it reads 121.66 dB of SFDR, the same drive without the comparator 121.16 dB, and the sampler
bench 117.67 dB (reltol = 1e-4, as in CI). The comparator costs nothing measurable. The figures
with the ideal-code drive lie above the sampler bench's because the two drives leave different
integration errors at this level (the largest spurs are on bins that are no harmonic). The risk
that the run guards is a loss, so the criterion is that the comparator costs at most 1 dB of the
sampler's SFDR, which this run meets.

Model
-----

The model (model/mosnib_analog.sv) takes its parameters from block decks that the model and convert
benches run at their own corner on the extracted comparator. The table holds them from ``.ci/run``
on a clean clone of 9ecc1aa, with the model's figures on 2048 conversions of a 240 kHz sine at
-0.5 dBFS in each range (seed 1, which also draws the capacitor mismatch).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - temperature from the run header, C
     - 27
     - -40
     - 85
   * - array capacitance a side (model_ctot), pF
     - 9.467
     - 11.509
     - 7.697
   * - unit capacitor sigma from the kit, %
     - 0.2186
     - 0.2094
     - 0.2287
   * - preamp noise (cmp_noise deck), uV rms
     - 143.52
     - 121.87
     - 162.12
   * - preamp DC gain (cmp_noise deck)
     - 10.969
     - 10.172
     - 11.430
   * - latch noise (0.80 mV) over that gain, uV rms
     - 72.94
     - 78.65
     - 69.99
   * - attenuation Ctot / (Ctot + Cpar)
     - 0.95807
     - 0.96514
     - 0.94836
   * - sampler gain, 0.8 Vpp / 1.6 Vpp
     - 0.99990 / 0.99991
     - 0.99993 / 0.99993
     - 0.99987 / 0.99989
   * - sampler c3, 0.8 Vpp / 1.6 Vpp, 1/V^2
     - -2.67e-05 / -4.97e-06
     - -2.59e-05 / -6.77e-06
     - -2.71e-05 / -5.83e-06
   * - SNDR, 0.8 Vpp / 1.6 Vpp, dB
     - 59.58 / 59.49
     - 59.87 / 59.92
     - 59.10 / 59.16
   * - SFDR, 0.8 Vpp / 1.6 Vpp, dB
     - 80.93 / 81.08
     - 81.65 / 81.29
     - 80.66 / 81.43
   * - ENOB, 0.8 Vpp / 1.6 Vpp
     - 9.60 / 9.59
     - 9.65 / 9.66
     - 9.53 / 9.53
   * - comparator offset given to the model (model and convert, vos = -trip), mV
     - +0.0586
     - +0.0508
     - +0.0586
   * - model against transistors, codes / residue (convert)
     - 0 LSB / 0.001 mV
     - 0 LSB / 0.000 mV
     - 0 LSB / 0.002 mV

- **kT/C and the array.** The model bench reads the temperature from the run's header and the
  array's capacitance from a short deck at the corner (benches/model_ctot.sp), which steps every
  bottom plate and integrates the charge through the held top plates, so it measures the array
  alone. kT/C is then 2kT alpha / Ctot on the top plates. The unit capacitor in the model is
  Ctot / 1024.
- **Latch noise.** When the latch clock rises, the tail pulls the common source down and the input
  pair (4/0.15 um, two fingers a side) discharges the internal nodes and the StrongARM outputs. It
  integrates the input difference until the outputs have fallen by the PMOS threshold (0.66 V at
  tt), when the cross-coupled PMOS pair turns on and regeneration takes over. benches/latch_window.sp
  (``signoff sim runs/outside_ci.toml latch_window --corner tt,ss_cold,ff_hot --schematic``, on the
  tree of 8a6e90b) strobes the latch schematic once with both inputs at the preamp's 1.22 V output
  common mode and integrates one input device's gm from the midpoint of the internal clock's rise to
  the end of that fall.

  .. list-table::
     :header-rows: 1

     * - corner
       - window, ps
       - integral of gm, fC/V
       - peak gm, mS
       - mean gm, mS
     * - tt
       - 60.4
       - 49.6
       - 1.57
       - 0.82
     * - ss_cold
       - 75.6
       - 57.4
       - 1.62
       - 0.76
     * - ff_hot
       - 49.1
       - 45.8
       - 1.63
       - 0.93

  The gm rises from zero as the tail pulls the source down and reaches its peak only late in the
  window, so its mean is about half the peak. The signal charge is Vin times the integral G. Each
  device's noise current is white at 4kT gamma gm over the window, so the differential noise charge
  of the pair has a variance of 4kT gamma G, and the input-referred variance is 4kT gamma / G. A
  ``.noise`` run of one input device at the latch's bias (Vgs 1.02 V, Vds 0.8 V, Vsb 0.2 V, gm
  1.53 mS) gives gamma = 1.24 at its white floor. The thermal part is then 644 uV rms at tt
  (300 K), 528 uV at ss_cold (233 K) and 732 uV at ff_hot (358 K). The flicker part, 314 uV, is
  the same device run's excess over the floor weighted by a 35 ps window's sinc squared and
  integrated from 1 kHz, kept from the first derivation and not rerun with the measured windows.
  Together that is 0.72 mV at tt, 0.61 mV at ss_cold and 0.80 mV at ff_hot. The reset devices'
  kT/C on the internal nodes (about 3 % of the total) and the cross-coupled pairs, whose noise
  enters after the window's gain, are left out. The earlier figure, 0.69 mV at every corner, had
  taken 53.4 fC/V for G with gm near 1.5 mS for 47 ps, which is not what this run shows (1.5 mS
  for 47 ps would be 70.5 fC/V), and no temperature. The model bench takes the largest of the
  three, 0.80 mV, at every corner and divides it by the preamp's DC gain from the same run's
  cmp_noise deck, and the result is still a hand estimate, as the SNDR rows say.
- **Model against the transistors.** convert runs the model with its noise off and nominal
  capacitors on the 16 DC points of the transistor decks. The model takes the trip point of the
  offset deck at the corner: the extracted comparator keeps a bit when inp - inn exceeds its trip
  point, and the model adds vos = -trip to the same difference. The code row allows one code,
  because a point within about half an LSB of a transition can differ by one. The residue row
  compares the top plates after the last decision, N less P, with the model's at the transistors'
  code, each less its own trip point. Figures at each corner are in the datasheet.
- **Offset read off a grid.** The offset deck moved a ramp by 0.15 mV a strobe and returned the
  midpoint of two strobes, so every sample read n x 0.15 - 0.0005 mV and the nominal trip point
  handed to the model read -0.0005 mV. It now bisects a DC input over +-16 mV in 12 halvings, to a
  7.8 uV bracket. Each trial is a short transient after alterparam and reset, with one history
  strobe at -20 mV (which must decide 0) before the trial strobe at 8 MHz, and four check decisions
  at +-0.05 and +-0.2 mV about the trip point follow. The post fails on a trial that was not
  measured, a step off its bracket's midpoint, a history decision of 1, an input not applied or a
  check that disagrees with the trip point. On the same 30 seeds at tt (``signoff sim
  signoff/mosnib.toml cmp_offset --corner tt --samples 30 -j 2``, the ramp from a copy of the old
  deck) the sigma is 2.271 mV against the ramp's 2.290 mV, and the samples' mean -0.097 mV against
  -0.101 mV, which carries a sampling error of about 0.41 mV and bounds nothing. The mean offset is
  the nominal trip point (``--samples 0``): -0.059 mV at tt, -0.051 mV at ss_cold and -0.059 mV at
  ff_hot, against the ramp's -0.0005, -0.0007 and -0.0004 mV. A sample costs 7.4 CPU-seconds
  against 38.0. Ramp and search differ by 0.065 mV rms over the 30 samples and by 0.20 mV at most
  (sample 5); on that sample a history strobe just under the trip point instead of at -20 mV moves
  the result by 0.05 mV. These runs were on the tree of 82a383a before its commit.
- **A mismatch sample rerun by hand.** signoff's run.sp of a mismatch sample, run by hand without
  the run's .spiceinit (ngbehavior and the other settings that signoff writes), draws another
  sample: sample 1 of the offset deck tripped at -1.50 mV by hand against about +3.4 mV under signoff.
  Reruns of a sample go through ``signoff sim ... --samples N``.
- **A model offset that nothing exercised.** Every nominal run trips within tens of uV, so a sign
  slip where the model's comparator adds its offset moved no code. The model's comparator is now a
  module of its own (model/mosnib_comparator.sv), and a small harness decides with it alone. The
  bench offset_agree runs the offset search on two fixed mismatch samples, and its post hands the
  harness vos = -trip and compares its decisions on all 16 trials with the transistors', on the very
  netlist whose trip point was found (the kit draws mismatch in netlist order, so another deck's
  sample would be another comparator). Seeds 1 and 2 trip at +3.387 and -2.160 mV and agree on every
  trial; with the sign flipped (the planted fault model_offset_sign) they differ on 8 and 6. A
  second row fails when a sample's trip point is under 1 mV: run without mismatch (``signoff sim
  signoff/mosnib.toml offset_agree --corner tt --samples 0`` on a clean clone of 9ecc1aa) the deck
  reads 0.059 mV. signoff asks for two samples or more, so both rows take two.
- **Parameters that never reached the model.** The model kept a default for every plusarg, so a
  model that ignored +alpha passed every row. Every parameter is now required (a missing one stops
  the model with its name), and the model prints each as it reads it. The model and convert
  benches pass all 18 and fail when an echoed value is missing, doubled or off by more than 1e-8
  relative; the logic bench and ``make model-test`` pass tests/model/typical.plusargs, and ``make
  linearity`` names its own ideal set. A test drops one plusarg and expects the model to stop. The
  model bench now also runs the offset deck at its corner and passes its trip point, which moves
  the tt SNDR from 59.52 and 59.71 dB to 59.60 and 59.55 dB; with vos at 0 the codes are those of
  before.
- **Slips that the rows must see.** ``make model-slips`` reruns convert's model on a finished run
  with the attenuation at 0.5 and with the offset's sign flipped. On a convert run at tt of the
  tree of 82a383a before its commit, the attenuation reads 1 LSB and 0.324 mV of residue, and the
  flipped offset 1 LSB and 0.118 mV, so at a trip point of -0.059 mV the residue row catches the
  sign slip narrowly, and the agreement row above catches it by several decisions.
- **Capacitor matching.** The kit's cap_mim_m3_1 draws each instance with a relative sigma of
  sw_mm_cmim / sqrt(wc lc), where wc and lc are the drawn sides plus the edge growth
  sw_cap_mim_dw. With sw_mm_cmim = 4.7e-3 um and 0.15 um of growth, the 2 um unit has 0.2186 % at
  tt, 0.2094 % at ss_cold (capacitors high) and 0.2287 % at ff_hot (low). tests/model/typical.plusargs
  and ``make linearity`` name the nominal value from the kit, and the model bench takes the corner's
  value from its array deck. In the kit this term is active only in mismatch samples: a plain
  corner run holds every unit at nominal, and every fixed-seed mismatch sample of a bench that holds
  cdac varies its units. ``make linearity`` on a clean clone of 9ecc1aa (six seeds a range, ramp
  step 1/32 LSB, noise off):

  .. list-table::
     :header-rows: 1

     * - range
       - worst max abs DNL, LSB
       - worst max abs INL, LSB
       - worst DNL rms, LSB
     * - 0.8 Vpp
       - 0.094
       - 0.062
       - 0.015
     * - 1.6 Vpp
       - 0.125
       - 0.066
       - 0.014

  The figures are quantized to the ramp's 1/32 LSB, and they lie far below the comparator's noise
  at the input (about 0.2 LSB rms).

The model's planted fault: the architecture put the fault in the bootstrap capacitor at a tenth of its size
and asked for a schematic run that drops sndr_narrow at least 5 dB under 55 dB at every corner
first. The fault's own figures at each corner come from CI's fault run. The other slips below are
``make model-fault-slips``, which applies each patch of runs/slips to a clean clone of 82a383a and
runs the whole model bench at tt and ff_hot, the comparator extracted and every other block
schematic.

.. list-table::
   :header-rows: 1

   * - slip (runs/slips)
     - sndr_narrow, tt, dB
     - sndr_narrow, ff_hot, dB
     - sampler c3, 0.8 Vpp, tt / ff_hot, 1/V^2
   * - bootstrap capacitor at a thirtieth (w = l = 2.2 um), boot_cap_thirtieth
     - 33.60
     - 59.21
     - -0.528 / -0.0053
   * - bootstrap capacitor at a hundredth (1.2 um), boot_cap_hundredth
     - 24.33
     - 59.17
     - -1.62 / -0.0063
   * - bootstrap capacitor's bottom plate on ground (no boost), boot_cap_grounded
     - 24.46
     - 56.84
     - -1.51 / -0.028
   * - input legs at a hundredth of their width, floored at 0.42 um, leg_width_hundredth
     - 59.56
     - 59.04
     - -1.1e-4 / -5.7e-5
   * - constant-gm resistor ten times long, bias_resistor_tenfold
     - 56.73 (noise 224.9 uV)
     - 56.58 (noise 252.0 uV)
     - 

At ff_hot the input legs see 1.89 V of gate drive even without a boost and a low threshold, so no
single slip of the sampling network that we tried distorts there, and the noise path needs a far
larger slip than a tenfold resistor.

With the latch term divided by the preamp gain, a gain slip was tried as well: the preamp's loads
drawn at a tenth of their length, in cells/preamp.sp and layout/comparator.tcl together
(tests/faults/preamp_short_loads.patch, which passes DRC and LVS). ``make preamp-short-loads`` runs
cmp_noise on a clean clone of e17f1c9 with it: the preamp gain reads 1.37, 1.27 and 1.44 at tt,
ss_cold and ff_hot, and cmp_noise refuses its spectrum at every corner, because it has not rolled
off by 10 GHz (5.0, 4.4 and 6.0 % of the power beyond it against the 3 % bound). The model bench
then stops at every corner, and a fault run would count a crash, not a catch. The fault stays the bootstrap
capacitor at a tenth, which signoff's fault run catches at ss_cold. No slip tried (the table
above) drops sndr_narrow under 50 dB at ff_hot, where the best is the grounded bootstrap
capacitor's 56.84 dB, so the every-corner margin that the review asked for is not met and stands
in signoff/pending as a listed miss.

Timed benches
-------------

Both runs below are ``.ci/run`` on a clean clone with an empty HOME and a copy of the shared folder
beside it, alone on this 8-core machine, timed by ``/usr/bin/time`` around the whole run (the total
CPU time is the user and system time of every process it waited for).

.. list-table::
   :header-rows: 1

   * - commit
     - wall, minutes
     - CPU-minutes
     - CPU over 8 cores, minutes
     - signoff's rows, faults (mosnib), minutes
   * - 4697448 (before the checks that can fail)
     - 15.5
     - 107.1
     - 13.4
     - 12.2, 2.4
   * - 9ecc1aa
     - 17.3
     - 91.7
     - 11.5
     - 10.3, 5.8

The CPU time fell by 15 minutes although the rows grew from 32 to 41 and the faults from four to
six, because the offset search costs 7.4 CPU-seconds a sample against the ramp's 38, and because
the command benches now run at most two of their decks at once. With a deck on every core each,
the model and convert benches had put about 40 ngspice runs on the 8 cores at the start, and the
same work then took more CPU time: the run of a676a9e, which differs from 9ecc1aa only in that
limit, took 119.6 CPU-minutes and 18.8 minutes, with the same figures in values.csv.
The critical path is still convert, now about 10 minutes a corner, and the faults phase grew,
because the model bench of the bootstrap fault runs two decks at a time at each corner. Both the
critical path and the CPU time over 8 cores stay under the 30-minute aim, so the listed miss
ci_critical_path_8_cores left signoff/pending. On two cores the CPU time alone gives about
46 minutes.

Minutes below are each run folder's span from its first file to its last in the run of 9ecc1aa,
with up to about a dozen decks sharing the 8 cores, so they are longer than a bench takes alone.
The CPU column is the bench run alone at tt (``signoff sim ... --corner tt``), where that was
measured.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - minutes in CI
     - CPU-minutes alone at tt
   * - convert (two transient decks, two DC decks and the offset search, then the model)
     - tt / ss_cold / ff_hot
     - 10.1 / 9.9 / 9.7
     - 7.6
   * - power
     - tt
     - 5.8
     - 2.0
   * - model (seven block decks, then the model)
     - tt / ss_cold / ff_hot
     - 3.7 / 4.0 / 3.6
     - 3.7
   * - sampler_narrow
     - tt / ss_cold / ff_hot
     - 4.7 / 4.3 / 2.7
     - 
   * - sampler
     - tt / ss_cold / ff_hot
     - 4.0 / 4.1 / 4.2
     - 
   * - flow (stock flow on one core, timing at two corners)
     - none
     - 3.8
     - 
   * - boot_stress
     - tt / ss_cold / ff_hot
     - 1.4 / 1.2 / 1.0
     - 
   * - cmp_offset
     - tt, 30 mismatch samples
     - 0.1 each
     - 0.12 a sample
   * - offset_agree
     - tt, 2 mismatch samples
     - 0.1 each
     - 
   * - logic_bench
     - none
     - 0.5
     - 
   * - cmp_delay, cmp_noise, startup, switch_ron, preamp_op, logic_reset
     - each corner
     - under 0.2 each
     - 


