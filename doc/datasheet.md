# mosnib datasheet

Mosnib is a 10-bit, 500 kS/s fully differential SAR ADC in SKY130 for the channels of a
sensor-interface chip. The input is sampled on the bottom plates of a binary cap_mim_m3_1 array
(9.5 pF a side) through bootstrapped NMOS switches, while the top plates are held at VREFP. A
cascoded NMOS preamplifier, designed from its input-referred noise, drives a StrongARM latch, and
synthesisable SAR logic sequences one conversion in 16 cycles of an 8 MHz clock. A range pin selects
0.8 Vpp, where the whole array samples, or 1.6 Vpp, where only its MSB half samples. Both ranges put
0.78 mV per LSB on the top plates, so the comparator sets the dynamic range in both.

The comparator (preamplifier, its two 40 fF load capacitors, latch and clock buffer) is drawn in
Magic and every figure that involves it comes from its extracted netlist. The other blocks are
simulated from their schematics with estimated wire loads. The SNDR figures come from a real-number
SystemVerilog model whose parameters are simulated at each corner (see Sources).

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| VREFP, VREFN | analog in | 1.1 V and 0.7 V (0.4 V differential around 0.9 V); see Reference requirements |
| VINP, VINN | analog in | differential input, common mode 0.9 V ± 50 mV, full scale 0.8 Vpp or 1.6 Vpp differential; 9.7 pF a side while tracking in the 0.8 Vpp range, 4.8 pF in the 1.6 Vpp range (see Input) |
| CLK | digital in | 8 MHz, duty cycle 45 to 55 %, 16 cycles a conversion, both edges used |
| RST_N | digital in | asynchronous reset, active low; release 10 ns from a CLK falling edge; see Power-up |
| RANGE | digital in | 0 selects 0.8 Vpp, 1 selects 1.6 Vpp; taken at the falling edge of cycle 15 for the next conversion, setup and hold 10 ns; that edge also raises DONE, so RANGE must be held 10 ns after DONE's rising edge is launched |
| DOUT[9:0] | digital out | offset binary code (512 at zero input), registered, timed into 10 fF |
| DONE | digital out | one-cycle pulse marking a valid DOUT, timed into 10 fF |

## Timing

A conversion takes cycles 0 to 15. The input is tracked in cycles 0 to 3, and the charge is held
when the top-plate switch opens at the rising edge that starts cycle 4. This instant is the sampling
instant. Ten bits are decided at the falling edges of cycles 5 to 14, DOUT loads all ten at the
rising edge that starts cycle 15, and DONE rises at the falling edge of cycle 15. RANGE is taken at
that same falling edge and applies to the next conversion, so a receiver that changes RANGE after
seeing DONE gets the new range one conversion later, and that conversion raises no DONE.

![Timing from the convert bench](timing.png)

doc/timing.png is drawn from the wide convert deck (transistors, with the real logic co-simulated)
at the release of RST_N, whose first conversion raises no DONE, and around its change to the narrow
range. It marks the RANGE capture edge and the time from the CLK edge that loads DOUT to DONE
rising, each read from the run.

| parameter | value | note |
|---|---|---|
| conversion time | 16 CLK cycles, 2 us at 8 MHz | one result every 2 us |
| latency | 11.5 cycles from the sampling instant to DONE's rising edge | |
| DONE rising | falling edge of cycle 15 | |
| DONE falling | falling edge of cycle 0 | high for exactly one cycle |
| CLK rising to DOUT, into 10 fF | 1.76 to 2.05 ns (slow corner), 0.58 to 0.68 ns (fast); at most 10 ns by the constraints | routed logic |
| CLK falling to DONE rising, into 10 fF | 1.91 to 2.12 ns (slow corner), 0.61 to 0.67 ns (fast); at most 10 ns by the constraints | routed logic |
| setup of DOUT before DONE rises | at least 56.1 ns routed at 45 % duty (46.25 ns from the 10 ns bounds alone); 62.5 ns at 50 % duty less the delays above | capture DOUT on DONE's rising edge |
| hold of DOUT after DONE rises | at least 1930.9 ns routed at 55 % duty (1921.25 ns from the bounds) | |
| RANGE setup and hold to the falling edge of cycle 15 | 10 ns, 10 ns | DONE rises on that edge, so hold RANGE at least 10 ns after it |
| RST_N release to a CLK falling edge | 10 ns setup, 10 ns hold | assertion is asynchronous |
| CLK duty cycle | 45 to 55 % | the logic is timed with 6.25 ns lost between opposite edges |
| DOUT and DONE load | at most 10 fF | timed by the flow at both corners |
| first conversion after reset or a RANGE change | no DONE | the bootstrap capacitors may not be charged |

The output delays and the setup and hold about DONE come from static timing of the routed logic
(`make sta-slips`, on the routed logic of 367875f, with the flow's 5 % derate). The logic bench
checks the rest on the real logic driving the model at 50 % duty: at least 60 ns of DOUT setup, at
least 15 cycles of hold, a one-cycle DONE, the DONE rules after reset and after RANGE changes at
several phases of a conversion (12 ns either side of the capture edge among them, outside its setup
and hold), and CLK held for 10 us in tracking and in the middle of a conversion with no output
moving.

## Power-up

Assert RST_N while VDD and the references come up, with VREFP never ahead of VDD. Every convert
run ramps VDD and the references together in 1 us and releases RST_N 4.6 us after the ramp, by
which time the bias has settled at every corner; a shorter wait is not characterized. The logic
alone needs only a 10 ns RST_N pulse with no CLK edge (reset test, RTL and gate level).

## Reference requirements

| requirement | value |
|---|---|
| source resistance of each reference | at most 10 Ohm, with 1 nF at the pin, as in every bench; other sources are not characterized |
| capacitance switched at each reference pin | the bottom plates of the whole array, 9.5 pF a side, redistributed at every bit trial |
| VREFP sink current under reset | 3.16 to 6.17 uA over the corners (4.47 uA at tt, .ci/run of 9ecc1aa), the bias block's cascode-gate replica returning into the pin |
| VREFP net DC current while converting, positive when the pin sinks | -0.40 to 3.71 uA (1.50 uA at tt), the replica's return less the DAC's charge |
| VREFN net DC current while converting, positive when the pin sinks | 2.40 to 3.52 uA (2.92 uA at tt) |
| power-up | VREFP must not lead VDD, because the pfet_01v8_lvt switches' p+ diffusions would forward-bias their n-wells |
| power returned into each reference source at 500 kS/s, positive when the pin sinks | 2.47 uW into VREFP and 1.51 uW into VREFN at tt; every corner in Power |

The VREFP source must therefore sink a few uA as well as supply the DAC's charge. Through 10 Ohm the
replica's return moves VREFP by at most 70 uV, a gain error of 0.09 LSB.

## Input

While tracking, each input sees its sampling groups through the bootstrapped input legs. The
charge that the bottom plates bring from the last conversion is kicked back into the source at the
start of track. The figures come from `make input-charge` (the converter on transistors at tt with
100 Ohm a side) and `make source-resistance` (the sampler bench's drive at tt with more source
resistance), both on a clean export of 8a6e90b.

| parameter | 0.8 Vpp range | 1.6 Vpp range |
|---|---|---|
| input capacitance a side while tracking, from a 10 mV step | 9.70 pF | 4.85 pF |
| charge drawn from each input over a track phase, at 0 and ±90 % of full scale | 0.27 to 0.28 pC | up to 1.12 pC |
| peak current into each input at the start of track, 100 Ohm a side | 0.73 mA | 0.70 mA |
| tracking window | 500 ns (cycles 0 to 3 at 8 MHz) | 500 ns |
| sampler SFDR at 242 kHz with 1 k, 3 k and 10 kOhm a side | 101.4, 98.4 and 98.0 dB | 117.5, 114.7 and 118.2 dB |
| held amplitude at 10 kOhm a side against 100 Ohm | -2.2 % | -0.3 % |
| largest source resistance a side for the tracking window (arithmetic on the typical array, below; holds at tt, not at ss_cold) | 6.7 kOhm | 13.6 kOhm |

The charge is drawn in the first few nanoseconds of the track phase, so a driver must settle it,
together with the signal, within the 500 ns window. The SFDR row (68 dB) holds with 10 kOhm a side
in both ranges, the largest value run, because the source resistance and the held capacitance form
a linear low-pass that costs gain and phase, not linearity. The tracking window sets the bound: a
full-scale change between samples settles to half an LSB in 500 ns if the time constant is at most
500 ns / ln(2^11) = 66 ns, which allows 6.7 kOhm a side with 9.7 pF and 13.6 kOhm with 4.8 pF,
the input leg's 80 Ohm included. Those are the typical array's values, so the figures hold at tt.
At ss_cold the array is 11.51 pF a side (Characteristics), the time constant through 6.7 kOhm is
78 ns, and a full-scale change does not settle to half an LSB: the source resistance must shrink in
proportion to the array capacitance, to about 5.6 kOhm a side in the 0.8 Vpp range by the same
arithmetic. With more, each sample keeps part of the previous conversion's charge.

## Characteristics

Minimum, typical (tt) and maximum over the three locked corners: tt (1.8 V, 27 C), ss_cold (ss,
1.71 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, low). The run of every
figure is `.ci/run` on a clean clone of commit 9ecc1aa, unless the row says otherwise.

| characteristic | limit | min | typ | max | source |
|---|---|---|---|---|---|
| SNDR, 0.8 Vpp, 240 kHz at -0.5 dBFS | at least 55 dB | 59.10 dB | 59.58 dB | 59.87 dB | model |
| SNDR, 1.6 Vpp, same tone | stretch 58 dB | 59.16 dB | 59.49 dB | 59.92 dB | model |
| SFDR, 0.8 Vpp |  | 80.66 dB | 80.93 dB | 81.65 dB | model |
| SFDR, 1.6 Vpp |  | 81.08 dB | 81.08 dB | 81.43 dB | model |
| ENOB, 0.8 Vpp and 1.6 Vpp | | 9.53, 9.53 | 9.60, 9.59 | 9.65, 9.66 | model |
| DC error after gain and offset fit, 0.8 Vpp, 8 points | at most 1.5 LSB | 0.396 LSB | 0.396 LSB | 0.396 LSB | extracted comparator, schematic rest |
| DC error after gain and offset fit, 1.6 Vpp, 8 points | at most 1.5 LSB | 0.297 LSB | 0.297 LSB | 0.297 LSB | extracted comparator, schematic rest |
| model against transistors, 16 DC points, largest code difference | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | model (noise off), extracted comparator, schematic rest |
| model against transistors, top-plate residue at the same code | at most 0.1 mV | 0.000 mV | 0.001 mV | 0.002 mV | same |
| model's comparator against the transistors' decisions, 16 trials on each of 2 mismatch samples | 0 | | 0 | | model and extracted comparator, tt |
| sampling network SFDR, 1.6 Vpp, 242 kHz | at least 68 dB | 109.08 dB | 117.67 dB | 117.67 dB | schematic, reltol 1e-4 |
| sampling network SFDR, 0.8 Vpp, 242 kHz | at least 68 dB | 102.70 dB | 102.70 dB | 118.21 dB | schematic, reltol 1e-4 |
| comparator input-referred noise (.noise, latch excluded) | at most 250 uV rms | 121.9 uV | 143.5 uV | 162.1 uV | extracted |
| latch noise over the preamp gain, at the comparator input |  | 70.0 uV | 72.9 uV | 78.6 uV | hand estimate of 0.80 mV at the latch over the cmp_noise gain |
| comparator decision time at 0.4 mV overdrive, slower polarity | at most 15 ns | 1.02 ns | 1.32 ns | 2.01 ns | extracted |
| comparator offset sigma, 30 mismatch samples | at most 4 mV | | 2.27 mV | | extracted, tt only (below) |
| comparator offset, nominal trip point (inp - inn) | | -0.059 mV | -0.059 mV | -0.051 mV | extracted, offset search |
| top-plate attenuation Ctot / (Ctot + Cpar) |  | 0.948 | 0.958 | 0.965 | schematic array, extracted comparator |
| array capacitance a side |  | 7.70 pF | 9.47 pF | 11.51 pF | schematic array |
| sampler gain, both ranges | | 0.99987 | 0.99990 | 0.99993 | schematic |
| DNL, INL from capacitor mismatch (kit's sigma, 0.219 %), 6 seeds, noise off | | | | 0.125 LSB, 0.066 LSB | model, `make linearity` on 9ecc1aa |
| supply power at 500 kS/s, +0.2 V DC input in the 0.8 Vpp range | at most 0.35 mW | 0.121 mW | 0.168 mW | 0.244 mW | extracted comparator, schematic rest; logic gate-level at tt |
| logic setup slack at 8 MHz, 5 % derate | at least 0 | | | 2.30 ns (slow corner) | routed logic |
| logic hold slack, 5 % derate | at least 0 | | | 0.184 ns (fast corner) | routed logic |
| worst setup slack of comp, RANGE, RST_N (recovery), the analog controls, DOUT and DONE | at least 0 | | | 32.43, 9.20, 9.71, 2.30, 7.89 ns | routed logic, slow and fast corners |

The SNDR rows hold the preamplifier's `.noise` figure, integrated over its noise bandwidth, and add
the latch's noise as a hand estimate (0.80 mV at the latch's input, the largest of the three
corners', over the preamp gain of the same run), because ngspice has no periodic noise analysis.
The model draws the capacitor mismatch of seed 1 with the kit's sigma at the corner and takes the
comparator's nominal trip point at the corner. Every DC point lies a fraction of an LSB above the
transition into its code, and every code equals the floor of its ideal value, so the DC errors are
the points' own quantization; the residue row, which compares the top plates after the last
decision, is the finer check of the transistors against the model. The sampling network's SFDR is
that of a noiseless transient and shows its linearity, not its margin in silicon. The offset sigma
is given at tt only, because signoff draws its fixed-seed mismatch samples at the typical corner;
the nominal trip point is given at every corner.

## Area

Only the comparator and the logic are laid out. The rest is counted from the schematics and marked
as not drawn.

| part | area | source |
|---|---|---|
| comparator, drawn | 4127 um^2 | layout (signoff's cell area) |
| SAR logic, routed | 4900 um^2 core in a 8100 um^2 die (90 x 90 um) | stock flow, flow/config.mk |
| capacitor arrays, not drawn | 8192 um^2 of MIM plates (2 x 1024 units of 2 x 2 um); the drawn array with the kit's MIM spacing and edge dummies will be larger | unit count of cells/cdac.sp |
| drivers, input legs, bootstrap gates, top-plate switches, bias and digbufs, not drawn | about 5600 um^2, four times their devices' 1400 um^2 of gate, diffusion, MIM and resistor area | estimate, `python3 tools/area_estimate.py` |

The converter is therefore at least about 23000 um^2, before the array's spacing and the wiring
between blocks.

## Power

At 500 kS/s, averaged over two conversions with a +0.2 V DC input in the 0.8 Vpp range. The tt
figures come from `.ci/run` of 9ecc1aa (the power row runs at tt only); ss_cold and ff_hot from the
same bench outside CI (`signoff sim signoff/mosnib.toml power --corner ss_cold,ff_hot` on a clean
clone of 9ecc1aa). The logic's share is the gate-level power of the synthesized netlist with the
typical library in every column. Power at a reference pin is counted, like its current, positive
when the pin sinks, that is when the converter returns power into the reference source.

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| whole converter from VDD, analog and logic, uW | 121 | 168 | 244 |
| of which the logic, uW | 22 | 22 | 22 |
| returned into the VREFP source, uW | 0.55 | 2.47 | 4.75 |
| returned into the VREFN source, uW | 1.82 | 1.51 | 1.24 |

## Sources

- **Model.** model/mosnib_analog.sv, driven by the real sar_logic under Verilator. At each corner the
  model bench simulates the extracted comparator's `.noise`, the sampling network on a 16-sample
  tone at 7/16 of the sample rate in each range (second and third harmonic coefficients), and the
  array with the comparator on a DC input (gain, offset, attenuation), and the array alone for its
  capacitance and the kit's unit sigma at the corner, and the comparator's offset search for its trip
  point; it takes the temperature from the run and the preamp gain from the cmp_noise deck, and then
  converts 2048 samples of a coherent sine in each range with fixed seeds.
- **Extracted.** The comparator's layout, extracted by Magic (capacitance only).
- **Schematic.** Hand-written SPICE with junction areas and estimated wire loads.

## Curves

- doc/timing.png: CLK, RST_N, RANGE, DOUT and DONE from the convert bench at tt (see Timing).
- doc/model_spectrum.png: the model's spectrum in each range at tt.
- doc/linearity.png: DNL and INL of one capacitor-mismatch seed in each range (`make linearity`).
- doc/comparator_noise.png: the comparator's output noise density over its DC gain at tt (cmp_noise).
- doc/comparator_layout.png: the comparator's layout.

`python3 tools/plot_datasheet.py` redraws the first four from the run folders that it is given
(matplotlib, from requirements-plots.txt). They were drawn from `.ci/run` of 9ecc1aa at tt and
from `make linearity` on the same commit.

## Listed misses

- The stretch row for comparator noise (150 uV) is missed at ff_hot (162.1 uV).
- The planted fault in the bootstrap capacitor drops the 0.8 Vpp SNDR to 33.98 dB at ss_cold only;
  it is not 5 dB under the limit at tt and ff_hot, and no other slip tried gives that margin at
  ff_hot (design notes).
- signoff labels the comparator's rows "met on the schematic" although their runs hold its
  extraction; `.ci/run` checks the runs' netlists instead (README).
