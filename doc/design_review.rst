Design review
=============

The plan was read against the specification by reviewers who had no part in it, working concrete cases by
hand on the kit's model cards. Each finding below has a fix in the plan and a run that covers it. A second
reading of the plan added S1 and S2. The last column says whether the covering run exists in the project
and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - R1
     - The switches that pass VREFP are off at ss_cold: a pfet_01v8 sees 1.1 V of gate drive against a
       threshold near -1.2 V with its well at 1.71 V.
     - high
     - topsw and the capdrv pull-ups are pfet_01v8_lvt; the VREFN pull-downs are sized for 0.2 V of
       overdrive.
     - switch_ron rows topsw_ron, msb_pullup_ron, msb_pulldown_ron at every corner; convert at ss_cold
     - yes, met at every corner (369, 461 and 286 Ohm at ss_cold); the planted fault topsw_standard_pfet fails topsw_ron
   * - R2
     - The preamp's noise bandwidth rested on the latch's input, a few fF, which gives 1.25 GHz of noise
       bandwidth and 260 to 275 uV at ff_hot.
     - high
     - A 40 fF MIM capacitor on each preamp output sets R C_L = 1 ns.
     - cmp_noise at every corner, printing cl_ff; cmp_delay at ss_cold
     - yes, met (196.6 uV at ff_hot, C_L 47 to 59 fF)
   * - R3
     - With a cascode gate that tracks the pair's Vgs, the input pair leaves saturation at ss_cold with
       Vcmi = 0.85 V and at ff_hot.
     - high
     - Cascode gate at VREFP + 0.3 V from a replica in the bias block, tail Vdsat near 0.15 V.
     - preamp_op rows preamp_headroom and preamp_gain, and decision_time_cm_ends, all at Vcmi 0.85 and
       0.95 V at every corner
     - yes, met (99 mV and a gain of 10.4 at ss_cold, Vcmi 0.85 V)
   * - R4
     - DOUT loaded on the edge that decides bit 0 held the trial value, so bit 0 always read 1.
     - medium
     - DOUT loads the register's next state.
     - logic testbench, comparator patterns giving codes 512 and 513
     - yes, passes
   * - R5
     - DONE tied to a change of DOUT gave no pulse for the second of two equal conversions.
     - medium
     - DONE after every conversion.
     - logic testbench, three conversions of one input; convert row done_pulses
     - yes, passes (30 pulses at every corner)
   * - R6
     - The boosted gate reaches about 3.2 V at 1.89 V with a 1.35 V input, while the bottom plate can
       still sit at VREFN, so gate-drain is near 2.4 V.
     - medium
     - The bootstrap keeps gate-source, gate-drain and drain-source voltages within 1.98 V.
       Gate-to-body above 1.98 V while the channel is on is the usual exception of bootstrapped switches.
     - boot_stress rows boot_vgs, boot_vgd, boot_vds at every corner, 10 % beyond full scale
     - yes, met (1.944 V at ff_hot); the figures come from boot_stress, which drives the sampler bench's network 10 % beyond full scale
   * - R7
     - A bootstrap capacitor that never switched gives too little gate drive, so the first code after
       power-up, or after the range changes to 0.8 Vpp, ignores the input.
     - medium
     - The bootstrap capacitors recharge in every non-track phase; DONE stays low for the first
       conversion after reset and after a range change.
     - convert from all-zero nodes with a +0.7 V first input, then a change from 1.6 to 0.8 Vpp; logic
       testbench
     - yes, first flagged codes right at every corner
   * - R8
     - The sampler bench measured the preamp's input charge, which stops following at the +-0.2 V that the
       held plates reach in the 1.6 Vpp range.
     - high
     - The sampler bench loads the network with the DAC and the top plates' wire estimate only.
     - sampler at every corner; the run with the comparator attached is not built
     - sampler yes, met (109 dB); the run with the comparator attached is listed as open
   * - R9
     - Flicker noise was missing from the budget. The kit's nfet_01v8 puts the corner of a small pair in
       the tens of MHz, which adds about 155 uV.
     - medium
     - The input pair grows to about 28/0.5 um, and the hand e_n carries the 1/f term.
     - cmp_noise printing the flicker share; the hand e_n test at 1 MHz and 100 MHz
     - cmp_noise yes (flicker 10 to 18 %); the hand check passes at 1 MHz and is a listed miss at 100 MHz
   * - S1
     - The sampler bench ran only at 1.6 Vpp, where the L bootgates and their legs are off, so weak L
       boost would distort the narrow range's headline SNDR unseen by any DC row.
     - high
     - The sampler bench runs in the 0.8 Vpp range too, at every corner. The model must take each
       range's own distortion.
     - sampler_narrow row sfdr_sampler_narrow at every corner; the model is not built
     - sampler_narrow yes, met (102.7 dB at tt); the model part is listed as open
   * - S2
     - A fast supply ramp can couple enough current through the mirror's gate capacitance to start a
       constant-gm bias whose start-up circuit does not work.
     - high
     - The startup bench ramps the supply in 1 us and in 10 ms, and reports the tail ratio farther
       from 1.
     - startup (bias_startup) at every corner; the planted fault bias_no_startup removes the
       start-up device and must fail it
     - yes, met (0.99995 at ss_cold). With the start-up device removed the row fails at ss_cold on
       the fast ramp (tail ratio 4e-5); the slow ramp and the faster corners read 1, because leakage
       starts the core within 10 ms, so the two ramps are both needed
