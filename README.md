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

## Results

Every figure below comes from one clean-clone run of `.ci/run` (commit 55aed92 on 2026-12-24,
20 minutes and 135 core-minutes on 8 cores), which runs `signoff run` on each configuration in
`signoff/`. In the whole macro (`signoff/soarelle.toml`) the core, the TIA and the bias tree are
simulated from their extracted layouts and the driver from its schematic with estimated wire
loads, which signoff labels "schematic"; model and trim_range are the model's. The last three
rows are the drawn leaves alone, on their extracted layouts. The worst corner is the one with the least margin; a negative margin is a missed
row. The table is made by `python3 doc/results.py signoff/soarelle.toml signoff/core.toml
signoff/blocks.toml` from that run's `build/signoff/`.

| Row | Limit | Worst corner | Figure | Margin | Netlist |
|---|---|---|---|---|---|
| cancel | ≥ 30 dB | ss_hot | 39.18 dB | 9.18 dB | schematic |
| cancel_mismatch | ≥ 30 dB | tt sample 4 | 42.69 dB | 12.7 dB | schematic |
| cancel_stretch | ≥ 40 dB, stretch | ss_hot | 39.18 dB | -0.817 dB | schematic |
| pretrim | printed | tt | 35.92 dB |  | schematic |
| pretrim_mismatch | printed | tt sample 23 | 36.08 dB |  | schematic |
| zin | ≤ 60 ohm | ff_hot | 41.67 ohm | 18.3 ohm | schematic |
| tz | ≥ 1600 and ≤ 2400 ohm | ss_hot | 2313 ohm | 87.1 ohm | schematic |
| noise | ≤ 10 pA/rtHz | ff_hot | 9.57 pA/rtHz | 0.43 pA/rtHz | schematic |
| noise_stretch | ≤ 5 pA/rtHz, stretch | ff_hot | 9.57 pA/rtHz | -4.57 pA/rtHz | schematic |
| wake_cm | ≤ 2 us | ss_cold | 1.253 us | 0.747 us | schematic |
| wake_amp | ≤ 2 us | ff_cold | 1.858 us | 0.142 us | schematic |
| pd | ≤ 1 uA | ff_hot | 0.08302 uA | 0.917 uA | schematic |
| power | ≤ 12 mW | tt | 8.545 mW | 3.45 mW | schematic |
| function | ≥ 1600 and ≤ 2400 ohm | ss_hot | 2306 ohm | 94.1 ohm | schematic |
| function_tt | ≥ 1600 and ≤ 2400 ohm | tt rm=300 | 2011 ohm | 389 ohm | schematic |
| stab_tia | ≥ 45 deg | ff_hot | 62.07 deg | 17.1 deg | schematic |
| stab_cmfb | ≥ 45 deg | ff_cold | 51.48 deg | 6.48 deg | schematic |
| stab_rgc | ≥ 45 deg | ss_hot | 62.35 deg | 17.4 deg | schematic |
| stab_drv | ≥ 45 deg | ff_hot | 48.87 deg | 3.87 deg | schematic |
| startup | ≤ 2 us | ss_cold ramp=1u | 1.985 us | 0.015 us | schematic |
| model | ≥ -0.5 and ≤ 0.5 dB | ss_hot | 0.03756 dB | 0.462 dB | model |
| trim_range | ≥ 30 dB | tt | 36.85 dB | 6.85 dB | model |
| cancel_exc_n_low | ≥ 30 dB | tt amp_n=49.5m | 46.3 dB | 16.3 dB | schematic |
| noise_in_300 | ≤ 22 pA/rtHz | ff_hot | 28.43 pA/rtHz | -6.43 pA/rtHz | schematic |
| swing_b | ≤ 2 % | ff_hot | 1.252 % | 0.748 % | schematic |
| classab_peak | ≥ 1.1 ratio | ff_hot | 1.195 ratio | 0.095 ratio | schematic |
| classab_gain | ≤ 1 % | ff_hot | 0.8025 % | 0.197 % | schematic |
| driver_idle_p | ≥ 250 and ≤ 280 uA | ff_hot | 273.4 uA | 6.61 uA | schematic |
| driver_idle_n | ≥ 250 and ≤ 280 uA | ff_hot | 273.4 uA | 6.61 uA | schematic |
| zout | ≤ 30 ohm | ss_cold | 25.05 ohm | 4.95 ohm | schematic |
| idc | ≤ 35 uA | ss_cold | 31.68 uA | 3.32 uA | schematic |
| idc_mismatch | ≤ 70 uA | tt sample 1 | 21.99 uA | 48 uA | schematic |
| out_cm | ≤ 10 mV | ff_cold | 3.871 mV | 6.13 mV | schematic |
| wake_phase_cm | ≤ 2 us | ss_cold t_en=1.025u | 1.288 us | 0.712 us | schematic |
| wake_phase_amp | ≤ 2 us | ss_cold t_en=1.025u | 1.795 us | 0.205 us | schematic |
| idc_phase | ≤ 35 uA | ss_cold t_en=1.075u | 31.68 uA | 3.32 uA | schematic |
| zin_core | ≤ 60 ohm | ff_hot | 37.33 ohm | 22.7 ohm | extracted |
| tia_tz | ≥ 1720 and ≤ 2580 ohm | ff_cold | 1736 ohm | 16.1 ohm | extracted |
| bias_currents | ≤ 3 % | ss_cold | 1.159 % | 1.84 % | extracted |

`signoff/blocks.toml` and `signoff/core.toml` end in SIGNOFF PASS and `signoff/soarelle.toml` in
SIGNOFF OPEN. Every row of the specification is met at every corner, and the stretch rows are
printed. The one open row is the project's own `noise_in_300`, the noise with the noiseless sensor
in place at 300 Ω, which reads 28.4 pA/√Hz at ff_hot against 22; its three attempts are in
`doc/design_notes.md`. The driver is not drawn yet, and `signoff/pending` lists it with the
assembled macro and the DC current at two crossings. The four planted faults are caught: the
divider switch in the drawn bias tree by pd, the MSB switch on bit 4's select by trim_range, the
core's dummy ring on A and the bias tree's TIA mirror unit on ib_cnv by LVS. Start-up after a 1 µs ramp at
ss_cold has 15 ns of margin since the bias tree is extracted (design notes). The datasheet
(`doc/datasheet.md`) gives each figure with its minimum, typical and maximum.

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
| Bias tree, enable buffers, wake-up boost, VOCM divider (drawn, `layout/soarelle_bias.tcl`) | `cells/soarelle_bias.spice` |
| Driver: AC-coupled class-AB flipped-voltage followers for P and N, VQ reference, gate-line servo and replica, precharge timer | `cells/soarelle_driver.spice` |
| Compensation array, its switch drivers and the B dummy | `cells/soarelle_array.spice` |
| Regulated-cascode conveyor with the input common-mode loop | `cells/soarelle_conveyor.spice` |
| Drawn core: array and conveyor (`layout/soarelle_core.tcl`) | `cells/soarelle_core.spice` |
| Folded-cascode TIA, Rf of 2.2 kΩ in res_high_po, two-stage continuous CMFB (drawn, `layout/soarelle_tia.tcl`) | `cells/soarelle_tia.spice` |
| Top level, with every loop closed through a port pair | `cells/soarelle.spice` |

## Plots

![Transimpedance at tt](doc/tz_tt.png)

![Input impedance at tt](doc/zin_tt.png)

![Input-referred noise at tt](doc/noise_tt.png)

![Wake-up at tt](doc/wake_tt.png)

![Readout ring-up at tt](doc/readout_tt.png)

![Cancellation against code at tt](doc/cancel_tt.png)

The plots are generated by `make plots` (`doc/plots.py`) from `signoff sim` runs of the tz, zin,
noise, wake and readout benches at tt, and the cancellation curve from `make sweeps` (model). The
plots shown were made before the TIA and the bias tree were drawn, with only the core extracted
and Rf at 3.45 µm in place of 3.51, and were not remade for this run. The transimpedance is shown from 1 to 30 MHz, the input impedance at SENSE
from 1 to 12 MHz with C0 in place, and the input-referred noise with the sensor removed. The
wake-up plot shows EN, the output common mode and the differential output with the motional
branch as 300 Ω. The readout plot shows the envelopes of the output and the motional current of
the full sensor model as they ring up at resonance, and its figure is fitted over the shaded 20
to 25 µs.

## Layout

All four leaves are drawn in Magic from the kit's device generators, with the row and channel
procedures of `layout/draw.tcl`, and pass DRC and LVS. The macro simulates the core, the TIA and
the bias tree from their layouts and still simulates the driver's schematic, because with the
driver extracted the model bench's trim search fails (`signoff/pending`, design notes).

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
driver alone) and `signoff/soarelle.toml` (the whole macro on the extracted leaves), and `.ci/run` calls
it and prints its own CPU time against a budget of 160 core-minutes.

`make layout` draws every leaf in Magic (`build/layout/`) and remakes its picture with
`$PYTHON_EXE`, which has the klayout module; `make gds` draws them alone. `make plots` remakes the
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
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `layout/` | Magic scripts of the drawn leaves, their shared procedures and the picture generator |
| `tests/` | unit tests of the measurement and trim code, own cases and planted faults |
| `doc/` | datasheet, model sweeps, design review table, design notes and plots |
