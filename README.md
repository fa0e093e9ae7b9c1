# Soarelle

Soarelle is a SKY130 hard macro that reads out a resonant acoustic gas sensor. One phase of a
10 MHz excitation drives the sensor, the opposite phase drives a trimmed copy of the sensor's
parallel capacitance C0, and the two currents meet at a low-impedance current conveyor, where the
C0 feedthrough cancels. A fully differential transimpedance amplifier turns the motional current
that is left into a differential voltage for an ADC. The macro powers down between readings and
is back within 2 µs of enable.

```
 EXC_P ─50Ω─►┌──────────┐ DRIVE ───── sensor: C0 ‖ (Rm, Lm, Cm) ─────┐ SENSE (A)
             │ driver   │                                            ▼
 EXC_N ─50Ω─►│ 2 × FVF  │ drive_n ─► array: 3.6 pF + 63 × 46 fF ──► A ┌───────────┐ in_p ┌─────┐ OUT_P
             │ + servo  │                                             │ conveyor  │─────►│ TIA │─────►
             └──────────┘                                             │ 2 × RGC   │─────►│ Rf  │─────►
                  │ vq = 20 µA × R_rep, DC level of all four          │ + CM loop │ in_n └─────┘ OUT_N
                  └──────────────────────────────────────────────────►│           │
                             dummy matched to A's load ─────────────► B └───────────┘
 IBIAS 10 µA ─► bias tree ─► 10 µA to each block     EN ─► enable buffers, power-down, wake-up boost
 TRIM[5:0] ─► array switch drivers                    VOCM = VDD/2 ─► CMFB and input CM loop
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | input | 1 active, 0 power-down |
| TRIM0 to TRIM5 | input | compensation code, binary, 30 is the nominal 5 pF |
| EXC_P, EXC_N | input | excitation, 50 mV peak per phase in antiphase at VDD/2, from 50 Ω |
| IBIAS | input | 10 µA into the pin, from a source outside VDD |
| DRIVE | output | sensor's driven terminal |
| SENSE | input | sensor's other terminal, the conveyor's summing input A |
| OUT_P, OUT_N | output | differential output at VDD/2, 1 pF per side |

## Blocks

| Block | File |
|---|---|
| Bias tree, enable buffers, wake-up boost, VOCM divider | `cells/soarelle_bias.spice` |
| Driver: AC-coupled class-AB flipped-voltage followers for P and N, VQ reference, gate-line servo and replica, precharge timer | `cells/soarelle_driver.spice` |
| Compensation array, its switch drivers and the B dummy | `cells/soarelle_array.spice` |
| Regulated-cascode conveyor with the input common-mode loop | `cells/soarelle_conveyor.spice` |
| Drawn core: array and conveyor (`layout/soarelle_core.tcl`) | `cells/soarelle_core.spice` |
| Folded-cascode TIA, Rf of 2.15 kΩ in res_high_po, two-stage continuous CMFB | `cells/soarelle_tia.spice` |
| Top level, with every loop closed through a port pair | `cells/soarelle.spice` |

## Results

Every figure below comes from one run of `signoff run signoff/soarelle.toml` (the run that
`make test` and CI make) on the schematic: transistors with junction areas and estimated wire
loads, no layout extracted. The typical corner is tt, 1.8 V, 27 °C. The worst case is over tt,
ss_cold, ss_hot, ff_cold and ff_hot as `signoff/soarelle.limits.toml` defines them.

| Row | Limit | tt | Worst over corners | Status |
|---|---|---|---|---|
| function_tt, readout at resonance (Rm 300 Ω, 1 kΩ) | 1.6 to 2.4 kΩ | 1905 Ω | tt only | met |
| function, wake bench with 300 Ω | 1.6 to 2.4 kΩ | 1884 Ω | 1473 Ω at ff_hot | pending |
| cancel, after the trim search | ≥ 30 dB | 46.7 dB (code 30) | 43.2 dB at ff_hot | met |
| cancel_mismatch, 10 samples at tt | ≥ 30 dB | 46.1 dB least | | met |
| pretrim, code 30 (printed) | | 46.7 dB | 16.4 dB at ss_hot | printed |
| pretrim_mismatch, 30 samples (printed) | | 45.6 dB least | | printed |
| zin | ≤ 60 Ω | 21.6 Ω | 105.7 Ω at ff_hot | pending |
| tz | 1.6 to 2.4 kΩ | 1906 Ω | 1553 Ω at ff_hot | pending |
| noise | ≤ 10 pA/√Hz | 9.82 pA/√Hz | 12.6 pA/√Hz at ff_hot | pending |
| wake_cm | ≤ 2 µs | 0.61 µs | 0.69 µs at ss_cold | met |
| wake_amp | ≤ 2 µs | 1.01 µs | 1.02 µs at ss_cold | met |
| pd | ≤ 1 µA | 0.3 nA | 27 nA at ff_hot | met |
| power | ≤ 12 mW | 5.95 mW | tt only | met |
| stab_tia | ≥ 45° | 61.8° | 54.3° at ff_cold | met |
| stab_cmfb | ≥ 45° | 66.9° | 59.9° at ff_hot | met |
| stab_rgc | ≥ 45° | 75.7° | 67.3° at ff_cold | met |
| stab_drv | ≥ 45° | 67.0° | 65.0° at ff_cold | met |
| startup, 1 µs and 100 µs ramps | ≤ 2 µs | 0.47 µs | 0.56 µs at ss_cold | met |
| swing_b (own row), compression at 167 µA on 70 µA DC | ≤ 2 % | 0.80 % | 20.4 % at ss_cold | pending |
| model, trim_range | | | | not built |

The noise bench also prints each block's share at tt: conveyor 7.6, TIA 5.1, driver 3.2, bias
1.3 and array 0.1 pA/√Hz. With the noiseless sensor in place it reads 10.6 pA/√Hz at 300 Ω and
10.9 pA/√Hz at 1 kΩ, because the driver's noise on DRIVE reaches SENSE through the motional
branch. The wake bench prints 19 µA of DC in the 300 Ω stand-in and 32 mV of input common-mode
excursion at the TIA at tt. stab_rgc reads 180° at ff_hot only because the regulation loop of
input A is out of range there (see `zin` in the pending list), so its gain never reaches 1.

What is not met or not built stands in `signoff/pending`, with its figure and reason.

![Wake-up at tt](doc/wake_tt.png)

![Readout ring-up at tt](doc/readout_tt.png)

Both plots are generated by `make plots` (`doc/plots.py`) from `signoff sim` runs of the wake and
readout benches at tt on the schematic. The wake-up plot shows EN, the output common mode and the
differential output with the motional branch as 300 ohm. The readout plot shows the output and the
motional current of the full sensor model as they ring up at resonance. The readout figure is
fitted over the shaded 20 to 25 µs.

## Use

Soarelle needs ngspice 45, the SKY130A PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest,
and `signoff`, the sign-off command installed on the project's machines. Only a `signoff run`
whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the run ends
in SIGNOFF OPEN at best.

```
make          # every bench once at typical, without mismatch samples, printing its figures
make test     # unit tests, then signoff run on each configuration in signoff/, then the pending list
```

`make plots` remakes the two plots above and needs matplotlib. `make layout` draws the core in
Magic (`build/layout/soarelle_core.gds`) and remakes its picture with `$PYTHON_EXE`, which has the
klayout module; `make gds` draws it alone, as `make test` does. `make trim CORNER=ss_cold` runs the
production trim search and the cancellation it leaves at one corner. The search is in `trim/` and
its measurement code in `meas/`. A bench runs at the crossings of the specification's ranges with
`signoff sim signoff/crossings/soarelle_crossings.toml BENCH --corner NAME --samples 0`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `benches/` | ngspice testbenches, one a figure group, with the sensor model and the common frame |
| `meas/` | waveform measurements run after the benches |
| `trim/` | production trim search, run as the `cancel` bench |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `layout/` | Magic script of the drawn core and its picture generator |
| `tests/` | unit tests of the measurement and trim code, own cases and planted faults |
| `doc/` | design review table, design notes and plots |
