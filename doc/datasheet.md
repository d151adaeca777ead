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
| RANGE | digital in | 0 selects 0.8 Vpp, 1 selects 1.6 Vpp; taken at the falling edge of cycle 15 for the next conversion, setup and hold 10 ns |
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
around its change to the narrow range. It marks the RANGE capture edge and the time from DOUT
loading to DONE rising.

| parameter | value | note |
|---|---|---|
| conversion time | 16 CLK cycles, 2 us at 8 MHz | one result every 2 us |
| latency | 11.5 cycles from the sampling instant to DONE's rising edge | |
| DONE rising | falling edge of cycle 15 | |
| DONE falling | falling edge of cycle 0 | high for exactly one cycle |
| setup of DOUT before DONE rises | half a cycle, 62.5 ns at 8 MHz and 50 % duty | capture DOUT on DONE's rising edge |
| hold of DOUT after DONE rises | 15.5 cycles, 1937.5 ns at 8 MHz | |
| RANGE setup and hold to the falling edge of cycle 15 | 10 ns, 10 ns | |
| RST_N release to a CLK falling edge | 10 ns setup, 10 ns hold | assertion is asynchronous |
| CLK duty cycle | 45 to 55 % | the logic is timed with 6.25 ns lost between opposite edges |
| DOUT and DONE load | at most 10 fF | timed by the flow at both corners |
| first conversion after reset or a RANGE change | no DONE | the bootstrap capacitors may not be charged |

The logic bench checks these on the real logic driving the model: at least 60 ns of DOUT setup, at
least 15 cycles of hold, a one-cycle DONE, the DONE rules after reset and after RANGE changes at
several phases of a conversion (5 ns either side of the capture edge among them), and CLK held for
10 us in tracking and in the middle of a conversion with no output moving.

## Power-up

Assert RST_N while VDD and the references come up, with VREFP never ahead of VDD. Every convert
run ramps VDD and the references together in 1 us and releases RST_N 4.6 us after the ramp, by
which time the bias has settled at every corner; a shorter wait is not characterized. The logic
alone needs only a 10 ns RST_N pulse with no CLK edge (reset test, RTL and gate level).

## Reference requirements

| requirement | value |
|---|---|
| source resistance of each reference | at most 10 Ohm, with 1 nF at the pin (bits 8 to 6 then settle within 0.25 LSB by their strobe) |
| capacitance switched at each reference pin | the bottom plates of the whole array, 9.5 pF a side, redistributed at every bit trial |
| VREFP sink current under reset | 3.16 to 6.17 uA over the corners (4.47 uA at tt), the bias block's cascode-gate replica returning into the pin |
| VREFP net DC current while converting, positive when the pin sinks | -0.49 to 3.65 uA (1.42 uA at tt), the replica's return less the DAC's charge |
| VREFN net DC current while converting, positive when the pin sinks | 3.00 uA at tt |
| power-up | VREFP must not lead VDD, because the pfet_01v8_lvt switches' p+ diffusions would forward-bias their n-wells |
| reference power at 500 kS/s, tt (negative: the pin sinks) | -2.47 uW from VREFP, -1.51 uW from VREFN |

The VREFP source must therefore sink a few uA as well as supply the DAC's charge. Through 10 Ohm the
replica's return moves VREFP by at most 70 uV, a gain error of 0.09 LSB.

## Input

While tracking, each input sees its sampling groups through the bootstrapped input legs. The
charge that the bottom plates bring from the last conversion is kicked back into the source at the
start of track. The figures come from `make input-charge` (the converter on transistors at tt, with
100 Ohm a side, run of «COMMIT») and `make source-resistance` (the sampler bench's drive at tt with a
larger source resistance, run of «COMMIT»).

| parameter | 0.8 Vpp range | 1.6 Vpp range |
|---|---|---|
| input capacitance a side while tracking, from a 10 mV step | 9.71 pF | 4.82 pF |
| charge drawn from each input over a track phase, at 0 and ±90 % of full scale | 0.27 to 0.28 pC | up to 1.12 pC |
| peak current into each input at the start of track, 100 Ohm a side | 0.73 mA | 0.70 mA |
| tracking window | 500 ns (cycles 0 to 3 at 8 MHz) | 500 ns |
«SOURCE_ROWS»

The charge is drawn in the first few nanoseconds of the track phase, so a driver must settle it,
together with the signal, within the 500 ns window. «SOURCE_TEXT»

## Characteristics

Minimum, typical (tt) and maximum over the three locked corners: tt (1.8 V, 27 C), ss_cold (ss,
1.71 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, low). The run of every
figure is `.ci/run` on a clean clone of commit eaa3873.

| characteristic | limit | min | typ | max | source |
|---|---|---|---|---|---|
| SNDR, 0.8 Vpp, 240 kHz at -0.5 dBFS | at least 55 dB | 58.97 dB | 59.30 dB | 59.86 dB | model |
| SNDR, 1.6 Vpp, same tone | stretch 58 dB | 59.04 dB | 59.55 dB | 59.94 dB | model |
| SFDR, 0.8 Vpp | | 78.90 dB | 80.09 dB | 80.37 dB | model |
| SFDR, 1.6 Vpp | | 79.85 dB | 79.85 dB | 80.68 dB | model |
| ENOB, 0.8 Vpp and 1.6 Vpp | | 9.50, 9.51 | 9.56, 9.60 | 9.65, 9.67 | model |
| DC error after gain and offset fit, 0.8 Vpp, 8 points | at most 1.5 LSB | 0.48 LSB | 0.48 LSB | 0.48 LSB | extracted comparator, schematic rest |
| DC error after gain and offset fit, 1.6 Vpp, 8 points | at most 1.5 LSB | 0.30 LSB | 0.53 LSB | 0.53 LSB | extracted comparator, schematic rest |
| model against transistors, 16 DC points, largest code difference | at most 1 LSB | 1 LSB | 1 LSB | 1 LSB | model (noise off), extracted comparator, schematic rest |
| sampling network SFDR, 1.6 Vpp, 242 kHz | at least 68 dB | 118.4 dB | 119.0 dB | 119.3 dB | schematic |
| sampling network SFDR, 0.8 Vpp, 242 kHz | at least 68 dB | 119.0 dB | 119.5 dB | 119.6 dB | schematic |
| comparator input-referred noise (.noise, latch excluded) | at most 250 uV rms | 123.7 uV | 146.6 uV | 167.4 uV | extracted |
| latch noise referred to the comparator input | | 80 uV (hand estimate, every corner) | | | estimate |
| comparator decision time at 0.4 mV overdrive | at most 15 ns | 0.96 ns | 1.23 ns | 1.80 ns | extracted |
| comparator offset sigma, 30 mismatch samples | at most 4 mV | | 2.34 mV | | extracted, tt only |
| top-plate attenuation Ctot / (Ctot + Cpar) | | 0.949 | 0.959 | 0.966 | schematic array, extracted comparator |
| sampler gain, both ranges | | 0.99987 | 0.99990 | 0.99993 | schematic |
| DNL, INL from capacitor mismatch, 6 seeds, noise off | | | | 0.22 LSB, 0.16 LSB | model |
| supply power at 500 kS/s | at most 0.35 mW | | 0.167 mW | | extracted comparator, schematic rest; logic gate-level |
| logic setup slack at 8 MHz, 5 % derate | at least 0 | | | 34.59 ns (slow corner) | routed logic |
| logic hold slack, 5 % derate | at least 0 | | | 0.284 ns (fast corner) | routed logic |

The SNDR rows hold the preamplifier's `.noise` figure, integrated over its noise bandwidth, and add
the latch's noise as a hand estimate of 80 uV at the comparator input, because ngspice has no
periodic noise analysis. The DC points lie at spread fractions of their codes, so the DC errors
include quantization. The sampling network's SFDR is that of a noiseless transient and shows its
linearity, not its margin in silicon.

## Power

| block | uW at tt |
|---|---|
| whole converter from VDD, analog and logic, 500 kS/s | 167 |
| of which the logic (gate-level power of the synthesized netlist) | 21 |
| VREFP, VREFN (reported apart, negative: the pin sinks) | -2.47, -1.51 |

## Sources

- **Model.** model/mosnib_analog.sv, driven by the real sar_logic under Verilator. At each corner the
  model bench simulates the extracted comparator's `.noise`, the sampling network on a 16-sample
  tone at 7/16 of the sample rate in each range (second and third harmonic coefficients), and the
  array with the comparator on a DC input (gain, offset, attenuation), and then converts 2048
  samples of a coherent sine in each range with fixed seeds.
- **Extracted.** The comparator's layout, extracted by Magic (capacitance only).
- **Schematic.** Hand-written SPICE with junction areas and estimated wire loads.

## Curves

- doc/model_spectrum.png: the model's spectrum in each range at tt.
- doc/linearity.png: DNL and INL of one capacitor-mismatch seed in each range (`make linearity`).
- doc/comparator_noise.png: the comparator's output noise density over its DC gain at tt (cmp_noise).
- doc/comparator_layout.png: the comparator's layout.

`python3 tools/plot_datasheet.py` redraws the first three from the run folders that it is given
(matplotlib, from requirements-plots.txt).

## Listed misses

- The sampling network with the comparator on its top plates at ideal codes reads 121.6 dB of SFDR
  at tt, against 119.0 dB for the sampler bench, 2.5 dB above rather than within 1 dB. The same
  drive without the comparator reads 121.2 dB, so the comparator costs 0.4 dB and the rest is the
  integration floor of the two drives.
- The stretch row for comparator noise (150 uV) is missed at ff_hot (167.4 uV).
- The planted fault in the bootstrap capacitor drops the 0.8 Vpp SNDR to 33.97 dB at ss_cold only;
  it is not 5 dB under the limit at tt and ff_hot (design notes).
