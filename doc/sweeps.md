# Model sweeps

These figures come from the real-number model (`model/soarelle_model.sv`), run with the parameter file of each corner. A cancellation is 20·log of the output with only EXC_P driven over the output with both phases driven, at the same code. The trim search is the production sequence of `trim/`, unchanged, with the model in place of the transistor deck.

We ran this on 2026-12-24 14:57 with the command below, and the curves are in `build/sweeps/sweeps.csv`.

```
python3 -m model.sweeps build/sweeps/tt.params build/sweeps/ss_cold.params build/sweeps/ss_hot.params build/sweeps/ff_cold.params build/sweeps/ff_hot.params --corner tt --corner ss_cold --corner ss_hot --corner ff_cold --corner ff_hot --out doc/sweeps.md --csv build/sweeps/sweeps.csv --folder build/sweeps/runs
```

| Corner | Least cancellation after trim (dB) | Failed searches | Failed points in the code sweep |
|---|---|---|---|
| tt | 38.3 | 0 | 0 |
| ss_cold | 38.4 | 8 | 0 |
| ss_hot | 38.3 | 8 | 0 |
| ff_cold | 39.0 | 8 | 0 |
| ff_hot | 39.6 | 12 | 0 |

## Corner tt

Parameter file `build/sweeps/tt.params`.

### Cancellation against code

The motional branch is open, and the tone is 10 MHz.

| Code | C0 3.75 pF (dB) | C0 5.00 pF (dB) | C0 6.25 pF (dB) |
|---|---|---|---|
| 0 | 24.0 | 10.5 | 7.2 |
| 1 | 26.2 | 10.8 | 7.3 |
| 2 | 28.8 | 11.1 | 7.5 |
| 3 | 33.1 | 11.5 | 7.7 |
| 4 | 39.9 | 11.8 | 7.8 |
| 5 | 48.3 | 12.1 | 8.0 |
| 6 | 35.5 | 12.5 | 8.2 |
| 7 | 30.2 | 12.9 | 8.4 |
| 8 | 27.5 | 13.2 | 8.5 |
| 9 | 25.0 | 13.6 | 8.7 |
| 10 | 23.2 | 14.0 | 8.9 |
| 11 | 21.6 | 14.5 | 9.1 |
| 12 | 20.4 | 14.9 | 9.3 |
| 13 | 19.3 | 15.5 | 9.5 |
| 14 | 18.3 | 16.0 | 9.7 |
| 15 | 17.3 | 16.6 | 9.9 |
| 16 | 16.7 | 17.0 | 10.1 |
| 17 | 15.9 | 17.7 | 10.3 |
| 18 | 15.2 | 18.4 | 10.6 |
| 19 | 14.5 | 19.2 | 10.8 |
| 20 | 14.0 | 19.9 | 11.0 |
| 21 | 13.4 | 20.9 | 11.3 |
| 22 | 12.9 | 21.9 | 11.5 |
| 23 | 12.4 | 23.1 | 11.8 |
| 24 | 12.0 | 24.2 | 12.0 |
| 25 | 11.5 | 25.8 | 12.3 |
| 26 | 11.1 | 27.6 | 12.6 |
| 27 | 10.7 | 30.2 | 12.9 |
| 28 | 10.3 | 33.2 | 13.2 |
| 29 | 9.9 | 38.8 | 13.6 |
| 30 | 9.6 | 55.3 | 13.9 |
| 31 | 9.2 | 41.2 | 14.3 |
| 32 | 8.9 | 34.1 | 14.7 |
| 33 | 8.5 | 30.4 | 15.1 |
| 34 | 8.2 | 28.0 | 15.5 |
| 35 | 7.9 | 25.9 | 15.9 |
| 36 | 7.7 | 24.5 | 16.3 |
| 37 | 7.4 | 23.1 | 16.8 |
| 38 | 7.1 | 22.0 | 17.3 |
| 39 | 6.8 | 20.9 | 17.8 |
| 40 | 6.6 | 20.1 | 18.3 |
| 41 | 6.4 | 19.2 | 18.9 |
| 42 | 6.1 | 18.5 | 19.5 |
| 43 | 5.9 | 17.8 | 20.3 |
| 44 | 5.7 | 17.2 | 20.9 |
| 45 | 5.5 | 16.5 | 21.8 |
| 46 | 5.3 | 16.0 | 22.7 |
| 47 | 5.0 | 15.4 | 23.7 |
| 48 | 4.9 | 15.0 | 24.6 |
| 49 | 4.7 | 14.5 | 26.0 |
| 50 | 4.5 | 14.1 | 27.4 |
| 51 | 4.3 | 13.6 | 29.3 |
| 52 | 4.1 | 13.3 | 31.4 |
| 53 | 3.9 | 12.9 | 34.6 |
| 54 | 3.7 | 12.5 | 39.4 |
| 55 | 3.5 | 12.1 | 52.5 |
| 56 | 3.4 | 11.8 | 47.2 |
| 57 | 3.2 | 11.5 | 37.9 |
| 58 | 3.1 | 11.2 | 33.7 |
| 59 | 2.9 | 10.8 | 30.8 |
| 60 | 2.7 | 10.6 | 28.8 |
| 61 | 2.6 | 10.3 | 27.0 |
| 62 | 2.4 | 10.0 | 25.6 |
| 63 | 2.3 | 9.7 | 24.3 |

- At C0 3.75 pF the deepest cancellation is 48.3 dB at code 5.
- At C0 5.00 pF the deepest cancellation is 55.3 dB at code 30.
- At C0 6.25 pF the deepest cancellation is 52.5 dB at code 55.

### Trim search against C0

The search runs at 13 MHz into the full sensor with Rm 300 ohm, Lm 12.7mH and Cm 20fF (f0 9.986 MHz). The cancellation is then measured at the picked code, 10 MHz and the motional branch open, as above.

| C0 (pF) | Code | Cancellation (dB) | Transients |
|---|---|---|---|
| 3.75 | 4 | 39.9 | 8 |
| 4.00 | 9 | 39.9 | 7 |
| 4.25 | 14 | 39.8 | 8 |
| 4.50 | 19 | 39.4 | 7 |
| 4.75 | 25 | 58.5 | 7 |
| 5.00 | 30 | 55.3 | 8 |
| 5.25 | 34 | 40.3 | 8 |
| 5.50 | 39 | 40.9 | 7 |
| 5.75 | 45 | 58.3 | 7 |
| 6.00 | 50 | 51.8 | 8 |
| 6.25 | 55 | 52.5 | 7 |

### Resonance frequency

Lm is set for each f0 with Cm 20 fF, and the same search and check run at every C0. The last columns give the shift from f0 = 10.0 MHz.

| C0 (pF) | Code, f0 9.7 MHz | dB | Code, f0 10.0 MHz | dB | Code, f0 10.3 MHz | dB | Code shift, 9.7 MHz | dB shift | Code shift, 10.3 MHz | dB shift |
|---|---|---|---|---|---|---|---|---|---|---|
| 3.75 | 4 | 39.9 | 4 | 39.9 | 4 | 39.9 | +0 | +0.0 | +0 | +0.0 |
| 4.00 | 9 | 39.9 | 9 | 39.9 | 9 | 39.9 | +0 | +0.0 | +0 | +0.0 |
| 4.25 | 14 | 39.8 | 14 | 39.8 | 14 | 39.8 | +0 | +0.0 | +0 | +0.0 |
| 4.50 | 19 | 39.4 | 19 | 39.4 | 19 | 39.4 | +0 | +0.0 | +0 | +0.0 |
| 4.75 | 25 | 58.5 | 25 | 58.5 | 24 | 38.3 | +0 | +0.0 | -1 | -20.2 |
| 5.00 | 30 | 55.3 | 30 | 55.3 | 30 | 55.3 | +0 | +0.0 | +0 | +0.0 |
| 5.25 | 34 | 40.3 | 34 | 40.3 | 34 | 40.3 | +0 | +0.0 | +0 | +0.0 |
| 5.50 | 40 | 57.1 | 39 | 40.9 | 39 | 40.9 | +1 | +16.2 | +0 | +0.0 |
| 5.75 | 45 | 58.3 | 45 | 58.3 | 45 | 58.3 | +0 | +0.0 | +0 | +0.0 |
| 6.00 | 50 | 51.8 | 50 | 51.8 | 50 | 51.8 | +0 | +0.0 | +0 | +0.0 |
| 6.25 | 55 | 52.5 | 55 | 52.5 | 55 | 52.5 | +0 | +0.0 | +0 | +0.0 |

The least cancellation after trim over C0 and f0 is 38.3 dB, at C0 4.75 pF and f0 10.3 MHz.

## Corner ss_cold

Parameter file `build/sweeps/ss_cold.params`.

### Cancellation against code

The motional branch is open, and the tone is 10 MHz.

| Code | C0 3.75 pF (dB) | C0 5.00 pF (dB) | C0 6.25 pF (dB) |
|---|---|---|---|
| 0 | 21.6 | 14.5 | 9.1 |
| 1 | 20.1 | 15.1 | 9.3 |
| 2 | 18.8 | 15.7 | 9.6 |
| 3 | 17.7 | 16.3 | 9.8 |
| 4 | 16.8 | 16.9 | 10.1 |
| 5 | 15.9 | 17.7 | 10.3 |
| 6 | 15.1 | 18.5 | 10.6 |
| 7 | 14.3 | 19.4 | 10.9 |
| 8 | 13.8 | 20.3 | 11.1 |
| 9 | 13.1 | 21.4 | 11.4 |
| 10 | 12.6 | 22.7 | 11.7 |
| 11 | 12.0 | 24.2 | 12.1 |
| 12 | 11.5 | 25.9 | 12.4 |
| 13 | 11.0 | 28.2 | 12.7 |
| 14 | 10.5 | 31.2 | 13.1 |
| 15 | 10.1 | 36.2 | 13.4 |
| 16 | 9.8 | 43.9 | 13.7 |
| 17 | 9.3 | 44.6 | 14.2 |
| 18 | 9.0 | 35.3 | 14.6 |
| 19 | 8.6 | 30.7 | 15.0 |
| 20 | 8.2 | 28.0 | 15.5 |
| 21 | 7.9 | 25.7 | 16.0 |
| 22 | 7.6 | 24.0 | 16.5 |
| 23 | 7.2 | 22.5 | 17.1 |
| 24 | 7.0 | 21.4 | 17.6 |
| 25 | 6.7 | 20.3 | 18.2 |
| 26 | 6.4 | 19.3 | 18.9 |
| 27 | 6.1 | 18.4 | 19.7 |
| 28 | 5.9 | 17.7 | 20.4 |
| 29 | 5.6 | 16.9 | 21.3 |
| 30 | 5.4 | 16.2 | 22.3 |
| 31 | 5.1 | 15.6 | 23.4 |
| 32 | 4.9 | 15.0 | 24.8 |
| 33 | 4.6 | 14.4 | 26.4 |
| 34 | 4.4 | 13.9 | 28.2 |
| 35 | 4.2 | 13.4 | 30.7 |
| 36 | 4.0 | 13.0 | 33.7 |
| 37 | 3.7 | 12.5 | 39.0 |
| 38 | 3.5 | 12.1 | 50.5 |
| 39 | 3.3 | 11.7 | 41.7 |
| 40 | 3.2 | 11.4 | 36.1 |
| 41 | 3.0 | 11.0 | 31.9 |
| 42 | 2.8 | 10.7 | 29.3 |
| 43 | 2.6 | 10.3 | 27.1 |
| 44 | 2.4 | 10.0 | 25.6 |
| 45 | 2.3 | 9.7 | 24.1 |
| 46 | 2.1 | 9.4 | 23.0 |
| 47 | 1.9 | 9.1 | 21.9 |
| 48 | 1.8 | 8.9 | 21.1 |
| 49 | 1.6 | 8.6 | 20.2 |
| 50 | 1.5 | 8.3 | 19.4 |
| 51 | 1.3 | 8.0 | 18.7 |
| 52 | 1.1 | 7.8 | 18.1 |
| 53 | 1.0 | 7.6 | 17.4 |
| 54 | 0.8 | 7.3 | 16.9 |
| 55 | 0.7 | 7.1 | 16.3 |
| 56 | 0.6 | 6.9 | 15.9 |
| 57 | 0.4 | 6.7 | 15.4 |
| 58 | 0.3 | 6.5 | 14.9 |
| 59 | 0.1 | 6.2 | 14.4 |
| 60 | 0.0 | 6.1 | 14.1 |
| 61 | -0.1 | 5.8 | 13.7 |
| 62 | -0.3 | 5.7 | 13.3 |
| 63 | -0.4 | 5.5 | 12.9 |

- At C0 3.75 pF the deepest cancellation is 21.6 dB at code 0.
- At C0 5.00 pF the deepest cancellation is 44.6 dB at code 17.
- At C0 6.25 pF the deepest cancellation is 50.5 dB at code 38.

### Trim search against C0

The search runs at 13 MHz into the full sensor with Rm 300 ohm, Lm 12.7mH and Cm 20fF (f0 9.986 MHz). The cancellation is then measured at the picked code, 10 MHz and the motional branch open, as above.

| C0 (pF) | Code | Cancellation (dB) | Transients |
|---|---|---|---|
| 3.75 | failed | code 0 is out of range: C0 lies outside the array's span | |
| 4.00 | failed | code 0 is out of range: C0 lies outside the array's span | |
| 4.25 | 3 | 51.1 | 7 |
| 4.50 | 7 | 42.9 | 7 |
| 4.75 | 12 | 59.9 | 8 |
| 5.00 | 16 | 43.9 | 8 |
| 5.25 | 20 | 40.0 | 8 |
| 5.50 | 25 | 49.6 | 7 |
| 5.75 | 29 | 43.6 | 7 |
| 6.00 | 33 | 41.7 | 7 |
| 6.25 | 38 | 50.5 | 8 |

### Resonance frequency

Lm is set for each f0 with Cm 20 fF, and the same search and check run at every C0. The last columns give the shift from f0 = 10.0 MHz.

| C0 (pF) | Code, f0 9.7 MHz | dB | Code, f0 10.0 MHz | dB | Code, f0 10.3 MHz | dB | Code shift, 9.7 MHz | dB shift | Code shift, 10.3 MHz | dB shift |
|---|---|---|---|---|---|---|---|---|---|---|
| 3.75 | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span |  |  |  |  |
| 4.00 | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span |  |  |  |  |
| 4.25 | 3 | 51.1 | 3 | 51.1 | 3 | 51.1 | +0 | +0.0 | +0 | +0.0 |
| 4.50 | 7 | 42.9 | 7 | 42.9 | 7 | 42.9 | +0 | +0.0 | +0 | +0.0 |
| 4.75 | 12 | 59.9 | 12 | 59.9 | 11 | 38.4 | +0 | +0.0 | -1 | -21.5 |
| 5.00 | 16 | 43.9 | 16 | 43.9 | 16 | 43.9 | +0 | +0.0 | +0 | +0.0 |
| 5.25 | 20 | 40.0 | 20 | 40.0 | 20 | 40.0 | +0 | +0.0 | +0 | +0.0 |
| 5.50 | 25 | 49.6 | 25 | 49.6 | 25 | 49.6 | +0 | +0.0 | +0 | +0.0 |
| 5.75 | 29 | 43.6 | 29 | 43.6 | 29 | 43.6 | +0 | +0.0 | +0 | +0.0 |
| 6.00 | 33 | 41.7 | 33 | 41.7 | 33 | 41.7 | +0 | +0.0 | +0 | +0.0 |
| 6.25 | 38 | 50.5 | 38 | 50.5 | 38 | 50.5 | +0 | +0.0 | +0 | +0.0 |

The least cancellation after trim over C0 and f0 is 38.4 dB, at C0 4.75 pF and f0 10.3 MHz.
8 searches failed, and that figure leaves them out:

- C0 3.75 pF, f0 9.986 MHz: code 0 is out of range: C0 lies outside the array's span
- C0 4.00 pF, f0 9.986 MHz: code 0 is out of range: C0 lies outside the array's span
- C0 3.75 pF, f0 9.700 MHz: code 0 is out of range: C0 lies outside the array's span
- C0 4.00 pF, f0 9.700 MHz: code 0 is out of range: C0 lies outside the array's span
- C0 3.75 pF, f0 10.000 MHz: code 0 is out of range: C0 lies outside the array's span
- C0 4.00 pF, f0 10.000 MHz: code 0 is out of range: C0 lies outside the array's span
- C0 3.75 pF, f0 10.300 MHz: code 0 is out of range: C0 lies outside the array's span
- C0 4.00 pF, f0 10.300 MHz: code 0 is out of range: C0 lies outside the array's span

## Corner ss_hot

Parameter file `build/sweeps/ss_hot.params`.

### Cancellation against code

The motional branch is open, and the tone is 10 MHz.

| Code | C0 3.75 pF (dB) | C0 5.00 pF (dB) | C0 6.25 pF (dB) |
|---|---|---|---|
| 0 | 22.1 | 14.3 | 9.0 |
| 1 | 20.5 | 14.9 | 9.3 |
| 2 | 19.2 | 15.5 | 9.5 |
| 3 | 18.1 | 16.1 | 9.7 |
| 4 | 17.1 | 16.7 | 10.0 |
| 5 | 16.2 | 17.4 | 10.2 |
| 6 | 15.4 | 18.2 | 10.5 |
| 7 | 14.6 | 19.1 | 10.8 |
| 8 | 14.0 | 19.9 | 11.0 |
| 9 | 13.3 | 21.0 | 11.3 |
| 10 | 12.8 | 22.1 | 11.6 |
| 11 | 12.2 | 23.6 | 11.9 |
| 12 | 11.7 | 25.1 | 12.2 |
| 13 | 11.2 | 27.2 | 12.6 |
| 14 | 10.7 | 29.8 | 12.9 |
| 15 | 10.3 | 33.8 | 13.3 |
| 16 | 9.9 | 39.2 | 13.6 |
| 17 | 9.5 | 60.0 | 14.0 |
| 18 | 9.1 | 38.2 | 14.4 |
| 19 | 8.7 | 32.3 | 14.8 |
| 20 | 8.4 | 29.2 | 15.2 |
| 21 | 8.0 | 26.6 | 15.7 |
| 22 | 7.7 | 24.7 | 16.2 |
| 23 | 7.4 | 23.1 | 16.8 |
| 24 | 7.1 | 22.0 | 17.3 |
| 25 | 6.8 | 20.7 | 17.9 |
| 26 | 6.5 | 19.7 | 18.5 |
| 27 | 6.2 | 18.8 | 19.3 |
| 28 | 6.0 | 18.0 | 20.0 |
| 29 | 5.7 | 17.2 | 20.8 |
| 30 | 5.5 | 16.6 | 21.8 |
| 31 | 5.2 | 15.9 | 22.8 |
| 32 | 4.9 | 15.2 | 24.1 |
| 33 | 4.7 | 14.6 | 25.6 |
| 34 | 4.5 | 14.1 | 27.2 |
| 35 | 4.3 | 13.6 | 29.4 |
| 36 | 4.1 | 13.2 | 31.9 |
| 37 | 3.8 | 12.7 | 35.9 |
| 38 | 3.6 | 12.3 | 42.9 |
| 39 | 3.4 | 11.9 | 49.4 |
| 40 | 3.3 | 11.6 | 39.4 |
| 41 | 3.1 | 11.2 | 33.9 |
| 42 | 2.9 | 10.8 | 30.7 |
| 43 | 2.7 | 10.5 | 28.2 |
| 44 | 2.5 | 10.2 | 26.5 |
| 45 | 2.3 | 9.8 | 24.9 |
| 46 | 2.2 | 9.5 | 23.6 |
| 47 | 2.0 | 9.2 | 22.5 |
| 48 | 1.9 | 9.0 | 21.6 |
| 49 | 1.7 | 8.7 | 20.7 |
| 50 | 1.5 | 8.5 | 19.9 |
| 51 | 1.4 | 8.2 | 19.1 |
| 52 | 1.2 | 7.9 | 18.4 |
| 53 | 1.1 | 7.7 | 17.8 |
| 54 | 0.9 | 7.5 | 17.2 |
| 55 | 0.8 | 7.2 | 16.6 |
| 56 | 0.6 | 7.0 | 16.2 |
| 57 | 0.5 | 6.8 | 15.6 |
| 58 | 0.4 | 6.6 | 15.2 |
| 59 | 0.2 | 6.4 | 14.7 |
| 60 | 0.1 | 6.2 | 14.3 |
| 61 | -0.1 | 6.0 | 13.9 |
| 62 | -0.2 | 5.8 | 13.5 |
| 63 | -0.3 | 5.6 | 13.1 |

- At C0 3.75 pF the deepest cancellation is 22.1 dB at code 0.
- At C0 5.00 pF the deepest cancellation is 60.0 dB at code 17.
- At C0 6.25 pF the deepest cancellation is 49.4 dB at code 39.

### Trim search against C0

The search runs at 13 MHz into the full sensor with Rm 300 ohm, Lm 12.7mH and Cm 20fF (f0 9.986 MHz). The cancellation is then measured at the picked code, 10 MHz and the motional branch open, as above.

| C0 (pF) | Code | Cancellation (dB) | Transients |
|---|---|---|---|
| 3.75 | failed | code 0 is out of range: C0 lies outside the array's span | |
| 4.00 | failed | code 0 is out of range: C0 lies outside the array's span | |
| 4.25 | 3 | 42.4 | 7 |
| 4.50 | 7 | 38.3 | 7 |
| 4.75 | 12 | 44.9 | 8 |
| 5.00 | 16 | 39.2 | 8 |
| 5.25 | 21 | 49.6 | 7 |
| 5.50 | 25 | 42.1 | 7 |
| 5.75 | 30 | 53.7 | 8 |
| 6.00 | 34 | 48.5 | 8 |
| 6.25 | 38 | 42.9 | 8 |

### Resonance frequency

Lm is set for each f0 with Cm 20 fF, and the same search and check run at every C0. The last columns give the shift from f0 = 10.0 MHz.

| C0 (pF) | Code, f0 9.7 MHz | dB | Code, f0 10.0 MHz | dB | Code, f0 10.3 MHz | dB | Code shift, 9.7 MHz | dB shift | Code shift, 10.3 MHz | dB shift |
|---|---|---|---|---|---|---|---|---|---|---|
| 3.75 | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span |  |  |  |  |
| 4.00 | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span |  |  |  |  |
| 4.25 | 3 | 42.4 | 3 | 42.4 | 3 | 42.4 | +0 | +0.0 | +0 | +0.0 |
| 4.50 | 8 | 59.5 | 7 | 38.3 | 7 | 38.3 | +1 | +21.2 | +0 | +0.0 |
| 4.75 | 12 | 44.9 | 12 | 44.9 | 12 | 44.9 | +0 | +0.0 | +0 | +0.0 |
| 5.00 | 16 | 39.2 | 16 | 39.2 | 16 | 39.2 | +0 | +0.0 | +0 | +0.0 |
| 5.25 | 21 | 49.6 | 21 | 49.6 | 21 | 49.6 | +0 | +0.0 | +0 | +0.0 |
| 5.50 | 25 | 42.1 | 25 | 42.1 | 25 | 42.1 | +0 | +0.0 | +0 | +0.0 |
| 5.75 | 30 | 53.7 | 30 | 53.7 | 30 | 53.7 | +0 | +0.0 | +0 | +0.0 |
| 6.00 | 34 | 48.5 | 34 | 48.5 | 34 | 48.5 | +0 | +0.0 | +0 | +0.0 |
| 6.25 | 38 | 42.9 | 38 | 42.9 | 38 | 42.9 | +0 | +0.0 | +0 | +0.0 |

The least cancellation after trim over C0 and f0 is 38.3 dB, at C0 4.50 pF and f0 10.0 MHz.
8 searches failed, and that figure leaves them out:

- C0 3.75 pF, f0 9.986 MHz: code 0 is out of range: C0 lies outside the array's span
- C0 4.00 pF, f0 9.986 MHz: code 0 is out of range: C0 lies outside the array's span
- C0 3.75 pF, f0 9.700 MHz: code 0 is out of range: C0 lies outside the array's span
- C0 4.00 pF, f0 9.700 MHz: code 0 is out of range: C0 lies outside the array's span
- C0 3.75 pF, f0 10.000 MHz: code 0 is out of range: C0 lies outside the array's span
- C0 4.00 pF, f0 10.000 MHz: code 0 is out of range: C0 lies outside the array's span
- C0 3.75 pF, f0 10.300 MHz: code 0 is out of range: C0 lies outside the array's span
- C0 4.00 pF, f0 10.300 MHz: code 0 is out of range: C0 lies outside the array's span

## Corner ff_cold

Parameter file `build/sweeps/ff_cold.params`.

### Cancellation against code

The motional branch is open, and the tone is 10 MHz.

| Code | C0 3.75 pF (dB) | C0 5.00 pF (dB) | C0 6.25 pF (dB) |
|---|---|---|---|
| 0 | 14.5 | 8.1 | 5.8 |
| 1 | 15.1 | 8.4 | 5.9 |
| 2 | 15.7 | 8.6 | 6.0 |
| 3 | 16.3 | 8.8 | 6.2 |
| 4 | 17.0 | 9.0 | 6.3 |
| 5 | 17.7 | 9.2 | 6.4 |
| 6 | 18.5 | 9.4 | 6.5 |
| 7 | 19.5 | 9.6 | 6.7 |
| 8 | 20.3 | 9.8 | 6.8 |
| 9 | 21.5 | 10.1 | 6.9 |
| 10 | 22.7 | 10.3 | 7.0 |
| 11 | 24.3 | 10.6 | 7.2 |
| 12 | 25.9 | 10.8 | 7.3 |
| 13 | 28.3 | 11.1 | 7.5 |
| 14 | 31.3 | 11.3 | 7.6 |
| 15 | 36.5 | 11.7 | 7.8 |
| 16 | 44.0 | 11.9 | 7.9 |
| 17 | 44.4 | 12.2 | 8.0 |
| 18 | 35.3 | 12.5 | 8.2 |
| 19 | 30.6 | 12.8 | 8.3 |
| 20 | 28.0 | 13.1 | 8.5 |
| 21 | 25.7 | 13.5 | 8.7 |
| 22 | 24.0 | 13.9 | 8.8 |
| 23 | 22.4 | 14.3 | 9.0 |
| 24 | 21.4 | 14.6 | 9.1 |
| 25 | 20.2 | 15.0 | 9.3 |
| 26 | 19.3 | 15.4 | 9.5 |
| 27 | 18.4 | 15.9 | 9.7 |
| 28 | 17.6 | 16.4 | 9.8 |
| 29 | 16.9 | 16.9 | 10.0 |
| 30 | 16.2 | 17.4 | 10.2 |
| 31 | 15.6 | 18.1 | 10.4 |
| 32 | 14.9 | 18.7 | 10.7 |
| 33 | 14.4 | 19.4 | 10.9 |
| 34 | 13.9 | 20.2 | 11.1 |
| 35 | 13.3 | 21.0 | 11.3 |
| 36 | 12.9 | 21.8 | 11.5 |
| 37 | 12.5 | 22.8 | 11.8 |
| 38 | 12.1 | 23.9 | 12.0 |
| 39 | 11.7 | 25.3 | 12.3 |
| 40 | 11.4 | 26.5 | 12.5 |
| 41 | 11.0 | 28.4 | 12.7 |
| 42 | 10.6 | 30.5 | 13.0 |
| 43 | 10.3 | 33.7 | 13.3 |
| 44 | 10.0 | 37.8 | 13.5 |
| 45 | 9.7 | 48.9 | 13.8 |
| 46 | 9.4 | 46.3 | 14.1 |
| 47 | 9.1 | 37.1 | 14.5 |
| 48 | 8.8 | 33.7 | 14.7 |
| 49 | 8.6 | 30.5 | 15.1 |
| 50 | 8.3 | 28.4 | 15.4 |
| 51 | 8.0 | 26.5 | 15.8 |
| 52 | 7.8 | 25.2 | 16.1 |
| 53 | 7.5 | 23.8 | 16.5 |
| 54 | 7.3 | 22.8 | 17.0 |
| 55 | 7.1 | 21.7 | 17.4 |
| 56 | 6.9 | 21.0 | 17.8 |
| 57 | 6.7 | 20.2 | 18.3 |
| 58 | 6.4 | 19.4 | 18.8 |
| 59 | 6.2 | 18.7 | 19.4 |
| 60 | 6.0 | 18.2 | 19.9 |
| 61 | 5.8 | 17.5 | 20.5 |
| 62 | 5.6 | 17.0 | 21.2 |
| 63 | 5.4 | 16.4 | 21.9 |

- At C0 3.75 pF the deepest cancellation is 44.4 dB at code 17.
- At C0 5.00 pF the deepest cancellation is 48.9 dB at code 45.
- At C0 6.25 pF the deepest cancellation is 21.9 dB at code 63.

### Trim search against C0

The search runs at 13 MHz into the full sensor with Rm 300 ohm, Lm 12.7mH and Cm 20fF (f0 9.986 MHz). The cancellation is then measured at the picked code, 10 MHz and the motional branch open, as above.

| C0 (pF) | Code | Cancellation (dB) | Transients |
|---|---|---|---|
| 3.75 | 16 | 44.0 | 8 |
| 4.00 | 22 | 50.0 | 8 |
| 4.25 | 27 | 39.0 | 7 |
| 4.50 | 33 | 42.8 | 7 |
| 4.75 | 39 | 46.8 | 7 |
| 5.00 | 45 | 48.9 | 7 |
| 5.25 | 51 | 52.0 | 7 |
| 5.50 | 57 | 55.1 | 7 |
| 5.75 | 62 | 42.2 | 8 |
| 6.00 | failed | code 63 is out of range: C0 lies outside the array's span | |
| 6.25 | failed | code 63 is out of range: C0 lies outside the array's span | |

### Resonance frequency

Lm is set for each f0 with Cm 20 fF, and the same search and check run at every C0. The last columns give the shift from f0 = 10.0 MHz.

| C0 (pF) | Code, f0 9.7 MHz | dB | Code, f0 10.0 MHz | dB | Code, f0 10.3 MHz | dB | Code shift, 9.7 MHz | dB shift | Code shift, 10.3 MHz | dB shift |
|---|---|---|---|---|---|---|---|---|---|---|
| 3.75 | 16 | 44.0 | 16 | 44.0 | 16 | 44.0 | +0 | +0.0 | +0 | +0.0 |
| 4.00 | 22 | 50.0 | 22 | 50.0 | 22 | 50.0 | +0 | +0.0 | +0 | +0.0 |
| 4.25 | 28 | 53.4 | 27 | 39.0 | 27 | 39.0 | +1 | +14.4 | +0 | +0.0 |
| 4.50 | 33 | 42.8 | 33 | 42.8 | 33 | 42.8 | +0 | +0.0 | +0 | +0.0 |
| 4.75 | 39 | 46.8 | 39 | 46.8 | 39 | 46.8 | +0 | +0.0 | +0 | +0.0 |
| 5.00 | 45 | 48.9 | 45 | 48.9 | 45 | 48.9 | +0 | +0.0 | +0 | +0.0 |
| 5.25 | 51 | 52.0 | 51 | 52.0 | 51 | 52.0 | +0 | +0.0 | +0 | +0.0 |
| 5.50 | 57 | 55.1 | 57 | 55.1 | 56 | 39.9 | +0 | +0.0 | -1 | -15.2 |
| 5.75 | 62 | 42.2 | 62 | 42.2 | 62 | 42.2 | +0 | +0.0 | +0 | +0.0 |
| 6.00 | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span |  |  |  |  |
| 6.25 | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span |  |  |  |  |

The least cancellation after trim over C0 and f0 is 39.0 dB, at C0 4.25 pF and f0 10.0 MHz.
8 searches failed, and that figure leaves them out:

- C0 6.00 pF, f0 9.986 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.25 pF, f0 9.986 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.00 pF, f0 9.700 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.25 pF, f0 9.700 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.00 pF, f0 10.000 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.25 pF, f0 10.000 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.00 pF, f0 10.300 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.25 pF, f0 10.300 MHz: code 63 is out of range: C0 lies outside the array's span

## Corner ff_hot

Parameter file `build/sweeps/ff_hot.params`.

### Cancellation against code

The motional branch is open, and the tone is 10 MHz.

| Code | C0 3.75 pF (dB) | C0 5.00 pF (dB) | C0 6.25 pF (dB) |
|---|---|---|---|
| 0 | 14.4 | 8.1 | 5.8 |
| 1 | 15.0 | 8.3 | 5.9 |
| 2 | 15.5 | 8.5 | 6.0 |
| 3 | 16.2 | 8.7 | 6.1 |
| 4 | 16.8 | 8.9 | 6.2 |
| 5 | 17.5 | 9.1 | 6.4 |
| 6 | 18.3 | 9.3 | 6.5 |
| 7 | 19.2 | 9.6 | 6.6 |
| 8 | 20.0 | 9.8 | 6.7 |
| 9 | 21.2 | 10.0 | 6.9 |
| 10 | 22.3 | 10.2 | 7.0 |
| 11 | 23.8 | 10.5 | 7.1 |
| 12 | 25.4 | 10.7 | 7.3 |
| 13 | 27.6 | 11.0 | 7.4 |
| 14 | 30.3 | 11.3 | 7.6 |
| 15 | 34.7 | 11.6 | 7.7 |
| 16 | 40.7 | 11.8 | 7.8 |
| 17 | 50.8 | 12.1 | 8.0 |
| 18 | 37.0 | 12.4 | 8.1 |
| 19 | 31.7 | 12.7 | 8.3 |
| 20 | 28.7 | 13.0 | 8.4 |
| 21 | 26.2 | 13.4 | 8.6 |
| 22 | 24.4 | 13.7 | 8.8 |
| 23 | 22.9 | 14.1 | 8.9 |
| 24 | 21.8 | 14.5 | 9.1 |
| 25 | 20.6 | 14.9 | 9.3 |
| 26 | 19.6 | 15.3 | 9.4 |
| 27 | 18.6 | 15.8 | 9.6 |
| 28 | 17.9 | 16.2 | 9.8 |
| 29 | 17.1 | 16.7 | 10.0 |
| 30 | 16.4 | 17.2 | 10.2 |
| 31 | 15.8 | 17.8 | 10.4 |
| 32 | 15.1 | 18.5 | 10.6 |
| 33 | 14.5 | 19.2 | 10.8 |
| 34 | 14.0 | 19.9 | 11.0 |
| 35 | 13.5 | 20.7 | 11.2 |
| 36 | 13.1 | 21.5 | 11.4 |
| 37 | 12.6 | 22.5 | 11.7 |
| 38 | 12.2 | 23.5 | 11.9 |
| 39 | 11.8 | 24.8 | 12.2 |
| 40 | 11.5 | 25.9 | 12.4 |
| 41 | 11.1 | 27.7 | 12.6 |
| 42 | 10.7 | 29.6 | 12.9 |
| 43 | 10.4 | 32.4 | 13.2 |
| 44 | 10.1 | 35.9 | 13.4 |
| 45 | 9.8 | 43.0 | 13.7 |
| 46 | 9.5 | 56.4 | 14.0 |
| 47 | 9.2 | 39.6 | 14.3 |
| 48 | 8.9 | 35.2 | 14.6 |
| 49 | 8.6 | 31.6 | 14.9 |
| 50 | 8.4 | 29.2 | 15.3 |
| 51 | 8.1 | 27.2 | 15.6 |
| 52 | 7.9 | 25.7 | 16.0 |
| 53 | 7.6 | 24.3 | 16.4 |
| 54 | 7.4 | 23.2 | 16.8 |
| 55 | 7.2 | 22.1 | 17.2 |
| 56 | 7.0 | 21.3 | 17.6 |
| 57 | 6.7 | 20.5 | 18.1 |
| 58 | 6.5 | 19.7 | 18.6 |
| 59 | 6.3 | 19.0 | 19.1 |
| 60 | 6.1 | 18.4 | 19.6 |
| 61 | 5.9 | 17.8 | 20.2 |
| 62 | 5.7 | 17.2 | 20.9 |
| 63 | 5.5 | 16.7 | 21.6 |

- At C0 3.75 pF the deepest cancellation is 50.8 dB at code 17.
- At C0 5.00 pF the deepest cancellation is 56.4 dB at code 46.
- At C0 6.25 pF the deepest cancellation is 21.6 dB at code 63.

### Trim search against C0

The search runs at 13 MHz into the full sensor with Rm 300 ohm, Lm 12.7mH and Cm 20fF (f0 9.986 MHz). The cancellation is then measured at the picked code, 10 MHz and the motional branch open, as above.

| C0 (pF) | Code | Cancellation (dB) | Transients |
|---|---|---|---|
| 3.75 | 16 | 40.7 | 8 |
| 4.00 | 22 | 43.8 | 8 |
| 4.25 | 28 | 45.4 | 8 |
| 4.50 | 33 | 39.6 | 7 |
| 4.75 | 39 | 41.9 | 7 |
| 5.00 | 45 | 43.0 | 7 |
| 5.25 | 51 | 44.5 | 7 |
| 5.50 | 57 | 45.7 | 7 |
| 5.75 | failed | code 63 is out of range: C0 lies outside the array's span | |
| 6.00 | failed | code 63 is out of range: C0 lies outside the array's span | |
| 6.25 | failed | code 63 is out of range: C0 lies outside the array's span | |

### Resonance frequency

Lm is set for each f0 with Cm 20 fF, and the same search and check run at every C0. The last columns give the shift from f0 = 10.0 MHz.

| C0 (pF) | Code, f0 9.7 MHz | dB | Code, f0 10.0 MHz | dB | Code, f0 10.3 MHz | dB | Code shift, 9.7 MHz | dB shift | Code shift, 10.3 MHz | dB shift |
|---|---|---|---|---|---|---|---|---|---|---|
| 3.75 | 16 | 40.7 | 16 | 40.7 | 16 | 40.7 | +0 | +0.0 | +0 | +0.0 |
| 4.00 | 22 | 43.8 | 22 | 43.8 | 22 | 43.8 | +0 | +0.0 | +0 | +0.0 |
| 4.25 | 28 | 45.4 | 28 | 45.4 | 28 | 45.4 | +0 | +0.0 | +0 | +0.0 |
| 4.50 | 33 | 39.6 | 33 | 39.6 | 33 | 39.6 | +0 | +0.0 | +0 | +0.0 |
| 4.75 | 39 | 41.9 | 39 | 41.9 | 39 | 41.9 | +0 | +0.0 | +0 | +0.0 |
| 5.00 | 45 | 43.0 | 45 | 43.0 | 45 | 43.0 | +0 | +0.0 | +0 | +0.0 |
| 5.25 | 51 | 44.5 | 51 | 44.5 | 51 | 44.5 | +0 | +0.0 | +0 | +0.0 |
| 5.50 | 57 | 45.7 | 57 | 45.7 | 57 | 45.7 | +0 | +0.0 | +0 | +0.0 |
| 5.75 | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span |  |  |  |  |
| 6.00 | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span |  |  |  |  |
| 6.25 | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span |  |  |  |  |

The least cancellation after trim over C0 and f0 is 39.6 dB, at C0 4.50 pF and f0 9.7 MHz.
12 searches failed, and that figure leaves them out:

- C0 5.75 pF, f0 9.986 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.00 pF, f0 9.986 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.25 pF, f0 9.986 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 5.75 pF, f0 9.700 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.00 pF, f0 9.700 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.25 pF, f0 9.700 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 5.75 pF, f0 10.000 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.00 pF, f0 10.000 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.25 pF, f0 10.000 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 5.75 pF, f0 10.300 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.00 pF, f0 10.300 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.25 pF, f0 10.300 MHz: code 63 is out of range: C0 lies outside the array's span
