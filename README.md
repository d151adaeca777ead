# mosnib

Mosnib is a 10-bit, 500 kS/s fully differential SAR ADC in SKY130, built at transistor level for the
channels of a sensor-interface chip. It samples on the bottom plates of a binary cap_mim_m3_1 array
through bootstrapped switches, and resolves each bit with a comparator whose preamplifier is designed
from its input-referred noise. A range pin selects 0.8 Vpp (the whole array samples) or 1.6 Vpp (half
of it samples), with 0.78 mV per LSB at the top plates in both. The SAR logic is synthesisable
SystemVerilog, co-simulated with the analog blocks in ngspice through d_cosim.

```
VINP --[bootgate H, L]--> input legs --+                          +--> comparator --> sar_logic --> DOUT[9:0], DONE
                                       +--> cdac P (11 groups) ---+     preamp           |   ^
VINN --[bootgate H, L]--> input legs --+--> cdac N (11 groups) ---+     latch            |   | RANGE, CLK, RST_N
                      capdrv x22 <------------ up/dn per group, track, top switch, latch clock
VREFP --> topsw (top plates to VREFP while tracking) and capdrv high rail
VREFN --> capdrv low rail            bias (constant gm) --> preamp tail and cascode gate
```

## Results

Every figure below is on the schematic, because no block is drawn yet. The run named for each figure is `signoff run signoff/mosnib.toml` on this commit, one bench
at the corners shown; the worst corner is given.

| figure | limit | result | worst at | run |
|---|---|---|---|---|
| sampler SFDR, 1.6 Vpp, 242 kHz | at least 68 dB | 109.1 dB | ss_cold | sampler, 3 corners |
| sampler SFDR, 0.8 Vpp, 242 kHz (own row) | at least 68 dB | 102.7 dB | tt | sampler_narrow, 3 corners |
| comparator noise, input-referred (.noise estimate) | at most 250 uV rms | 196.6 uV rms | ff_hot | cmp_noise, 3 corners |
| comparator noise, stretch | at most 150 uV rms | 137.6 to 196.6 uV rms, missed | ff_hot | cmp_noise, 3 corners |
| decision time at 0.4 mV overdrive | at most 15 ns | 0.61 ns | ss_cold | cmp_delay, 3 corners, Vcmi 0.85, 0.9, 0.95 V |
| comparator offset sigma | at most 4 mV | 1.72 mV | tt | cmp_offset, 30 fixed-seed mismatch samples |
| DC error after gain and offset fit, both ranges | at most 1.5 LSB | 0 LSB (every code ideal) | all | convert, 3 corners |
| DONE pulses in 32 conversions (own row) | exactly 30 | 30 | all | convert, 3 corners |
| supply power at 500 kS/s | at most 0.35 mW | 0.165 mW (logic 0.021 mW) | tt | power, tt |
| bias tail after a 1 us and a 10 ms supply ramp | 0.9 to 1.1 | 0.99995 | ss_cold | startup, 3 corners |
| bootstrap device stress, 10 % beyond full scale (own rows) | at most 1.98 V | 1.944 V (gate-source) | ff_hot | boot_stress, 3 corners |
| top-plate switch on-resistance (own row) | at most 500 Ohm | 369 Ohm | ss_cold | switch_ron, 3 corners |
| MSB driver to VREFP, to VREFN (own rows) | at most 1 kOhm | 461 Ohm, 286 Ohm | ss_cold | switch_ron, 3 corners |
| MSB input leg, worst and spread over 0.5 to 1.3 V (own rows) | 300 Ohm, 40 % | 82 Ohm, 6.7 % | ff_hot, ss_cold | switch_ron, 3 corners |
| preamp Vds - Vdsat, at Vcmi 0.85 and 0.95 V (own row) | at least 50 mV | 99 mV | ss_cold, 0.85 V | preamp_op, 3 corners |
| preamp DC gain (own row) | at least 6 | 10.4 | ss_cold, 0.85 V | preamp_op, 3 corners |
| logic outputs unknown after reset | 0 | 0 | | logic_reset, Icarus |
| reference power, VREFP and VREFN (negative: the pin sinks) | reported apart | -2.5 uW and -1.5 uW | tt | power, tt |

Not yet measured, and listed in `signoff/pending`: the model's SNDR and its agreement with the
transistors, the logic bench around the model, and the logic's flow slack and routing. The
comparator is not drawn yet, so its rows hold the schematic, not an extracted layout. The
sampler's SFDR is that of a noiseless transient, so it shows linearity, not margin in silicon.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| VREFP, VREFN | analog in | 1.1 V and 0.7 V; VREFP must not lead VDD at power-up, and its buffer must sink the bias block's cascode-gate current (about 4.5 uA at typical, 3 to 7 uA over corners) |
| VINP, VINN | analog in | differential input, common mode 0.9 V +- 50 mV |
| CLK | digital in | 8 MHz, 16 cycles a conversion |
| RST_N | digital in | asynchronous reset, active low |
| RANGE | digital in | 0 selects 0.8 Vpp, 1 selects 1.6 Vpp; taken at the start of each conversion |
| DOUT[9:0] | digital out | offset binary code, registered |
| DONE | digital out | high for one CLK cycle after each conversion, except the first after reset or a RANGE change |

## Use

Two commands, from the repository root:

- `make convert` converts 8 DC points in each range at the typical corner and prints the codes,
  the error of each after a gain and offset fit, and the DONE count (about 17 minutes).
- `make test` builds the co-simulated logic and runs the project's tests (measurements on known
  signals, the logic testbenches, the reset test, the hand e_n check against `.noise`).

`CORNER=ss_cold make convert` runs another corner. `.ci/run` builds everything, runs `make test`,
then `signoff run` on each configuration in signoff/, and prints the open items in `signoff/pending`.

## Required tools

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off; SIGNOFF
  OPEN means that every failing item stands in `signoff/pending`.
- ngspice 45 with XSPICE and its Icarus shim (ivlng), Icarus Verilog, Yosys, OpenSTA, and the
  sky130A PDK under `PDK_ROOT`.
- Python 3.11 with the packages in requirements.txt.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file; cdac.sp is generated by tools/gen_cdac.py |
| rtl/ | sar_logic and its d_cosim wrapper |
| benches/ | ngspice decks and their post scripts, one per row of the specification |
| mosnib_meas/ | measurements (spectrum, DC fit, noise, offset, conversions, hand e_n) |
| tests/ | pytest tests, logic testbenches, planted faults |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review and design notes |
