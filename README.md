# mosnib

Mosnib is a 10-bit, 500 kS/s fully differential SAR ADC in SKY130, built at transistor level for the
channels of a sensor-interface chip. It samples on the bottom plates of a binary cap_mim_m3_1 array
through bootstrapped switches, and resolves each bit with a comparator whose preamplifier is designed
from its input-referred noise. A range pin selects 0.8 Vpp (the whole array samples) or 1.6 Vpp (half
of it samples), with 0.78 mV per LSB at the top plates in both. The SAR logic is synthesisable
SystemVerilog, co-simulated with the analog blocks in ngspice through d_cosim, and goes through the
stock OpenROAD flow on sky130hd. A real-number SystemVerilog model, whose parameters are simulated at
each corner, gives the SNDR. The datasheet is doc/datasheet.md.

```
VINP --[bootgate H, L]--> input legs --+                          +--> comparator --> sar_logic --> DOUT[9:0], DONE
                                       +--> cdac P (11 groups) ---+     preamp           |   ^
VINN --[bootgate H, L]--> input legs --+--> cdac N (11 groups) ---+     latch            |   | RANGE, CLK, RST_N
                      capdrv x22 <------------ up/dn per group, track, top switch, latch clock
VREFP --> topsw (top plates to VREFP while tracking) and capdrv high rail
VREFN --> capdrv low rail            bias (constant gm) --> preamp tail and cascode gate
```

## Results

The comparator (preamp, its 40 fF capacitors, latch and clock buffer) is drawn in Magic by
layout/comparator.tcl and passes DRC and LVS in `signoff run signoff/comparator.toml`. Every bench
that holds the comparator simulates its extracted netlist (capacitance only); every other block is
simulated from its schematic. The source column says which. Each figure below comes from the bench
named beside it, run by `.ci/run` on a clean clone of commit 9ecc1aa at every locked corner (tt,
ss_cold, ff_hot), and the worst corner is given. Both configurations read SIGNOFF PASS there.
signoff's table labels the comparator's rows "met on the schematic", because bias and digbuf in
the same runs are schematic; `.ci/run` checks after the sign-off that every run of a comparator
deck held the extraction. The layout is drawn in doc/comparator_layout.png.

| figure | limit | result | worst at | source | run |
|---|---|---|---|---|---|
| SNDR, 0.8 Vpp, 240 kHz at -0.5 dBFS | at least 55 dB | 59.10 dB (59.58 at tt) | ff_hot | model, preamp .noise (extracted) plus the latch's hand-derived noise over the run's preamp gain | model, same run |
| SNDR, 1.6 Vpp, stretch (0.8 Vpp stretch too) | at least 58 dB | 59.16 dB (0.8 Vpp: 59.10 dB) | ff_hot | model, as above | model, same run |
| model against transistors, 16 DC points | at most 1 LSB | 0 LSB | every corner | model (noise off) and extracted comparator, schematic rest | convert, same run |
| model against transistors, top-plate residue at the same code (own row) | at most 0.1 mV | 0.002 mV | ff_hot | as above | convert, same run |
| model's comparator against the transistors' decisions on 2 mismatch samples of over 1 mV (own rows) | 0 disagreements, samples at least 1 mV | 0 of 32; 3.39 and 2.16 mV | tt | model and extracted comparator | offset_agree, same run |
| sampler SFDR, 1.6 Vpp, 242 kHz | at least 68 dB | 109.1 dB | ss_cold | schematic (no comparator), reltol 1e-4 | sampler, same run |
| sampler SFDR, 0.8 Vpp, 242 kHz (own row) | at least 68 dB | 102.7 dB | tt | schematic (no comparator), reltol 1e-4 | sampler_narrow, same run |
| comparator noise, input-referred (.noise estimate) | at most 250 uV rms | 162.1 uV rms (143.5 at tt) | ff_hot | extracted | cmp_noise, same run |
| comparator noise, stretch | at most 150 uV rms | 121.9 to 162.1 uV rms, missed at ff_hot | ff_hot | extracted | cmp_noise, same run |
| decision time at 0.4 mV overdrive, both polarities | at most 15 ns | 2.01 ns | ss_cold | extracted | cmp_delay, same run and `signoff run signoff/comparator.toml` |
| decision time at Vcmi 0.85 and 0.95 V (own row) | at most 15 ns | 2.01 ns | ss_cold | extracted | cmp_delay, same run |
| comparator offset sigma | at most 4 mV | 2.27 mV | tt | extracted | cmp_offset (search to 7.8 uV), 30 fixed-seed mismatch samples, same run |
| DC error after gain and offset fit, 1.6 Vpp | at most 1.5 LSB | 0.297 LSB | every corner | extracted comparator, schematic rest | convert, same run |
| DC error after gain and offset fit, 0.8 Vpp | at most 1.5 LSB | 0.396 LSB | every corner | extracted comparator, schematic rest | convert, same run |
| DONE pulses in the 20 conversions of the two convert decks, one point of each range right after a range change (own row) | exactly 16 | 16 | every corner | extracted comparator, schematic rest | convert, same run |
| VREFP sink under reset (own row) | 3 to 7 uA | 3.16 to 6.17 uA | ss_cold, ff_hot | extracted comparator, schematic rest | convert, same run |
| VREFP net current converting, positive sinking (own row) | -7 to 7 uA | -0.40 to 3.71 uA | ss_cold, ff_hot | extracted comparator, schematic rest | convert, same run |
| supply power at 500 kS/s | at most 0.35 mW | 0.168 mW (logic 0.022 mW) | tt | analog: extracted comparator, schematic rest; logic: gate-level (OpenSTA) | power, same run |
| bias tail after a 1 us and a 10 ms supply ramp | 0.9 to 1.1 | 1.00001 | ss_cold | schematic | startup, same run |
| bootstrap device stress, 10 % beyond full scale (own rows) | at most 1.98 V | 1.944 V (gate-source) | ff_hot | schematic | boot_stress, same run |
| top-plate switch on-resistance (own row) | at most 500 Ohm | 369 Ohm | ss_cold | schematic | switch_ron, same run |
| MSB driver to VREFP, to VREFN (own rows) | at most 1 kOhm | 461 Ohm, 286 Ohm | ss_cold | schematic | switch_ron, same run |
| MSB input leg, worst and spread over 0.5 to 1.3 V (own rows) | 300 Ohm, 40 % | 82 Ohm, 6.7 % | ff_hot, ss_cold | schematic | switch_ron, same run |
| preamp Vds - Vdsat, at Vcmi 0.85 and 0.95 V (own row) | at least 50 mV | 99 mV | ss_cold, 0.85 V | schematic (preamp alone) | preamp_op, same run |
| preamp DC gain (own row) | at least 6 | 10.4 | ss_cold, 0.85 V | schematic (preamp alone) | preamp_op, same run |
| logic outputs unknown after reset | 0 | 0 | | RTL (Icarus) | logic_reset, same run |
| logic outputs off their reset value under reset (own row) | 0 | 0 | | RTL (Icarus) | logic_reset, same run |
| failed checks of the logic bench around the model | 0 | 0 of 21187 | | RTL and model (Verilator) | logic_bench, same run |
| logic setup slack at 8 MHz, 5 % derate, slow and fast corners | at least 0 | 2.30 ns | slow | routed logic (stock flow, sky130hd), constraints of the block in the converter | flow, same run |
| logic hold slack, same | at least 0 | 0.184 ns | fast | routed logic | flow, same run |
| setup slack of comp, RANGE, RST_N (recovery), the analog controls, DOUT and DONE (own rows) | at least 0 | 32.43, 9.20, 9.71, 2.30, 7.89 ns | slow; RST_N fast | routed logic | flow, same run |
| ports and endpoints the timer finds unconstrained (own row) | 0 | 0 | | routed logic | flow, same run |
| detailed-route violations | 0 | 0 | | routed logic | flow, same run |
| comparator DRC errors, LVS | 0, match | 0, match | | layout | `signoff run signoff/comparator.toml` |
| power returned into the VREFP and VREFN sources, positive when the pin sinks (the bench prints the opposite sign) | reported apart | 2.47 uW and 1.51 uW | tt | extracted comparator, schematic rest | power, same run |
| planted faults (bootstrap capacitor, top-plate switch, bias start-up, RANGE capture at cycle 1, comp's constraint dropped, the model's offset sign; layout) | each caught | 6 of 6; 1 of 1 | | | same run |

The SNDR figures are the model's: the real sar_logic drives model/mosnib_analog.sv under Verilator
on 2048 conversions of a coherent sine, with the comparator's noise from the preamp's `.noise` run
at that corner and the latch's as a stated hand estimate, the comparator's trip point from the
offset search at that corner, and the sampler's gain and harmonics, the array's attenuation, its
capacitance and the kT/C noise from block runs at that corner, with the kit's capacitor mismatch
drawn from seed 1. The model prints every parameter that it reads, and its benches fail when one
is missing or differs from what they passed. With its noise off, the model gives the transistors'
codes on the 16 DC points, and its top-plate residue at each of those codes is within 2 uV of the
transistors'. The DC points are placed so that every DOUT bit is 0 at one point of a range and 1
at another, each a fraction of an LSB above its code's transition, so the errors are the points'
quantization and the residue row is the finer check. The noise figures are `.noise` estimates of
the preamp with the latch as its load, as the specification defines them; ngspice has no periodic
noise analysis. The sampler's SFDR is that of a noiseless transient, so it shows linearity, not
margin in silicon.

Runs outside CI (design notes, each naming its commit): every block's shortest bench at the corner
crossings, the converter at the crossings and with five fixed-seed mismatch samples, the sampler
with the comparator attached at ideal codes, a converter with two LSB drivers swapped, the model
bench under five design slips, the preamp with short loads, the model's DNL and INL with seeded
capacitor mismatch (`make linearity` with the kit's 0.219 % unit sigma: at most 0.125 LSB DNL and
0.066 LSB INL over six seeds), the input charge and capacitance, the sampler with 1 to 10 kOhm of
source resistance, the model's slips on a convert run, the converter at ss_cold with the routed
logic's delays and 45 % duty, the routed logic timed under constraint slips, and the latch's
integration window.

signoff's DRC of the drawn comparator runs the kit's rules without the antenna and density rules,
as each of its runs notes, so neither is checked yet.

Listed misses in `signoff/pending`: the model's planted fault fails sndr_narrow at ss_cold only
(33.98 dB), not 5 dB under the limit at every corner as the design review asked, and no slip tried
does better at ff_hot (design notes, Model). signoff's label of the comparator's rows stands there
as a tool item, with the check that stands in for it.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| VREFP, VREFN | analog in | 1.1 V and 0.7 V, each from a source of at most 10 Ohm with 1 nF at the pin; VREFP must not lead VDD at power-up, and its source must sink the bias block's cascode-gate current (4.5 uA at typical, 3 to 7 uA over corners under reset) while also supplying the DAC's charge, so its net DC current while converting runs from 0.4 uA sourced to 3.7 uA sunk |
| VINP, VINN | analog in | differential input, common mode 0.9 V +- 50 mV; 9.7 pF a side while tracking at 0.8 Vpp, 4.8 pF at 1.6 Vpp (datasheet, Input) |
| CLK | digital in | 8 MHz, duty cycle 45 to 55 %, 16 cycles a conversion |
| RST_N | digital in | asynchronous reset, active low; release 10 ns from a CLK falling edge; held low 4.6 us after power-up in every convert run |
| RANGE | digital in | 0 selects 0.8 Vpp, 1 selects 1.6 Vpp; taken at the falling edge of cycle 15 (setup and hold 10 ns) for the next conversion |
| DOUT[9:0] | digital out | offset binary code, registered, timed into 10 fF |
| DONE | digital out | rises at the falling edge of cycle 15, half a cycle (62.5 ns) after DOUT changes, and falls at the falling edge of cycle 0; after each conversion except the first after reset or a RANGE change. Capture DOUT on DONE's rising edge: it is stable 62.5 ns before and 1.94 us after |

## Use

Two commands, from the repository root:

- `make convert` builds the logic and the comparator's layout, converts 8 DC points in each range
  at the typical corner on the extracted comparator, and prints the codes, the error of each after
  a gain and offset fit, the DONE count, the reference pins' currents and the model's codes on the
  same points, and the largest difference between the top-plate residues of the transistors and
  of the model (about 9 minutes with two free cores, its two transient decks side by side).
- `make test` builds the same and the model, and runs the project's tests (measurements on known
  signals, the logic testbenches, the model, the reset test, the hand e_n against `.noise`).

`CORNER=ss_cold make convert` runs another corner. `.ci/run` builds everything, runs `make test`,
then `signoff run` on each configuration in signoff/, and prints the open items in `signoff/pending`.
`make layout-png` redraws doc/comparator_layout.png from the built GDS (with `$PYTHON_EXE`, which
has the klayout module). The runs outside CI are `make crossings`, `make crossings-convert`,
`make sampler-comparator`, `make mismatch`, `make linearity`, `make input-charge`,
`make source-resistance`, `make model-slips` (after `make convert`), `make lsb-swap`,
`make model-fault-slips`, `make preamp-short-loads`, `make routed-timing` and, after `make flow`,
`make sta-slips` and `make routed-delays`; they write under build/runs/. The latch's window is
`signoff sim runs/outside_ci.toml latch_window --schematic`. `make flow` runs the stock flow on the
logic (build/flow), and `make model-test` the model's testbench. `python3 tools/plot_datasheet.py` redraws the datasheet's curves from the run folders
that it is given (it needs matplotlib, from requirements-plots.txt).

## Required tools

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off; SIGNOFF
  OPEN means that every failing item stands in `signoff/pending`.
- ngspice 45 with XSPICE and its Icarus shim (ivlng), Icarus Verilog, Verilator 5.046, Yosys,
  OpenSTA, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow), Magic
  (it runs the kit's device generators), and the sky130A PDK under `PDK_ROOT`. signoff's DRC and
  LVS use KLayout, Magic and netgen.
- Python 3.11 with the packages in requirements.txt.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file; cdac.sp is generated by tools/gen_cdac.py |
| rtl/ | sar_logic and its d_cosim wrapper |
| model/ | the real-number model of the analog part |
| flow/ | the stock OpenROAD flow's script, configuration and constraints for sar_logic |
| benches/ | ngspice decks, their post scripts, and the command benches (model, convert, logic bench) |
| mosnib_meas/ | measurements (spectrum, DC fit, noise, offset, conversions, hand e_n, held samples from residues) |
| tests/ | pytest tests, logic and model testbenches, planted faults, test cases |
| layout/ | comparator.tcl, the Magic script that draws the comparator |
| signoff/ | the locked limits, the two configurations and the pending list |
| runs/ | the configuration of the runs outside CI |
| mk/ | make rules for the logic, the layout, the model, the flow and the runs outside CI |
| tools/ | the DAC netlist generator, the logic power script, the linearity run, the model's slips on a convert run, the plots |
| doc/ | datasheet, design review, design notes and plots |
