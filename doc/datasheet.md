# Soarelle datasheet

Soarelle is a SKY130 hard macro that reads out a resonant acoustic gas sensor. One phase of a
10 MHz excitation drives the sensor, and the opposite phase drives a trimmed copy of the sensor's
parallel capacitance C0. The two currents meet at a regulated-cascode current conveyor, where
the C0 feedthrough cancels, and a fully differential transimpedance amplifier turns the motional
current that is left into a differential voltage for an ADC. The macro powers down between
readings and is back within 2 µs of enable.

```
 EXC_P ─50Ω─►┌──────────┐ DRIVE ───── sensor: C0 ‖ (Rm, Lm, Cm) ─────┐ SENSE (A)
             │ driver   │                                            ▼
 EXC_N ─50Ω─►│ 2 × FVF  │ drive_n ─► array: fixed + 63 × 46 fF ───► A ┌───────────┐ in_p ┌─────┐ OUT_P
             │ + servo  │                                             │ conveyor  │─────►│ TIA │─────►
             └──────────┘                                             │ 2 × RGC   │─────►│ Rf  │─────►
                  │ vq = 20 µA × R_rep, DC level of all four          │ + CM loop │ in_n └─────┘ OUT_N
                  └──────────────────────────────────────────────────►│           │
                             dummy, a copy of A's load ─────────────► B └───────────┘
 IBIAS 10 µA ─► bias tree ─► each block               EN ─► enable buffers, power-down, wake-up
 TRIM[5:0] ─► array switch drivers                     VOCM = VDD/2 ─► CMFB and input CM loop
```

The excitation is AC-coupled into two matched class-AB flipped-voltage followers. Their DC level
vq is set by 20 µA in a replica of the conveyor's sink resistors, so DRIVE, drive_n and both
conveyor inputs sit at one level at every corner. The array has a fixed part of 72 MIM units and
six binary bits of 46 fF units, placed common-centroid with the B dummy in one drawn core with
the conveyor. Soarelle holds no clocked logic, so it has no RTL testbench, OpenROAD flow or logic
fault.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | input | 1 active, 0 power-down, CMOS levels |
| TRIM0 to TRIM5 | input | compensation code, binary, TRIM5 the MSB, held static during a reading |
| EXC_P, EXC_N | input | excitation, 50 mV peak per phase in antiphase near VDD/2, from 50 Ω |
| IBIAS | input | 10 µA into the pin, from a source outside VDD |
| DRIVE | output | sensor's driven terminal, the P phase of the excitation |
| SENSE | input | sensor's other terminal, the conveyor's summing input A |
| OUT_P, OUT_N | output | differential output at VDD/2, 1 pF per side |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | −40 | 27 | 85 | °C |
| Bias current into IBIAS | | 10 | | µA |
| Excitation frequency | 9.7 | 10 | 10.3 | MHz |
| Excitation amplitude per phase, from 50 Ω | | 50 | | mV peak |
| Sensor C0 | 3.75 | 5 | 6.25 | pF |
| Sensor motional resistance Rm | 300 | | 1000 | Ω |
| Load per output | | 1 | | pF |

The sensor is a Butterworth-Van Dyke resonator with Lm = 12.7 mH and Cm = 20 fF. The corners are
tt (1.8 V, 27 °C), ss_cold and ss_hot (ss, 1.62 V, −40 and 85 °C, resistors and capacitors at
their high corner) and ff_cold and ff_hot (ff, 1.98 V, −40 and 85 °C, passives at their low
corner).

## Electrical characteristics

The transistor figures (source "transistors") come from one run of `signoff run
signoff/soarelle.toml` (clean-clone CI run of commit 9d492b8 on 2026-12-24; the run of d68a7a5
gave the same figures). All four leaves, the driver, the core, the TIA
and the bias tree, are simulated from their extracted layouts with capacitance, each device's
fingers folded into one device (`make folded`). Min and max are over the five corners, and typ
is tt. Model figures come from the model bench of the same run or from `make sweeps`. The driver's
output impedance comes from the zout bench alone, run at the five corners on commit c769b01
(`signoff sim signoff/soarelle.toml zout`), and is highest at ff_hot.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Feedthrough cancellation after trim | 10 MHz, C0 5 pF, motional branch open | 42.8 | 42.8 | 48.2 | dB | ≥ 30, own row ≥ 42 | transistors |
| Cancellation after trim, 10 mismatch samples | tt, each sample trimmed | 42.2 |  | 43.3 | dB | ≥ 30 | transistors |
| Cancellation before trim | code 30 | 16.6 | 36.0 | 36.0 | dB | printed | transistors |
| Cancellation before trim, 30 mismatch samples | tt, code 30 | 35.9 |  | 36.3 | dB | printed | transistors |
| Conveyor input impedance | 1 to 12 MHz, C0 5 pF in place | 23.0 | 25.7 | 41.6 | Ω | ≤ 60 | transistors |
| Transimpedance | 10 MHz, test current into SENSE | 1711 | 2020 | 2314 | Ω | 1600 to 2400 | transistors |
| Input-referred current noise | 10 MHz, sensor removed | 6.72 | 8.10 | 9.62 | pA/√Hz | ≤ 10 | transistors |
| Wake-up, output common mode | EN to within 10 mV | 0.509 | 0.636 | 1.04 | µs | ≤ 2 | transistors |
| Wake-up, output amplitude | EN to within 1 % | 1.16 | 1.26 | 1.56 | µs | ≤ 2 | transistors |
| Power-down supply current | EN low | 0.008 | 0.014 | 0.095 | µA | ≤ 1 | transistors |
| Supply power | EN high, tone running, 300 Ω, tt | | 8.55 | | mW | ≤ 12 | transistors |
| Transimpedance in the whole circuit | wake bench, 300 Ω stand-in | 1713 | 2022 | 2308 | Ω | 1600 to 2400 | transistors |
| Readout at resonance | full sensor, Rm 300 Ω and 1 kΩ, tt | 2006 | | 2008 | Ω | 1600 to 2400 | transistors |
| Phase margin, TIA differential loop | 1 pF per output | 61.5 | 63.0 | 67.3 | ° | ≥ 45 | transistors |
| Phase margin, output CMFB |  | 51.6 | 60.1 | 60.1 | ° | ≥ 45 | transistors |
| Phase margin, conveyor loops | C0 3.75 and 6.25 pF | 61.9 | 68.0 | 76.6 | ° | ≥ 45 | transistors |
| Phase margin, driver loops and servo |  | 46.1 | 48.4 | 52.4 | ° | ≥ 45 | transistors |
| Start-up after a supply ramp | 1 µs and 100 µs ramps, EN high | 0.000 |  | 1.622 | µs | ≤ 2 | transistors |
| Model minus transistors, transimpedance | resonance, 300 Ω | 0.003 | 0.003 | 0.037 | dB | ±0.5 | model |
| Model's trim code minus the transistors' | C0 5 pF, own row | 0 | 0 | 0 | codes | 0 | model |
| Model's cancellation after trim against the transistors' | C0 5 pF, own row, magnitude | 0.48 | 0.48 | 1.52 | dB | ≤ 3 | model |
| Least cancellation over C0 and f0 | C0 3.75 to 6.25 pF, f0 9.7 to 10.3 MHz, tt | | 42.3 | | dB | ≥ 30 | model |
| Transimpedance change at 167 µA on 70 µA DC | own row | 0.532 | 0.773 | 1.30 | % | ≤ 2 | transistors |
| Follower peak over quiescent current | own row | 1.17 | 1.28 | 1.35 | ratio | ≥ 1.1 | transistors |
| Follower gain change at that peak | own row | 0.056 | 0.315 | 0.885 | % | ≤ 1 | transistors |
| Follower current-source idle current | own rows, P and N | 261 | 268 | 272 | µA | 250 to 280 | transistors |
| Driver output impedance | 10 to 13 MHz, own row | 17.9 | 22.8 | 32.9 | Ω | ≤ 30, not met | transistors |
| DC current in the 300 Ω stand-in | own row | 1.10 | 3.23 | 31.3 | µA | ≤ 35 | transistors |
| DC current, 10 mismatch samples | tt, own row | 1.53 |  | 24.1 | µA | ≤ 70 | transistors |
| Output common mode from VDD/2 | own row | 1.66 | 3.48 | 3.84 | mV | ≤ 10 | transistors |
| Noise with the noiseless sensor at 300 Ω | at its series resonance, own row | 20.0 | 25.0 | 29.6 | pA/√Hz | ≤ 22, not met | transistors |
| Cancellation with EXC_N 1 % low | tt, own row | | 45.2 | | dB | ≥ 30 | transistors |

The drawn core alone (`signoff run signoff/core.toml`, same run) has no DRC violation, matches
LVS, and reads an input impedance of 15.2 to 37.3 Ω (the highest at ff_hot) on its extraction.
The drawn driver, TIA and bias tree alone (`signoff run signoff/blocks.toml`, same run) have no
DRC violation and match LVS. The TIA's transimpedance from a differential current reads 1736 to
2354 Ω (2047 Ω at tt) against 1720 to 2580 Ω, every output of the bias tree lies within 1.16 % of
IBIAS against 3 %, and the driver's P over N gain under equal loads differs by at most 0.031 % and
0.060° over 10 mismatch samples at tt, against 0.3 % and 0.2°.

| Leaf | Size |
|---|---|
| Core: array, B dummy and conveyor | 558 × 391 µm |
| TIA | 131 × 182 µm |
| Bias tree | 127 × 89 µm |
| Driver | 451 × 486 µm |

## Trim procedure

The code is found once in production, with the sensor in place, by the sequence in `trim/`.

1. EN is raised, and a 13 MHz tone is applied to EXC_P alone. The differential output is fitted
   in amplitude and phase over whole periods, with its first harmonics. Its amplitude must stand
   at least 100 times above the fit's rms residual, or the trim stops as a missing waveform.
2. Both phases are applied, and a successive approximation from the MSB sets each bit on the sign
   of the output's component in phase with the single-phase reference. A residual in phase with
   the reference means too little compensation, so the bit is kept. At 13 MHz the motional branch
   looks like a capacitance Ca = −Cm/((f/f0)² − 1), −29 fF for the specification's Cm and f0, so
   the search adds −Ca/(C0 + Ca) of the reference to each residual, with the nominal C0 of 5 pF.
   The decision is then the one that C0 alone would give, within about 0.26 LSB at the ends of
   the C0 and f0 ranges.
3. The code and the one above it are compared, and the smaller residual wins. The picked code must
   give a residual strictly lower than both neighbours. Codes 0 and 63 are rejected as out of
   range.

The search takes at most ten transients of 1.5 µs, which run in one ngspice session, and the
cancellation it leaves is then taken at 10 MHz by an AC run at the picked code. With the
correction the picked code is the best code at 10 MHz at every corner, and at C0 3.75 and 6.25 pF
and f0 9.7 and 10.3 MHz at tt (design notes, section "Trim one code below the best"). A resonance 3 %
off leaves the correction about 0.1 LSB wrong. The same code drives the transistor deck (`make trim CORNER=...`) and the model (`make trim MODEL=1
CORNER=...`).

## Array span

The span is the capacitance that the array compensates at codes 0 and 63, as the model bench
fits it at each corner: the array's admittance from drive_n into A less the share that the dummy
input B picks up (model bench of `make sweeps`, commit d68a7a5, all four leaves extracted and
folded). `doc/sweeps.md` was remade from the same parameter files and lists the searches that
stop at the span's ends (8 at ss_cold and ss_hot, 12 at ff_cold and ff_hot). The array and C0 are
both MIM at the corners in the table, but C0 is the sensor's and does not move with the process,
so at the capacitance corners part of the C0 range falls outside the span. The trim then stops at
code 0 or 63 with an out-of-range error that names the code.

| Corner | Code 0 | Code 63 | LSB | C0 that the model trims, in 0.25 pF steps |
|---|---|---|---|---|
| tt | 3.47 pF | 6.52 pF | 48.4 fF | 3.75 to 6.25 pF, whole range |
| ss_cold | 4.00 pF | 7.51 pF | 55.8 fF | 4.25 to 6.25 pF |
| ss_hot | 4.00 pF | 7.51 pF | 55.8 fF | 4.25 to 6.25 pF |
| ff_cold | 2.99 pF | 5.62 pF | 41.8 fF | 3.75 to 5.50 pF |
| ff_hot | 2.99 pF | 5.62 pF | 41.7 fF | 3.75 to 5.50 pF |

## Noise with the sensor in place

The noise row excludes the sensor. With the noiseless sensor model in place at its series
resonance (9.986 MHz), where the motional branch is Rm alone, the input-referred noise reads as
follows (noise bench, clean-clone CI run of commit 94909f9 on 2026-12-24, all four leaves extracted). The project's own row holds the
300 Ω figure at 22 pA/√Hz and is not met (`signoff/pending`).

| Corner | Rm 300 Ω | Rm 1 kΩ | Sensor removed |
|---|---|---|---|
| tt | 25.0 pA/√Hz | 12.1 pA/√Hz | 8.10 pA/√Hz |
| ss_cold | 20.0 pA/√Hz | 9.8 pA/√Hz | 6.72 pA/√Hz |
| ss_hot | 26.7 pA/√Hz | 12.8 pA/√Hz | 8.52 pA/√Hz |
| ff_cold | 22.3 pA/√Hz | 11.2 pA/√Hz | 7.66 pA/√Hz |
| ff_hot | 29.6 pA/√Hz | 14.6 pA/√Hz | 9.62 pA/√Hz |

For comparison, the sensor's own noise is 7.4 pA/√Hz at 300 Ω and 4.1 pA/√Hz at 1 kΩ.

The difference from the sensor-free figure is the voltage noise on DRIVE and on A, which the
300 Ω turns into input current. On DRIVE its largest part is the bias reference's noise carried
by the followers' current sources; on A it is the regulation amplifier and the conveyor's tail and
load lines. A driver with its bias lines filtered near 210 kHz read 24.5 pA/√Hz at ff_hot and
19.5 at tt once drawn, but missed the wake-up at ss_cold, and is not in the macro (design notes).
The bias tree's short boost copies, which give start-up and wake-up their margin, also removed an
accidental filter on its reference line. With all four leaves extracted, the 300 Ω figure at
ff_hot read 27.7 pA/√Hz with the long boost copies and 29.6 with the short ones (signoff runs of
the sensor-side configuration before and after the change).

## Output common mode and DC offset

After wake-up with the motional branch as 300 Ω (wake bench, clean-clone CI run of commit 94909f9 on 2026-12-24):

| Corner | Output common mode from VDD/2 | Differential DC offset | DC current in the 300 Ω |
|---|---|---|---|
| tt | 3.5 mV | −9.4 mV | 3.2 µA |
| ss_cold | 3.3 mV | −93.2 mV | 31.3 µA |
| ss_hot | 1.7 mV | −19.3 mV | 1.1 µA |
| ff_cold | 3.8 mV | −14.8 mV | 1.1 µA |
| ff_hot | 2.8 mV | +40.3 mV | 26.7 µA |

The differential DC offset follows the DC current in the 300 Ω stand-in, which the conveyor passes
to the TIA like the signal (31.3 µA at about 2.2 kΩ is most of the offset at ss_cold). With the
real sensor, Cm blocks that path, and the offset is the TIA's and the conveyor's own.

## Model

The real-number model (`model/soarelle_model.sv`, built by `make model` in Verilator) steps the
driver, sensor, array, summing node, conveyor, TIA and wake-up at 0.5 ns. Its parameters are
fitted by the model bench from AC simulations of the blocks at the same corner, on the four
extracted and folded leaves. The array is simulated at code 0 and at each single bit, and the
other codes are the sums of the bit branches. The bench then runs the whole circuit and the model
at the sensor's resonance with the motional branch as 300 Ω, and runs the production trim search
at C0 5 pF on both.

The model carries three paths beside the driver, sensor, array and conveyor, each fitted at the
corner. The dummy input B picks up drive_n (38 fF) and each set bit's bottom plates (2 to 22 fF)
through the core's wiring, and the conveyor hands on A's current less B's, so the array
compensates about 75 fF (1.6 LSB) less than its admittance at A (code 30, tt). The bottom plates
and their wiring load drive_n with 0.9 to 1.6 pF through 300 to 450 Ω, which turns the N
follower's output by about 0.1° against the P follower's. The excitations also reach the conveyor
through vq, which A and B follow with unequal loads: 0.5 µA/V from EXC_P and 0.3 µA/V from EXC_N,
about 0.2 % of the C0 current and nearly in quadrature. With vq, ib_drv, ib_cnv, ib_tia, vocm, en
and en_b each held for AC, the in-phase residual moved by less than 0.01 %, because the path
through vq is nearly in quadrature, so it does not move the picked code.

The figures below are from the model bench of the CI run above, one run a corner.

| Corner | Transistors | Model | Model minus transistors | TIA fit | Conveyor gain fit |
|---|---|---|---|---|---|
| tt | 2021.9 Ω | 2022.7 Ω | +0.003 dB | 2050 Ω | 0.981 |
| ss_cold | 2228.8 Ω | 2238.2 Ω | +0.037 dB | 2265 Ω | 0.986 |
| ss_hot | 2307.6 Ω | 2317.4 Ω | +0.037 dB | 2356 Ω | 0.977 |
| ff_cold | 1713.1 Ω | 1714.2 Ω | +0.006 dB | 1737 Ω | 0.982 |
| ff_hot | 1744.3 Ω | 1745.3 Ω | +0.005 dB | 1794 Ω | 0.965 |

| Corner | Code, model | Code, transistors | Cancellation, model | Cancellation, transistors |
|---|---|---|---|---|
| tt | 31 | 31 | 42.3 dB | 42.8 dB |
| ss_cold | 18 | 18 | 49.1 dB | 48.2 dB |
| ss_hot | 18 | 18 | 46.4 dB | 45.6 dB |
| ff_cold | 48 | 48 | 48.4 dB | 47.5 dB |
| ff_hot | 48 | 48 | 46.3 dB | 44.8 dB |

The least cancellation that the model leaves after the full trim search over C0 3.75 to 6.25 pF
in 11 steps and f0 at 9.7, 10.0 and 10.3 MHz is 42.3 dB at tt (trim_range, at least 30 dB).

- The model's wake-up is one delay and one time constant fitted to the output amplitude of the
  reference run, from the last quiet period before the rise, so it reproduces neither the slow
  last percent of the transistors' wake-up nor a short burst before it (12 % at 0.35 µs at
  ff_cold). Periods that read above the final amplitude, beside the output offset's kick at
  enable, are taken at the final amplitude.

The tuning-range sweeps (cancellation against code, the picked code against C0, and f0 at ±3 %)
are in `doc/sweeps.md`, with their command and date.

## Macro

The four drawn leaves are assembled into one hard macro by `layout/soarelle.tcl`, and `make gds`
writes `build/layout/soarelle.gds` and its LEF, `build/layout/soarelle.lef`. The macro measures
1041.7 × 614.1 µm (0.640 mm²), with its origin at the lower-left corner.

- The driver is mirrored and placed west of the core with its spine facing the array, so drive_n
  runs about 200 µm under the array's last row to the array's own drive_n trunk.
- The bias tree and the TIA sit under the core. The TIA's in_n and in_p columns continue the
  conveyor's, so each output reaches the TIA in one straight strap.
- Top-level straps use metal4 over the leaves' spines and in the channels between leaves, where
  the leaves have no metal4, and metal5 elsewhere. DRIVE, SENSE and drive_n are drawn as plates
  up to 41 µm wide, with cut arrays wherever they change layer, because only capacitance is
  extracted and their resistance adds to the driver's output impedance or the TIA's input.
- VDD and VSS form two rings, and eleven metal5 stripes cross the leaves and land on each leaf's
  supply trunks.

Every pin is a metal4 rectangle on the south edge. The position is the pin's centre, measured
from the lower-left corner. VSS rises between DRIVE and SENSE, and VDD between SENSE and TRIM0,
as shields, so no signal pin sits beside DRIVE or SENSE.

| Pin | Edge | Layer | Position x (µm) | Width (µm) |
|---|---|---|---|---|
| EXC_N | south | met4 | 434.585 | 0.3 |
| EXC_P | south | met4 | 435.585 | 0.3 |
| EN | south | met4 | 473.835 | 0.3 |
| IBIAS | south | met4 | 474.835 | 0.3 |
| DRIVE | south | met4 | 621.835 | 20.0 |
| VSS | south | met4 | 647.085 | 3.0 |
| SENSE | south | met4 | 664.335 | 20.0 |
| VDD | south | met4 | 679.085 | 2.0 |
| TRIM0 to TRIM5 | south | met4 | 681.685 to 686.685, 1 µm apart | 0.3 |
| OUT_N | south | met4 | 690.685 | 0.3 |
| OUT_P | south | met4 | 691.685 | 0.3 |

The LEF holds the macro's size as a block with its origin at 0 0, its sixteen pins and one
obstruction on each layer from nwell to metal5 that covers the macro except around the pins.
EN, TRIM0 to TRIM5, EXC_P, EXC_N, IBIAS and SENSE are inputs, and DRIVE, OUT_P and OUT_N are
outputs. EXC_P, EXC_N, IBIAS, DRIVE, SENSE, OUT_P and OUT_N are marked as analog, and VDD and VSS
as power and ground. Every generated device cell in the GDS carries the prefix `soarelle_`, so the
macro's cell names do not collide with those of other blocks drawn with the kit's generators.

We estimate the strap resistance from each leaf's trunks to the pin or to the array, by counting
squares and cuts in the GDS, at 0.94 Ω for DRIVE, 0.74 Ω for drive_n and 0.77 Ω for SENSE, cut
arrays included. The sign-off runs neither antenna nor density rules on the macro.

`signoff run signoff/macro.toml` extracts the whole macro flat with capacitance and its top-level
wiring. It finds no DRC violation in the KLayout deck or in Magic's full rules, LVS matches every
schematic in `cells/`, and the LEF check passes. The planted fault, the SENSE pin placed on the
DRIVE strap, is caught by LVS. The transimpedance at 10 MHz of the whole extracted macro agrees
with that of the folded leaves in `signoff/soarelle.toml` to within 1 Ω (both from the clean-clone
CI run of commit 9d492b8, with the wide sensor straps).

| Corner | Macro, extracted whole | Leaves extracted and folded | Unit |
|---|---|---|---|
| tt | 2020.5 | 2020.1 | Ω |
| ss_cold | 2238.9 | 2239.4 | Ω |
| ss_hot | 2313.6 | 2313.6 | Ω |
| ff_cold | 1712.2 | 1711.1 | Ω |
| ff_hot | 1744.7 | 1743.7 | Ω |

![Assembled macro](macro_layout.png)

## Plots

![Transimpedance at tt](tz_tt.png)

![Input impedance at tt](zin_tt.png)

![Input-referred noise at tt](noise_tt.png)

![Cancellation against code at tt](cancel_tt.png)

![Wake-up at tt](wake_tt.png)

![Readout ring-up at tt](readout_tt.png)

![Drawn core](core_layout.png)

![Drawn TIA](tia_layout.png)

![Drawn bias tree](bias_layout.png)

![Drawn driver](driver_layout.png)

The curves are made by `make plots` (`doc/plots.py`) from `signoff sim` runs of the tz, zin,
noise, wake and readout benches at tt, and from `make sweeps` for the cancellation curve (model).
The plots shown were made from commit 94909f9 on 2026-12-24, with all four leaves extracted and
folded, and the cancellation curve again from commit d68a7a5 with the model's new paths (the
other curves came out the same). The leaves' pictures are made by `make layout`.

## Not met

- The noise with the noiseless sensor at 300 Ω at resonance misses the project's own limit of
  22 pA/√Hz at tt (25.0), ss_hot (26.7), ff_cold (22.3) and ff_hot (29.6). Three attempts, in the
  conveyor's bias lines and in the driver's, each broke a wake-up row. A fourth, the filtered
  driver on the short boost copies, keeps the wake rows and reads 25.1 pA/√Hz at ff_hot, but it
  is not in this macro yet, because the assembly must be redrawn around the larger driver (design
  notes).
- The DC current in the 300 Ω stand-in misses the project's own limit of 35 µA at two crossings
  of the specification's ranges, 40.4 µA at ss, −40 °C with the passives low and 44.7 µA at ff,
  85 °C with the passives high (wake bench, `signoff sim` with the crossings configuration, all
  four leaves extracted and folded, commit 41138a2). It is met at the five corners. The
  regulation amplifier at A has a DC gain of about 10, and a higher gain or an offset servo is
  the fix.
- The driver's output impedance misses the project's own limit of 30 Ω at ff_hot (32.9 Ω), at
  ff, 85 °C and 1.62 V (34.2 Ω) and at ff, 85 °C with the passives high (31.4 Ω), with all four
  leaves extracted and folded (zout bench, `signoff sim` at the five corners and with the
  crossings configuration, commit c769b01). No row of the specification sets this impedance, and
  the transimpedance, readout, wake-up and cancellation rows that it bears on are met.
- The dummy input B picks up drive_n and the set bits' bottom plates through the core's wiring,
  43 fF at code 0 and up to about 146 fF at code 63 (model bench fits, CI run of commit d68a7a5).
  The conveyor subtracts B's current, so the span loses 1 to 3 LSB at its top, and at the fast
  corners it ends at 5.62 pF. A B route shielded from drive_n and the bottom plates in the core
  is the fix.
- The noise stretch row is missed and gates nothing: noise reads 9.62 pA/√Hz at ff_hot against
  the 5 pA/√Hz stretch. The cancellation stretch (40 dB) is met at every corner.
- At the capacitance corners part of the C0 range lies outside the array's span. The trim fails
  there, so the specification's cancellation is missed for those sensors (see Array span).
