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
                             dummy, a copy of A's load ─────────────► B └───────────┘
 IBIAS 10 µA ─► bias tree ─► 10 µA to each block     EN ─► enable buffers, power-down, wake-up boost
 TRIM[5:0] ─► array switch drivers                    VOCM = VDD/2 ─► CMFB and input CM loop
```

## Results

Every figure below comes from one clean-clone run of `.ci/run` (commit 9d492b8 on 2026-12-24,
12 minutes and 40.8 core-minutes on 8 cores), which runs `signoff run` on each configuration in
`signoff/`. In the whole macro (`signoff/soarelle.toml`) all four leaves are simulated from their
extracted layouts with capacitance, each device's fingers folded into one device by `make folded`
("extracted, folded"). The rows marked model are the model's, or the model's trim against the
transistors'. zin_core to bias_currents are the drawn leaves alone, on Magic's extractions, and
macro_tz is the assembled macro extracted whole. The worst corner is the one with the least
margin; a negative margin is a missed row. The table is made by `python3 doc/results.py
signoff/soarelle.toml signoff/core.toml signoff/blocks.toml signoff/macro.toml` from that run's
`build/signoff/`. The zout row alone comes from the zout bench at the five corners on commit
c769b01 (`signoff sim signoff/soarelle.toml zout`), which gave the driver's followers nodes of
their own.

| Row | Limit | Worst corner | Figure | Margin | Netlist |
|---|---|---|---|---|---|
| cancel | ≥ 30 dB | tt | 42.76 dB | 12.8 dB | extracted, folded |
| cancel_mismatch | ≥ 30 dB | tt sample 10 | 42.24 dB | 12.2 dB | extracted, folded |
| cancel_stretch | ≥ 40 dB, stretch | tt | 42.76 dB | 2.76 dB | extracted, folded |
| pretrim | printed | tt | 36.03 dB |  | extracted, folded |
| pretrim_mismatch | printed | tt sample 30 | 36.25 dB |  | extracted, folded |
| zin | ≤ 60 ohm | ff_hot | 41.64 ohm | 18.4 ohm | extracted, folded |
| tz | ≥ 1600 and ≤ 2400 ohm | ss_hot | 2314 ohm | 86.4 ohm | extracted, folded |
| noise | ≤ 10 pA/rtHz | ff_hot | 9.621 pA/rtHz | 0.379 pA/rtHz | extracted, folded |
| noise_stretch | ≤ 5 pA/rtHz, stretch | ff_hot | 9.621 pA/rtHz | -4.62 pA/rtHz | extracted, folded |
| wake_cm | ≤ 2 us | ss_cold | 1.041 us | 0.959 us | extracted, folded |
| wake_amp | ≤ 2 us | ss_hot | 1.564 us | 0.436 us | extracted, folded |
| pd | ≤ 1 uA | ff_hot | 0.0951 uA | 0.905 uA | extracted, folded |
| power | ≤ 12 mW | tt | 8.545 mW | 3.45 mW | extracted, folded |
| function | ≥ 1600 and ≤ 2400 ohm | ss_hot | 2308 ohm | 92.2 ohm | extracted, folded |
| function_tt | ≥ 1600 and ≤ 2400 ohm | tt rm=300 | 2008 ohm | 392 ohm | extracted, folded |
| stab_tia | ≥ 45 deg | ff_hot | 61.48 deg | 16.5 deg | extracted, folded |
| stab_cmfb | ≥ 45 deg | ff_cold | 51.61 deg | 6.61 deg | extracted, folded |
| stab_rgc | ≥ 45 deg | ss_hot | 61.9 deg | 16.9 deg | extracted, folded |
| stab_drv | ≥ 45 deg | ff_hot | 46.14 deg | 1.14 deg | extracted, folded |
| startup | ≤ 2 us | ss_cold ramp=1u | 1.622 us | 0.378 us | extracted, folded |
| model | ≥ -0.5 and ≤ 0.5 dB | ss_hot | 0.03671 dB | 0.463 dB | model |
| trim_range | ≥ 30 dB | tt | 42.28 dB | 12.3 dB | model |
| model_code | ≤ 0 codes | tt | 0 codes | 0 codes | model |
| model_cancel | ≤ 3 dB | ff_hot | 1.519 dB | 1.48 dB | model |
| cancel_best_code | ≥ 42 dB | tt | 42.76 dB | 0.758 dB | extracted, folded |
| cancel_exc_n_low | ≥ 30 dB | tt amp_n=49.5m | 45.17 dB | 15.2 dB | extracted, folded |
| noise_in_300 | ≤ 22 pA/rtHz | ff_hot | 29.58 pA/rtHz | -7.58 pA/rtHz | extracted, folded |
| swing_b | ≤ 2 % | ff_hot | 1.3 % | 0.7 % | extracted, folded |
| classab_peak | ≥ 1.1 ratio | ff_hot | 1.17 ratio | 0.0699 ratio | extracted, folded |
| classab_gain | ≤ 1 % | ff_hot | 0.8845 % | 0.115 % | extracted, folded |
| driver_idle_p | ≥ 250 and ≤ 280 uA | ss_hot | 272.2 uA | 7.78 uA | extracted, folded |
| driver_idle_n | ≥ 250 and ≤ 280 uA | ss_hot | 272.2 uA | 7.78 uA | extracted, folded |
| zout | ≤ 30 ohm | ff_hot | 32.93 ohm | -2.93 ohm | extracted, folded |
| idc | ≤ 35 uA | ss_cold | 31.34 uA | 3.66 uA | extracted, folded |
| idc_mismatch | ≤ 70 uA | tt sample 6 | 24.14 uA | 45.9 uA | extracted, folded |
| out_cm | ≤ 10 mV | ff_cold | 3.838 mV | 6.16 mV | extracted, folded |
| wake_phase_cm | ≤ 2 us | ss_cold t_en=1.05u | 1.059 us | 0.941 us | extracted, folded |
| wake_phase_amp | ≤ 2 us | ss_hot t_en=1.05u | 1.614 us | 0.386 us | extracted, folded |
| idc_phase | ≤ 35 uA | ss_cold t_en=1.075u | 31.34 uA | 3.66 uA | extracted, folded |
| zin_core | ≤ 60 ohm | ff_hot | 37.33 ohm | 22.7 ohm | extracted |
| driver_match_gain | ≤ 0.3 % | tt sample 1 | 0.03077 % | 0.269 % | extracted |
| driver_match_phase | ≤ 0.2 deg | tt sample 10 | 0.06025 deg | 0.14 deg | extracted |
| tia_tz | ≥ 1720 and ≤ 2580 ohm | ff_cold | 1736 ohm | 16.1 ohm | extracted |
| bias_currents | ≤ 3 % | ss_cold | 1.159 % | 1.84 % | extracted |
| macro_tz | ≥ 1600 and ≤ 2400 ohm | ss_hot | 2314 ohm | 86.4 ohm | extracted |

`signoff/blocks.toml`, `signoff/core.toml` and `signoff/macro.toml` end in SIGNOFF PASS and
`signoff/soarelle.toml` in SIGNOFF OPEN. Every row of the specification is met at every corner
with C0 at 5 pF. At the capacitance corners part of the C0 range lies outside the array's span,
where the trim fails (datasheet, Array span). The stretch rows are printed. Two of the project's
own rows are open. `noise_in_300`, the noise with the noiseless sensor in place at 300 Ω, reads
29.6 pA/√Hz at ff_hot against 22, and its four attempts are in `doc/design_notes.md` (the
fourth, not yet in the macro, reads 25.1). `zout`, the driver's output impedance, reads 32.9 Ω at
ff_hot against 30. `signoff/pending` lists both, the trim's failures outside the span, and the DC
current at the crossings of the specification's ranges. The six planted
faults are caught: the divider switch on enable in the bias tree by pd, the MSB switches on bit
4's select by trim_range (both patch the schematic and the drawing alike), and by LVS the core's
dummy ring on A, the bias tree's TIA mirror unit on ib_cnv, a driver coupling unit on the N gate
and the macro's SENSE pin on the DRIVE strap. The datasheet (`doc/datasheet.md`) gives each
figure with its minimum, typical and maximum.

## Plots

![Transimpedance at tt](doc/tz_tt.png)

![Input impedance at tt](doc/zin_tt.png)

![Input-referred noise at tt](doc/noise_tt.png)

![Wake-up at tt](doc/wake_tt.png)

![Readout ring-up at tt](doc/readout_tt.png)

![Cancellation against code at tt](doc/cancel_tt.png)

The plots are generated by `make plots` (`doc/plots.py`) from `signoff sim` runs of the tz, zin,
noise, wake and readout benches at tt, and the cancellation curve from `make sweeps` (model). The
plots shown were made from commit 94909f9 on 2026-12-24, with all four leaves extracted and
folded, and the cancellation curve again from commit d68a7a5 with the model's new paths (the
other curves came out the same). The transimpedance is shown from 1 to 30 MHz, the input impedance at SENSE
from 1 to 12 MHz with C0 in place, and the input-referred noise with the sensor removed. The
wake-up plot shows EN, the output common mode and the differential output with the motional
branch as 300 Ω. The readout plot shows the envelopes of the output and the motional current of
the full sensor model as they ring up at resonance, and its figure is fitted over the shaded 7 to
12 µs.

## Layout

All four leaves are drawn in Magic from the kit's device generators, with the row and channel
procedures of `layout/draw.tcl`, and pass DRC and LVS. The macro simulates all four from their
extracted layouts. `layout/soarelle.tcl` assembles them into the hard macro, 1041.7 × 614.1 µm,
with straight straps on metal4 and metal5, VDD and VSS rings with a metal5 grid over the leaves,
and its sixteen pins on metal4 at the south edge. Magic writes its LEF (`build/layout/soarelle.lef`),
and `signoff/macro.toml` extracts the whole macro flat and matches it to every schematic in
`cells/`. The datasheet's Macro section has the pin table.

| Leaf | Size | Matching |
|---|---|---|
| Core: array, B dummy and conveyor | 558 × 391 µm | array common-centroid in one 25 × 19 grid with a dummy ring, conveyor halves mirrored about its axis |
| TIA | 131 × 182 µm | cross-coupled input quad, interleaved folding sources and cascodes, Rf and Cf pairs between dummies, matched output tracks |
| Bias tree | 127 × 89 µm | mirror outputs interleaved with their diode in one row, end dummies |
| Driver | 451 × 486 µm | P and N followers ABBA in shared rows with end dummies, coupling capacitors in one half-unit checkerboard, mirrored resistors and track order |

![Drawn core](doc/core_layout.png)

![Drawn TIA](doc/tia_layout.png)

![Drawn bias tree](doc/bias_layout.png)

![Drawn driver](doc/driver_layout.png)

![Assembled macro](doc/macro_layout.png)

The pictures are made by `make layout` (`layout/picture.py`).

## Use

Soarelle needs ngspice 45, Magic, Verilator 5 with a C++ compiler, the SKY130A PDK under
`$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the sign-off command installed on the
project's machines. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.

```
make          # draws the leaves, builds the model, runs every bench once at typical
make test     # unit tests, then signoff run on each configuration in signoff/, then the pending list
```

`make` prints every figure and its row. It fails when a bench gives no figure, and goes on past a
missed row, because `make test` is the gate. `make test` runs `signoff run` on
`signoff/core.toml` (the drawn core alone), `signoff/blocks.toml` (the drawn TIA, bias tree and
driver alone), `signoff/macro.toml` (the assembled macro, extracted whole, with its LEF) and
`signoff/soarelle.toml` (the whole circuit on the extracted leaves), and `.ci/run` calls
it and prints its own CPU time against a budget of 160 core-minutes.

`make layout` draws every leaf and the assembled macro in Magic (`build/layout/`, with the
macro's LEF) and remakes their pictures with `$PYTHON_EXE`, which has the klayout module; `make
gds` draws them alone. `make folded` extracts
each leaf with `signoff extract` from the configuration that signs it off alone, and folds each
device's fingers into one device (`layout/fold.py`), which gives the netlists that
`signoff/soarelle.toml` simulates. `make plots` remakes the
plots above and needs matplotlib; it runs the model sweeps first for the cancellation curve.
`make trim CORNER=ss_cold` runs the production trim search and the cancellation it leaves at one
corner, and `make trim MODEL=1 CORNER=ss_cold` runs the same search on the model with the
parameters that the model bench fits there. `make model` builds the real-number model
(`model/soarelle_model.sv`) with Verilator, and `make sweeps` runs the model bench at every corner
and the tuning-range sweeps on the model into `doc/sweeps.md`. The search is in `trim/` and its
measurement code in `meas/`. A bench runs at the crossings of the specification's ranges with
`signoff sim signoff/crossings/soarelle_crossings.toml BENCH --corner NAME --samples 0`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `benches/` | ngspice testbenches, one a figure group, with the sensor model and the common frame |
| `meas/` | waveform measurements run after the benches |
| `trim/` | production trim search, run as the `cancel` bench |
| `model/` | real-number model, its Verilator harness, the model bench with its block fits, the sweeps |
| `signoff/` | sign-off configurations, locked limits and the pending list; `crossings/` and `studies/` hold configurations that stay out of `make test` |
| `layout/` | Magic scripts of the drawn leaves and the assembled macro, their shared procedures, the picture generator and the finger folding of the extracted netlists |
| `tests/` | unit tests of the measurement and trim code, a check of the benches' node names, own cases and planted faults |
| `doc/` | datasheet, model sweeps, design review table, design notes and plots |
