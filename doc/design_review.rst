Design review
=============

The architecture was checked against the specification by working concrete cases by hand on the kit's
model cards. Each finding below has a fix in the architecture and a run that covers it. A second reading
of the architecture added S1 and S2. The last column says whether the covering run exists in the project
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
     - yes, met on the extraction (162.1 uV at ff_hot, C_L 71 to 80 fF, .ci/run of 217ffe3)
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
     - yes, passes (16 pulses in the 19 conversions of the two convert decks at every corner)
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
     - sampler at every corner; once outside CI, the sampler with the comparator attached and the
       drivers at each sample's ideal code
     - sampler yes, met. With the comparator at ideal codes 121.6 dB at tt, against 121.2 dB for the
       same drive without it and 119.0 dB for the sampler bench; the risk is a loss, and the
       comparator costs none (W13)
   * - R9
     - Flicker noise was missing from the budget. The kit's nfet_01v8 puts the corner of a small pair in
       the tens of MHz, which adds about 155 uV.
     - medium
     - The input pair grows to about 28/0.5 um, and the hand e_n carries the 1/f term.
     - cmp_noise printing the flicker share; the hand e_n test at 1 MHz and 100 MHz
     - cmp_noise yes (flicker 13 to 21 % on the extraction, from a fit of the output spectrum); the
       hand e_n passes at 1 kHz, 1 MHz, 10 MHz and 100 MHz
   * - S1
     - The sampler bench ran only at 1.6 Vpp, where the L bootgates and their legs are off, so weak L
       boost would distort the narrow range's headline SNDR unseen by any DC row.
     - high
     - The sampler bench runs in the 0.8 Vpp range too, at every corner. The model must take each
       range's own distortion.
     - sampler_narrow row sfdr_sampler_narrow at every corner; the model is not built
     - sampler_narrow yes, met at every corner (102.7 dB at tt, the lowest, and 118.2 dB at ff_hot, at reltol 1e-4); the model takes each range's own gain and
       harmonics from its tone decks
   * - S2
     - A fast supply ramp can couple enough current through the mirror's gate capacitance to start a
       constant-gm bias whose start-up circuit does not work.
     - high
     - The startup bench ramps the supply in 1 us and in 10 ms, and reports the tail ratio farther
       from 1.
     - startup (bias_startup) at every corner; the planted fault bias_no_startup removes the
       start-up device and must fail it
     - yes, met (1.00001 at ss_cold). With the start-up device removed the row fails at ss_cold on
       the fast ramp (tail ratio 4e-5); the slow ramp and the faster corners read 1, because leakage
       starts the core within 10 ms, so the two ramps are both needed

Review of the first complete converter
--------------------------------------

The first complete converter was read as at a design review: every cell and bench, the convert
transient at tt and ss_cold, and the noise bench against a hand calculation on the kit's own BSIM4
noise equations. A second reading covered the architecture's sections on the reference pins, the comparator
layout, the model, the logic bench and flow, and the CPU time of CI. P2 to P5 concern the model, the
flow and the CI budget.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - V1
     - The 16 DC points all landed on codes 64 times an odd number, so bits 5 to 0 never changed, and
       two swapped LSB drivers or a stuck DOUT0 passed with 0 LSB.
     - high
     - Eight points a range, chosen so that every bit is 0 at one point and 1 at another, at spread
       fractional positions within their codes. The error is against the fitted line, quantization
       included.
     - convert rows dc_error_narrow, dc_error_wide and converts_at_typical at every corner; one run
       outside CI with the drivers of bits 0 and 1 swapped
     - yes, met on the extraction (0.297 LSB (1.6 Vpp) and 0.396 LSB (0.8 Vpp) at every corner). A swap of the drivers of bits 0 and 1 cannot give more
       than 1.5 LSB on any set of points, because it only removes codes 4k + 1 and moves a point by
       one code at most; its run read 0.71 LSB (0.8 Vpp) and 1.07 LSB (1.6 Vpp), so the row cannot
       catch it. A swap of bits 1 and 2 reads 2.02 and 2.07 LSB and is caught. Both swap runs, and the
       unchanged converter's 0.30 and 0.40 LSB beside them, used the comparator's schematic, at tt,
       outside CI (design notes)
   * - V2
     - The README called every figure schematic and every code ideal, while the logic power is
       gate-level, the reset test RTL, and the old points sat at code centres.
     - medium
     - Every figure names its source (schematic, extracted, gate-level, RTL) and its run.
     - README results table
     - yes
   * - V3
     - DONE rose at the clock edge that changed DOUT, so a receiver capturing DOUT on DONE's rising
       edge saw it change.
     - medium
     - DONE rises at the falling edge of cycle 15, half a cycle after DOUT, and falls at the falling
       edge of cycle 0.
     - logic testbench (DOUT stable 50 ns before and 1 us after DONE rises); convert reads DOUT at
       DONE's rising edge
     - yes, the logic testbench passes 5863 checks with 0 failures (the old RTL fails 114); convert decodes at DONE's rising edge
   * - V4
     - The hand e_n used 8kT/(3 gm1), 34 % under the kit's channel noise, and agreed with .noise at
       1 MHz only because its flicker term was 29 % high.
     - medium
     - The hand e_n uses the kit's BSIM4 thermal (tnoimod = 1) and flicker (fnoimod = 1) expressions
       at the pair's operating point, and prints the long-channel formula beside it.
     - hand e_n tests at 1 kHz, 1 MHz, 10 MHz and 100 MHz within 10 %, flicker alone at 1 kHz and
       thermal alone at 100 MHz
     - yes, the hand e_n is within 0.1 % of .noise at tt at all four frequencies; the former listed miss at 100 MHz passes
   * - V5
     - A noise sweep stopped before the output rolled off integrated 7.8 % low without complaint.
     - low
     - The integration refuses a spectrum that has not rolled off by its last point and exposes the
       density.
     - noise tests with a truncated sweep (must fail) and a known white density
     - yes, tests pass; the real spectra leave 0.7 to 1.1 % beyond their last point, under the 3 % bound
   * - V6
     - The DC fit scaled the input by the LSB and then fitted a gain, so its LSB had no effect, and a
       test asserted that.
     - low
     - The fit also reports the gain error against the stated LSB.
     - DC-fit tests with gains of 2 and 0.5; convert prints each range's gain error
     - yes, tests pass; convert reads gain errors of 0.06 % and 0.01 % (217ffe3)
   * - V7
     - preamp.sp carried the first estimate of 145 uV.
     - low
     - Its comments carry the measured budget and the kit's noise factor.
     - reading preamp.sp
     - yes, preamp.sp carries the kit's factor, 1.65 x 4kT gm, and points to the measured budget in the design notes
   * - V8
     - VREFP sinks the bias replica's current, 3 to 7 uA, which a reference that cannot sink would not
       take.
     - low
     - The datasheet states the sink current; the convert bench prints the net DC current of both
       pins under reset and converting.
     - convert rows vrefp_sink_reset and vrefp_sink_conv at every corner
     - yes, met: 3.16 to 6.17 uA under reset; -0.60 to 3.58 uA converting (the pin sources 0.60 uA at ss_cold), .ci/run of 217ffe3; the README states both
   * - P1
     - Once the comparator is drawn, signoff renumbers its devices and splits them into fingers, so
       the per-device noise vectors and @m probes of cmp_noise and preamp_op void their runs.
     - high
     - Benches on the comparator read ports, its own nets and the total output noise. The flicker
       share comes from a fit of the output spectrum. preamp_op instantiates the preamp schematic.
     - cmp_noise, cmp_delay and cmp_offset on the extraction at every corner; the spectrum-fit test
     - yes, met on the extraction: 162.1 uV, 2.01 ns, 2.29 mV at the worst corners (.ci/run of 217ffe3); the fit's flicker share agrees with the former per-device sum within 0.1 point at tt on the schematic
   * - P2
     - A fault planted in preamp.sp would not reach the extraction, and even on the schematic it left
       sndr_narrow above 55 dB at ff_hot.
     - high
     - The model's fault goes into a block that stays schematic (the bootstrap capacitor at a tenth
       of its size), shown first to drop sndr_narrow 5 dB under its limit at every corner.
     - signoff's fault run bootgate_small_boost_cap on sndr_narrow
     - partly: the fault is caught (33.98 dB at ss_cold, .ci/run on a clean clone of 217ffe3), but the other two corners read up to 59.62 dB, so the every-corner margin is not met; four more slips and a preamp gain slip were tried, and none gives the margin (design notes, Model); listed in signoff/pending
   * - P3
     - A command bench's own decks get no $ROOT and no link to the co-simulation image, and its
       netlist holds only the cells that it lists.
     - medium
     - The model and convert command benches list every leaf cell, write their decks with the path
       filled in and link the image themselves, and fail unless the comparator in their netlist is
       the extraction.
     - convert and model at every corner; tests of the deck writer and of the extraction check
     - yes, both ran at every corner in .ci/run on a clean clone of 217ffe3 on the extracted comparator (model_agreement 0 LSB, sndr_narrow 59.17 dB worst)
   * - P4
     - Convert on the extraction, the model's sampler runs, the comparator's configuration and the
       faults came to about 38 minutes on the critical path.
     - medium
     - Harmonic coefficients from a 16-sample tone, convert's model from DC runs only, the flow on
       one core, and a table of timed benches in the design notes.
     - .ci/run timed on a clean clone
     - superseded by W14: .ci/run on a clean clone of eaa3873 took 19.0 minutes on 8 cores of a faster machine; the run of 217ffe3 and the table of timed benches are in the design notes
   * - P5
     - The latch's noise has no ngspice measurement.
     - low
     - The model adds it as a stated hand estimate.
     - the SNDR rows' wording, the model's parameter sigma_latch, the model bench's printed latch_noise_estimate_uv
     - yes, stated as a hand estimate in the model, the bench, the README and the datasheet; since W8 it is the latch's own 0.69 mV, derived in the design notes, over the run's preamp gain

Review of the signed-off converter
----------------------------------

The signed-off converter was read as at a design review: the drawn comparator from its GDS and
extraction, the model and its parameter flow, the logic with its benches and flow, and the documents
against the CI run. Each finding has its fix and the run or test behind it. Figures at every corner
come from ``.ci/run`` on a clean clone of 217ffe3 (on cores 2 to 7); the others name their own run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - W1
     - The comparator's wiring was point-symmetric where it should be mirror-symmetric: da and db
       1.35 fF apart (8.8 %), inp and inn 4 %, metal 2 over 36 % of the po load against 16 % of pn,
       the inp and inn labels 7.55 um apart.
     - medium
     - Every pair routed as a mirror pair over the same height, no metal 2 over either load, the right
       capacitor mirrored, both labels at one height, the dummies on the pair's 0.79 um pitch.
     - the design notes' table of each pair's extracted capacitance, before and after
     - yes: every pair within 0.16 % except po and pn (0.89 %, from the latch's ABBA finger order,
       which reverses with A and B exchanged); DRC and LVS clean, SIGNOFF PASS on the comparator's
       configuration
   * - W2
     - No row bounded the comparator's mean offset: cmp_delay decided only +0.4 mV after -50 mV.
     - medium
     - cmp_delay decides +0.4 mV after -50 mV and -0.4 mV after +50 mV, prints both, and reports the
       slower as tdec_ns; a wrong decision leaves the row unmeasured.
     - cmp_delay at three corners in both configurations
     - yes, met: tdec_ns 1.317, 2.008 and 1.017 ns at tt, ss_cold and ff_hot in both configurations, both polarities decided every time; a run at -0.4 mV in place of +0.4 mV is reported not measured
   * - W3
     - RANGE reached 13 registers directly, so an edge near the capture edge could split a conversion
       between ranges.
     - medium
     - RANGE is captured in one flop at the falling edge of cycle 15, and every other register reads it.
     - tests/test_netlist_fanout.py on the netlist that Yosys maps to sky130_fd_sc_hd; the logic
       bench's range changes 5 ns either side of the capture edge
     - yes: one flop (the committed RTL before the fix reached 13); the logic bench passes with 0
       failures; the planted fault range_at_cycle_one (capture at cycle 1) fails it with 30
   * - W4
     - The constraints gave every port 25 ns against the rising edge, timed rst_n as synchronous, and
       had no uncertainty or duty cycle.
     - medium
     - comp arrives at most 21 ns after the falling edge (5 ns latch_clk, 1 ns buffer, 15 ns decision);
       controls within 5 ns of their edge, DOUT and DONE within 10 ns into 10 fF; rst_n reaches only
       the synchronizer's asynchronous set, with recovery and removal of 10 ns; 0.5 ns uncertainty;
       45 to 55 % duty; the corner libraries named once in flow/config.mk
     - the flow's slack rows
     - yes, met: setup slack 2.30 ns at the slow corner (track_l against its 5 ns bound), hold slack 0.184 ns at the fast corner, no route violation
   * - W5
     - benches/logic_reset.sh passed with unknown outputs.
     - medium
     - It fails unless the count is 0.
     - tests of the script on a clean log, a truncated log and a log with ten unknown outputs
     - yes, tests pass; with DOUT's reset removed ``make logic-reset`` exits 2
   * - W6
     - Two checks of tb_sar_logic read the bench's own variable, tb_reset never set RANGE = 1, and no
       case stopped CLK.
     - low
     - The checks read done, track_l, up and dn; CLK held 10 us in tracking and mid-conversion in both
       logic benches; tb_reset resets with RANGE = 1, in cycle 1 and in cycle 9.
     - the logic bench and tb_sar_logic
     - yes, 0 failures (tb_sar_logic 8750 checks)
   * - W7
     - The model's kT/C was typed in at 27 C and a 9.24 fF unit.
     - low
     - The model bench passes the corner's temperature and the array's total capacitance from a short
       run at the corner, and prints both.
     - the model bench at three corners
     - yes: 27, -40 and 85 C, and an array of 9.467, 11.509 and 7.697 pF a side, at tt, ss_cold and ff_hot
   * - W8
     - The latch noise was a fixed 80 uV, derived nowhere.
     - medium
     - The latch's own input-referred noise is derived in the design notes and divided by the preamp
       gain of the same run; the bench prints both.
     - the model bench at three corners
     - yes: 0.69 mV at the latch over preamp gains of 10.97, 10.17 and 11.43 gives 62.9, 67.8 and 60.4 uV at tt, ss_cold and ff_hot
   * - W9
     - The agreement row could not see an attenuation of 0.5 or an offset of flipped sign.
     - medium
     - convert prints residue_error_mv, the largest difference between the transistors' top-plate
       residue after the last decision, less the trip point, and the model's at the same code, plus
       its offset; a project row bounds it at 0.1 mV. A model test measures the model's own noise at a
       transition.
     - convert at three corners; ``make model-slips`` on a convert run; the model tests
     - yes: 0.001, 0.000 and 0.002 mV at tt, ss_cold and ff_hot. On
       a tt convert run of the tree before the mirror wiring, whose comparator tripped at -0.15 mV, an attenuation of
       0.5 read 0.296 mV and a flipped offset 0.301 mV while the code row read 1 LSB. On this
       layout's run the attenuation reads 0.324 mV, and the flipped offset 0.002 mV, because the
       mirror-wired comparator trips at -0.0005 mV and a sign slip has nothing to move. The model
       tests pass
   * - W10
     - The kit's MIM mismatch was said not to exist, and ``make linearity`` borrowed another kit's
       coefficient.
     - low
     - The unit sigma is the kit's own, sw_mm_cmim over the square root of the drawn area (0.219 %).
     - ``make linearity``
     - yes: 0.2186 % at tt; make linearity reads a worst DNL of 0.094 and 0.125 LSB and INL of 0.062 and 0.066 LSB at 0.8 and 1.6 Vpp over six seeds
   * - W11
     - Review rows with stale evidence, and notes that contradicted themselves.
     - low
     - S1, S2, V1 and the design notes restated from their runs.
     - reading this table and the design notes
     - yes
   * - W12
     - The datasheet's timing drawing was off the clock, and an integrator missed data.
     - medium
     - A timing plot from the convert run, and the input capacitance, kicked charge, source
       resistance, power-up, RST_N and RANGE timing, CLK duty, output load, area and power at each
       corner.
     - reading the datasheet
     - yes
   * - W13
     - The sampler-with-comparator criterion was two-sided.
     - low
     - The comparator may cost at most 1 dB of the sampler's SFDR.
     - ``make sampler-comparator``
     - yes, met: 121.6 dB with the comparator against 119.0 dB for the sampler bench at tt (run of
       eaa3873's tree); the item left signoff/pending
   * - W14
     - CI failed on a loaded machine, and on two cores convert's decks would share a quarter of a core.
     - high
     - Command benches start no more side decks than their CPU affinity allows, longest first;
       convert's transient split into a wide and a narrow deck that run side by side; convert's
       time-out 60 minutes, the model's 30, each ngspice run's 50.
     - a clean-clone ``.ci/run`` pinned to two cores
     - yes: ``.ci/run`` on a clean clone of 217ffe3 with an empty HOME, pinned to cores 0 and 1 with
       taskset, read SIGNOFF PASS on both configurations in 97.1 minutes (192 CPU-minutes); the
       same commit on cores 2 to 7 took 45.3 minutes (233.5 CPU-minutes, 29.2 over 8 cores). The
       run of 8c3a7f4 on all eight cores passed its rows in 27.9 minutes and read SIGNOFF PASS in
       35.8 minutes in all, over the 30-minute aim, listed in signoff/pending

Review of the repaired converter
--------------------------------

The repaired converter (4697448) was read as at a design review: the drawn comparator with offset
searches of its own, the logic and flow with static-timing probes and a patched constraint file,
the model with patched copies and an FFT of its own, and the documents against a clean-clone CI
run. A reading of the changed architecture added B1 to B5, of which B1 and B3 concern these checks
(B2, B4 and B5 belong to the second speed setting). Figures name their run; "CI" is the clean-clone
``.ci/run`` recorded under Timed benches in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - X1
     - The offset bench read a 0.15 mV grid as its trip point, so every sample read n x 0.15 -
       0.0005 mV and the model was handed -0.0005 mV.
     - high
     - Bisection of a DC input to a 7.8 uV bracket, with alterparam and reset between short
       transients and one history strobe at -20 mV before each trial; the mean offset from the
       nominal runs.
     - cmp_offset (offset_sigma) at tt with 30 samples; the nominal trip at each corner
     - yes: sigma 2.271 mV against the ramp's 2.290 mV on the same 30 seeds, 7.4 CPU-seconds a
       sample against 38.0; nominal trip -0.059, -0.051 and -0.059 mV at tt, ss_cold and ff_hot
       (runs on the tree of 82a383a, design notes, Model)
   * - X2, B1
     - A sign slip in the model's comparator offset moved nothing, and a mismatch sample of another
       deck would be another comparator.
     - high
     - The model's comparator is its own module; offset_agree reruns the search on two fixed
       mismatch samples and replays every trial through it with vos = -trip; a second row fails
       when a sample's trip point is under 1 mV.
     - rows model_offset_agreement and model_offset_sample; the planted fault model_offset_sign
     - yes: samples 1 and 2 trip at +3.387 and -2.160 mV and agree on all 16 trials; with the sign
       flipped they differ on 8 and 6 (design notes, Model)
   * - X3, B3
     - A model that ignored a plusarg kept a default that passed every row.
     - medium
     - Every parameter required and echoed; the model and convert benches compare the echo with
       what they passed; the logic bench, model-test and linearity name theirs.
     - tests/test_model.py (one plusarg dropped stops the model), tests/test_command_decks.py (a
       differing echo fails)
     - yes, tests pass
   * - X4
     - The flow's rows did not move with comp's input delay deleted.
     - high
     - The worst setup slack of five groups and the timer's unconstrained count, each a row.
     - rows logic_comp_slack, logic_range_slack, logic_reset_slack, logic_control_slack,
       logic_code_slack and logic_unconstrained; the planted fault flow_comp_unconstrained;
       ``make sta-slips``
     - yes: 32.43, 9.20, 9.71, 2.30 and 7.89 ns and 0 unconstrained (``bash flow/run.sh`` on
       367875f); the fault leaves comp's group with no path and the count at 1; each group's row
       goes negative or missing on its own constraint slip (design notes, Logic and co-simulation)
   * - X5
     - No analog bench saw the logic's routed timing or the 45 % duty cycle, and capdrv has no
       break-before-make.
     - medium
     - tools/routed_delays.py writes the routed slow-corner delay of every logic output into
       cells/logic_io.sp; ``make routed-timing`` converts at ss_cold with those delays and CLK at
       45 % duty, and capdrv_overlap measures the charge passed from VREFP to VREFN as up and dn
       overlap.
     - the recorded run
     - yes: the 16 codes equal the normal ss_cold run's and the reference currents move by 2 nA at
       most; the routed skew breaks before it makes in every group (0.11 to 0.53 ns), and passes
       0.12 fC at ss_cold against 39 fC at 0.5 ns of overlap, so capdrv is unchanged (tree of
       e17f1c9 before its commit)
   * - X6
     - No code after a range change was converted on transistors.
     - medium
     - Each convert deck changes range in conversion 7 and converts a DC point of the other range in
       conversion 9, its first flagged code.
     - done_pulses, dc_error_wide, dc_error_narrow and model_agreement at every corner
     - yes: codes 72 and 106 after the change, their ideal, at every corner; 16 DONE pulses from 20
       conversions (CI)
   * - X7
     - Recorded results came from older trees, and some runs had no patch or target.
     - medium
     - Every record rerun by its make target, naming its commit; the design slips as patches in
       runs/slips with ``make lsb-swap`` and ``make model-fault-slips``.
     - the run records in the design notes
     - yes: crossings, crossings-convert, mismatch, sampler-comparator and lsb-swap on a clean
       clone of e17f1c9, input-charge and source-resistance on 8a6e90b, the model slips on 82a383a,
       preamp-short-loads on e17f1c9; the LSB swap reads 2.02 and 2.07 LSB; the one-pole estimate of
       the short-load slip, which had no script, is dropped; the MIM mismatch is stated once, in the
       design notes under Capacitor matching
   * - X8
     - The datasheet lacked the area, the setup at 45 % duty, the output delays and RANGE's hold
       after DONE, and gave a settling claim with no run and two sign conventions.
     - medium
     - Each figure stated from a run or removed; the area as drawn parts plus an estimate.
     - reading the datasheet
     - yes
   * - X9
     - Wording that names the plan or reviewers, and checks skipped without saying so.
     - low
     - Restated; the README says that DRC runs without antenna and density rules, and the datasheet
       why offset sigma is at tt only.
     - reading
     - yes
   * - X10
     - A listed miss rested on a run with a make convert beside it.
     - low
     - Timed again on a quiet machine, with the total CPU time.
     - the timed clean-clone runs
     - yes: a clean-clone ``.ci/run`` of 9ecc1aa alone on this 8-core machine read SIGNOFF PASS on
       both configurations in 17.3 minutes with 91.7 CPU-minutes, against 15.5 minutes and 107.1
       CPU-minutes for 4697448 on the same machine; the row left signoff/pending (design notes,
       Timed benches)
   * - X11
     - The reset script passed empty and erroneous logs, tb_reset checked only unknown values,
       RANGE cases sat inside the 10 ns window, and cosim_check.sp ran nowhere.
     - low
     - The script fails on those logs; reset values checked under reset with their own row; RANGE
       cases 12 ns from the edge with a guard; the wrapper's comment corrected; cosim_check.sp
       removed.
     - tests/test_logic.py; the row logic_reset_values
     - yes, tests pass and the row reads 0
   * - X12
     - po's VDD end ran 34 um of metal 2 against pn's 11 um, and the layout comments claimed equal
       neighbours.
     - low
     - Both VDD ends run 22.35 um of metal 2 to one strap on the axis; the comments state each
       pair's supply couplings and the latch order's 0.07 mV.
     - the pair table; cmp_offset; DRC and LVS
     - yes: DRC 0 and LVS match; only po's wiring moves (18.54 to 18.52 fF) (design notes,
       Comparator layout)
   * - X13
     - The latch-noise derivation took 53.4 fC/V with gm near 1.5 mS for 47 ps, and no temperature.
     - low
     - benches/latch_window.sp measures the window and the gm integral at each corner; the estimate
       restated at each corner, the largest used.
     - ``signoff sim runs/outside_ci.toml latch_window --schematic``
     - yes: 60.4 ps and 49.6 fC/V at tt, 0.72, 0.61 and 0.80 mV at tt, ss_cold and ff_hot; the model
       takes 0.80 mV (design notes, Model)
   * - X14
     - signoff labels every comparator row "met on the schematic".
     - low
     - No key changes the label, so a pending row starting with "tool:" and
       tools/check_extracted_runs.py after the sign-off.
     - .ci/run's check and its tests
     - yes: the clean-clone run of 9ecc1aa found every one of the comparator decks' runs on the
       extraction; the tests feed the check a schematic comparator and a missing run, and both fail
   * - Y1
     - The source-resistance bound used the typical array; at ss_cold (11.51 pF) 6.7 kOhm gives
       78 ns, above 66 ns.
     - low
     - The datasheet says the bound holds at tt and scales with array capacitance.
     - arithmetic
     - no run; arithmetic only
