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

Every figure below comes from one run of `make test` in a clean clone (`signoff run` on
`signoff/core.toml` and `signoff/soarelle.toml`, 28 minutes on 8 cores). The macro is simulated
with the core (array, dummy and conveyor) extracted from its layout with capacitance, and the bias
tree, driver and TIA as schematics with junction areas and estimated wire loads. signoff labels such
a mixed run "on the schematic". The typical corner is tt, 1.8 V, 27 °C, and the worst case is over
tt, ss_cold, ss_hot, ff_cold and ff_hot as `signoff/soarelle.limits.toml` defines them.

| Row | Limit | tt | Worst over corners | Status |
|---|---|---|---|---|
| cancel, after the trim search (extracted core) | ≥ 30 dB | 43.1 dB | 39.2 dB at ss_hot | met |
| cancel_mismatch, 10 samples at tt | ≥ 30 dB | 42.6 dB least | | met |
| pretrim, code 30 (printed) | | 27.5 dB | 13.9 dB at ss_hot | printed |
| pretrim_mismatch, 30 samples (printed) | | 27.4 dB least | | printed |
| zin (extracted core) | ≤ 60 Ω | 30.5 Ω | 43.2 Ω at ff_hot | met |
| tz | 1.6 to 2.4 kΩ | 1988 Ω | 1680 Ω at ff_cold, 2279 Ω at ss_hot | met |
| noise | ≤ 10 pA/√Hz | 8.03 pA/√Hz | 9.55 pA/√Hz at ff_hot | met |
| wake_cm | ≤ 2 µs | 0.77 µs | 1.13 µs at ss_cold | met |
| wake_amp | ≤ 2 µs | 1.56 µs | 1.56 µs at tt | met |
| pd | ≤ 1 µA | 0.013 µA | 0.079 µA at ff_hot | met |
| power | ≤ 12 mW | 8.40 mW | tt only | met |
| function, wake bench with 300 Ω | 1.6 to 2.4 kΩ | 1989 Ω | 1681 Ω at ff_cold | met |
| function_tt, readout at resonance (Rm 300 Ω, 1 kΩ) | 1.6 to 2.4 kΩ | 1995 Ω | tt only | met |
| stab_tia | ≥ 45° | 65.8° | 64.0° at ff_hot | met |
| stab_cmfb | ≥ 45° | 62.4° | 51.6° at ff_cold | met |
| stab_rgc | ≥ 45° | 75.5° | 70.3° at ss_hot | met |
| stab_drv, servo included | ≥ 45° | 52.9° | 49.5° at ff_hot | met |
| startup, 1 µs and 100 µs ramps | ≤ 2 µs | 0.60 µs | 1.24 µs at ss_cold | met |
| model, trim_range | | | | not built |

Own rows:

| Row | Limit | tt | Worst over corners | Status |
|---|---|---|---|---|
| swing_b, compression at 167 µA on 70 µA of DC | ≤ 2 % | 1.12 % | 1.42 % at ff_cold | met |
| classab_peak, peak over quiescent current | ≥ 1.1 | 1.34 | 1.155 at ff_hot | met |
| classab_gain, gain change at that peak | ≤ 1 % | 0.48 % | 0.95 % at ff_hot | met |
| zout, driver output impedance 10 to 13 MHz | ≤ 30 Ω | 10.9 Ω | 22.5 Ω at ss_cold | met |
| idc, DC current in the 300 Ω stand-in | ≤ 35 µA | 9.9 µA | 36.9 µA at ff_hot | pending |
| idc_mismatch, 10 samples at tt | ≤ 70 µA | 23.6 µA worst | | met |
| out_cm, output common mode from VDD/2 | ≤ 10 mV | 3.5 mV | 3.8 mV at ff_cold | met |
| wake_phase_cm, wake_phase_amp, idc_phase (EN 25, 50, 75 ns late, ss corners) | 2 µs, 2 µs, 35 µA | | 1.13 µs, 1.61 µs, 31.6 µA | met |

The drawn core alone (`signoff run signoff/core.toml`) passes with no DRC violation, an LVS match
of 597 devices and 23 ports, and zin_core from 18.9 Ω to 39.2 Ω (ff_hot) on its extraction. The
planted layout fault (dummy ring on A) is caught by LVS, and the planted divider-switch fault by pd.
The crossings of the specification's ranges are in `doc/design_notes.md`.

The noise bench also prints each block's share. At ff_hot the core gives 7.5, the TIA 5.5, the
driver 1.8 and the bias 1.2 pA/√Hz. With the noiseless sensor in place at its series resonance
it reads 28.3 pA/√Hz at 300 Ω and 14.1 pA/√Hz at 1 kΩ at ff_hot, led by the bias reference's noise
on DRIVE (design notes). What is not met or not built stands in `signoff/pending`, with its figure
and reason.

![Transimpedance at tt](doc/tz_tt.png)

![Input impedance at tt](doc/zin_tt.png)

![Input-referred noise at tt](doc/noise_tt.png)

![Wake-up at tt](doc/wake_tt.png)

![Readout ring-up at tt](doc/readout_tt.png)

The plots are generated by `make plots` (`doc/plots.py`) from `signoff sim` runs of the tz, zin,
noise, wake and readout benches at tt, with the extracted core. The frequency curves are written
by the tz, zin and noise decks alongside the figures in the table. The transimpedance is shown in magnitude and phase from 1 to 30 MHz, the
input impedance at SENSE from 1 to 12 MHz with C0 in place, and the input-referred noise from 1
to 30 MHz with the sensor removed. The wake-up plot shows EN, the output common mode and the
differential output with the motional branch as 300 ohm. The readout plot shows the envelopes of
the output and the motional current of the full sensor model as they ring up at resonance. The
readout figure is fitted over the shaded 20 to 25 µs.

![Drawn core](doc/core_layout.png)

The core is 558 × 391 µm. The array of 4.65 µm MIM units is placed common-centroid in one grid of
25 × 19 with a ring of dummy units, and the device rows of conveyor halves A and B sit above and
below the array's axis. The picture is made by `make layout` (`layout/picture.py`).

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
