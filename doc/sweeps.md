# Model sweeps

These figures come from the real-number model (`model/soarelle_model.sv`), run with the parameter file of each corner. A cancellation is 20·log of the output with only EXC_P driven over the output with both phases driven, at the same code. The trim search is the production sequence of `trim/`, unchanged, with the model in place of the transistor deck.

We ran this on 2026-12-24 17:39 with the command below, and the curves are in `build/sweeps/sweeps.csv`.

```
python3 -m model.sweeps build/sweeps/tt.params build/sweeps/ss_cold.params build/sweeps/ss_hot.params build/sweeps/ff_cold.params build/sweeps/ff_hot.params --corner tt --corner ss_cold --corner ss_hot --corner ff_cold --corner ff_hot --out doc/sweeps.md --csv build/sweeps/sweeps.csv --folder build/sweeps/runs
```

| Corner | Least cancellation after trim (dB) | Failed searches | Failed points in the code sweep |
|---|---|---|---|
| tt | 42.3 | 0 | 0 |
| ss_cold | 43.6 | 8 | 0 |
| ss_hot | 42.3 | 8 | 0 |
| ff_cold | 46.8 | 12 | 0 |
| ff_hot | 45.6 | 12 | 0 |

## Corner tt

Parameter file `build/sweeps/tt.params`.

### Cancellation against code

The motional branch is open, and the tone is 10 MHz.

| Code | C0 3.75 pF (dB) | C0 5.00 pF (dB) | C0 6.25 pF (dB) |
|---|---|---|---|
| 0 | 22.6 | 10.3 | 7.0 |
| 1 | 24.2 | 10.6 | 7.2 |
| 2 | 26.3 | 10.9 | 7.3 |
| 3 | 28.9 | 11.1 | 7.5 |
| 4 | 32.8 | 11.5 | 7.7 |
| 5 | 39.8 | 11.8 | 7.8 |
| 6 | 48.1 | 12.1 | 8.0 |
| 7 | 35.9 | 12.5 | 8.2 |
| 8 | 30.7 | 12.8 | 8.3 |
| 9 | 27.6 | 13.2 | 8.5 |
| 10 | 25.2 | 13.6 | 8.7 |
| 11 | 23.4 | 14.0 | 8.9 |
| 12 | 21.9 | 14.4 | 9.1 |
| 13 | 20.6 | 14.9 | 9.3 |
| 14 | 19.5 | 15.4 | 9.5 |
| 15 | 18.5 | 15.9 | 9.7 |
| 16 | 17.6 | 16.4 | 9.9 |
| 17 | 16.8 | 17.0 | 10.1 |
| 18 | 16.0 | 17.6 | 10.3 |
| 19 | 15.4 | 18.2 | 10.5 |
| 20 | 14.7 | 19.0 | 10.7 |
| 21 | 14.1 | 19.7 | 11.0 |
| 22 | 13.6 | 20.6 | 11.2 |
| 23 | 13.1 | 21.5 | 11.5 |
| 24 | 12.6 | 22.6 | 11.7 |
| 25 | 12.1 | 23.8 | 12.0 |
| 26 | 11.7 | 25.2 | 12.3 |
| 27 | 11.2 | 26.9 | 12.5 |
| 28 | 10.8 | 29.0 | 12.8 |
| 29 | 10.5 | 31.7 | 13.1 |
| 30 | 10.1 | 35.6 | 13.4 |
| 31 | 9.8 | 42.3 | 13.7 |
| 32 | 9.3 | 42.5 | 14.2 |
| 33 | 9.0 | 35.6 | 14.5 |
| 34 | 8.7 | 31.7 | 14.9 |
| 35 | 8.4 | 29.0 | 15.3 |
| 36 | 8.1 | 26.9 | 15.7 |
| 37 | 7.8 | 25.2 | 16.1 |
| 38 | 7.5 | 23.8 | 16.5 |
| 39 | 7.3 | 22.6 | 17.0 |
| 40 | 7.0 | 21.5 | 17.5 |
| 41 | 6.8 | 20.6 | 18.0 |
| 42 | 6.5 | 19.7 | 18.6 |
| 43 | 6.3 | 18.9 | 19.2 |
| 44 | 6.1 | 18.2 | 19.8 |
| 45 | 5.8 | 17.6 | 20.5 |
| 46 | 5.6 | 17.0 | 21.2 |
| 47 | 5.4 | 16.4 | 22.0 |
| 48 | 5.2 | 15.9 | 22.9 |
| 49 | 5.0 | 15.3 | 23.9 |
| 50 | 4.8 | 14.9 | 25.0 |
| 51 | 4.6 | 14.4 | 26.3 |
| 52 | 4.4 | 14.0 | 27.8 |
| 53 | 4.2 | 13.6 | 29.6 |
| 54 | 4.1 | 13.2 | 31.8 |
| 55 | 3.9 | 12.8 | 34.8 |
| 56 | 3.7 | 12.4 | 39.4 |
| 57 | 3.5 | 12.1 | 45.3 |
| 58 | 3.4 | 11.8 | 42.1 |
| 59 | 3.2 | 11.4 | 36.7 |
| 60 | 3.1 | 11.1 | 33.2 |
| 61 | 2.9 | 10.8 | 30.6 |
| 62 | 2.7 | 10.6 | 28.6 |
| 63 | 2.6 | 10.3 | 27.0 |

- At C0 3.75 pF the deepest cancellation is 48.1 dB at code 6.
- At C0 5.00 pF the deepest cancellation is 42.5 dB at code 32.
- At C0 6.25 pF the deepest cancellation is 45.3 dB at code 57.

### Trim search against C0

The search runs at 13 MHz into the full sensor with Rm 300 ohm, Lm 12.7mH and Cm 20fF (f0 9.986 MHz). The cancellation is then measured at the picked code, 10 MHz and the motional branch open, as above.

| C0 (pF) | Code | Cancellation (dB) | Transients |
|---|---|---|---|
| 3.75 | 6 | 48.1 | 8 |
| 4.00 | 11 | 50.0 | 7 |
| 4.25 | 16 | 49.0 | 8 |
| 4.50 | 21 | 46.0 | 7 |
| 4.75 | 26 | 44.1 | 8 |
| 5.00 | 31 | 42.3 | 7 |
| 5.25 | 36 | 43.7 | 8 |
| 5.50 | 42 | 45.2 | 8 |
| 5.75 | 47 | 45.8 | 7 |
| 6.00 | 52 | 46.1 | 8 |
| 6.25 | 57 | 45.3 | 7 |

### Resonance frequency

Lm is set for each f0 with Cm 20 fF, and the same search and check run at every C0. The last columns give the shift from f0 = 10.0 MHz.

| C0 (pF) | Code, f0 9.7 MHz | dB | Code, f0 10.0 MHz | dB | Code, f0 10.3 MHz | dB | Code shift, 9.7 MHz | dB shift | Code shift, 10.3 MHz | dB shift |
|---|---|---|---|---|---|---|---|---|---|---|
| 3.75 | 6 | 48.1 | 6 | 48.1 | 6 | 48.1 | +0 | +0.0 | +0 | +0.0 |
| 4.00 | 11 | 50.0 | 11 | 50.0 | 11 | 50.0 | +0 | +0.0 | +0 | +0.0 |
| 4.25 | 16 | 49.0 | 16 | 49.0 | 16 | 49.0 | +0 | +0.0 | +0 | +0.0 |
| 4.50 | 21 | 46.0 | 21 | 46.0 | 21 | 46.0 | +0 | +0.0 | +0 | +0.0 |
| 4.75 | 26 | 44.1 | 26 | 44.1 | 26 | 44.1 | +0 | +0.0 | +0 | +0.0 |
| 5.00 | 32 | 42.5 | 31 | 42.3 | 31 | 42.3 | +1 | +0.2 | +0 | +0.0 |
| 5.25 | 36 | 43.7 | 36 | 43.7 | 36 | 43.7 | +0 | +0.0 | +0 | +0.0 |
| 5.50 | 42 | 45.2 | 42 | 45.2 | 42 | 45.2 | +0 | +0.0 | +0 | +0.0 |
| 5.75 | 47 | 45.8 | 47 | 45.8 | 47 | 45.8 | +0 | +0.0 | +0 | +0.0 |
| 6.00 | 52 | 46.1 | 52 | 46.1 | 52 | 46.1 | +0 | +0.0 | +0 | +0.0 |
| 6.25 | 57 | 45.3 | 57 | 45.3 | 57 | 45.3 | +0 | +0.0 | +0 | +0.0 |

The least cancellation after trim over C0 and f0 is 42.3 dB, at C0 5.00 pF and f0 10.0 MHz.

## Corner ss_cold

Parameter file `build/sweeps/ss_cold.params`.

### Cancellation against code

The motional branch is open, and the tone is 10 MHz.

| Code | C0 3.75 pF (dB) | C0 5.00 pF (dB) | C0 6.25 pF (dB) |
|---|---|---|---|
| 0 | 23.5 | 14.0 | 8.9 |
| 1 | 21.8 | 14.5 | 9.1 |
| 2 | 20.3 | 15.0 | 9.3 |
| 3 | 19.1 | 15.6 | 9.5 |
| 4 | 18.0 | 16.2 | 9.8 |
| 5 | 17.0 | 16.8 | 10.0 |
| 6 | 16.1 | 17.5 | 10.3 |
| 7 | 15.4 | 18.3 | 10.5 |
| 8 | 14.6 | 19.1 | 10.8 |
| 9 | 14.0 | 20.0 | 11.1 |
| 10 | 13.3 | 21.0 | 11.3 |
| 11 | 12.8 | 22.2 | 11.6 |
| 12 | 12.2 | 23.5 | 11.9 |
| 13 | 11.7 | 25.1 | 12.2 |
| 14 | 11.2 | 27.1 | 12.6 |
| 15 | 10.8 | 29.6 | 12.9 |
| 16 | 10.3 | 33.1 | 13.2 |
| 17 | 9.9 | 38.9 | 13.6 |
| 18 | 9.5 | 49.1 | 14.0 |
| 19 | 9.1 | 38.4 | 14.4 |
| 20 | 8.8 | 32.8 | 14.8 |
| 21 | 8.4 | 29.4 | 15.2 |
| 22 | 8.1 | 26.9 | 15.7 |
| 23 | 7.8 | 25.0 | 16.2 |
| 24 | 7.5 | 23.4 | 16.7 |
| 25 | 7.2 | 22.1 | 17.2 |
| 26 | 6.9 | 20.9 | 17.8 |
| 27 | 6.6 | 19.9 | 18.4 |
| 28 | 6.3 | 19.0 | 19.1 |
| 29 | 6.1 | 18.2 | 19.8 |
| 30 | 5.8 | 17.4 | 20.6 |
| 31 | 5.6 | 16.8 | 21.5 |
| 32 | 5.3 | 16.0 | 22.7 |
| 33 | 5.0 | 15.4 | 23.9 |
| 34 | 4.8 | 14.8 | 25.2 |
| 35 | 4.6 | 14.3 | 26.7 |
| 36 | 4.4 | 13.8 | 28.5 |
| 37 | 4.1 | 13.3 | 30.9 |
| 38 | 3.9 | 12.9 | 34.0 |
| 39 | 3.7 | 12.5 | 38.7 |
| 40 | 3.5 | 12.1 | 45.8 |
| 41 | 3.3 | 11.7 | 40.8 |
| 42 | 3.2 | 11.3 | 35.3 |
| 43 | 3.0 | 11.0 | 31.7 |
| 44 | 2.8 | 10.7 | 29.2 |
| 45 | 2.6 | 10.3 | 27.2 |
| 46 | 2.4 | 10.0 | 25.6 |
| 47 | 2.3 | 9.7 | 24.3 |
| 48 | 2.1 | 9.4 | 23.1 |
| 49 | 2.0 | 9.1 | 22.1 |
| 50 | 1.8 | 8.9 | 21.1 |
| 51 | 1.6 | 8.6 | 20.3 |
| 52 | 1.5 | 8.4 | 19.5 |
| 53 | 1.3 | 8.1 | 18.8 |
| 54 | 1.2 | 7.9 | 18.2 |
| 55 | 1.0 | 7.6 | 17.6 |
| 56 | 0.9 | 7.4 | 17.0 |
| 57 | 0.7 | 7.2 | 16.5 |
| 58 | 0.6 | 6.9 | 16.0 |
| 59 | 0.5 | 6.7 | 15.5 |
| 60 | 0.3 | 6.5 | 15.0 |
| 61 | 0.2 | 6.3 | 14.6 |
| 62 | 0.1 | 6.1 | 14.2 |
| 63 | -0.1 | 5.9 | 13.8 |

- At C0 3.75 pF the deepest cancellation is 23.5 dB at code 0.
- At C0 5.00 pF the deepest cancellation is 49.1 dB at code 18.
- At C0 6.25 pF the deepest cancellation is 45.8 dB at code 40.

### Trim search against C0

The search runs at 13 MHz into the full sensor with Rm 300 ohm, Lm 12.7mH and Cm 20fF (f0 9.986 MHz). The cancellation is then measured at the picked code, 10 MHz and the motional branch open, as above.

| C0 (pF) | Code | Cancellation (dB) | Transients |
|---|---|---|---|
| 3.75 | failed | code 0 is out of range: C0 lies outside the array's span | |
| 4.00 | failed | code 0 is out of range: C0 lies outside the array's span | |
| 4.25 | 4 | 43.6 | 8 |
| 4.50 | 9 | 51.8 | 7 |
| 4.75 | 13 | 44.0 | 7 |
| 5.00 | 18 | 49.1 | 8 |
| 5.25 | 22 | 44.0 | 8 |
| 5.50 | 27 | 47.1 | 7 |
| 5.75 | 31 | 43.9 | 7 |
| 6.00 | 36 | 45.1 | 8 |
| 6.25 | 40 | 45.8 | 8 |

### Resonance frequency

Lm is set for each f0 with Cm 20 fF, and the same search and check run at every C0. The last columns give the shift from f0 = 10.0 MHz.

| C0 (pF) | Code, f0 9.7 MHz | dB | Code, f0 10.0 MHz | dB | Code, f0 10.3 MHz | dB | Code shift, 9.7 MHz | dB shift | Code shift, 10.3 MHz | dB shift |
|---|---|---|---|---|---|---|---|---|---|---|
| 3.75 | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span |  |  |  |  |
| 4.00 | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span |  |  |  |  |
| 4.25 | 4 | 43.6 | 4 | 43.6 | 4 | 43.6 | +0 | +0.0 | +0 | +0.0 |
| 4.50 | 9 | 51.8 | 9 | 51.8 | 9 | 51.8 | +0 | +0.0 | +0 | +0.0 |
| 4.75 | 13 | 44.0 | 13 | 44.0 | 13 | 44.0 | +0 | +0.0 | +0 | +0.0 |
| 5.00 | 18 | 49.1 | 18 | 49.1 | 18 | 49.1 | +0 | +0.0 | +0 | +0.0 |
| 5.25 | 22 | 44.0 | 22 | 44.0 | 22 | 44.0 | +0 | +0.0 | +0 | +0.0 |
| 5.50 | 27 | 47.1 | 27 | 47.1 | 27 | 47.1 | +0 | +0.0 | +0 | +0.0 |
| 5.75 | 31 | 43.9 | 31 | 43.9 | 31 | 43.9 | +0 | +0.0 | +0 | +0.0 |
| 6.00 | 36 | 45.1 | 36 | 45.1 | 36 | 45.1 | +0 | +0.0 | +0 | +0.0 |
| 6.25 | 40 | 45.8 | 40 | 45.8 | 40 | 45.8 | +0 | +0.0 | +0 | +0.0 |

The least cancellation after trim over C0 and f0 is 43.6 dB, at C0 4.25 pF and f0 9.7 MHz.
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
| 0 | 23.5 | 14.0 | 8.9 |
| 1 | 21.7 | 14.5 | 9.1 |
| 2 | 20.3 | 15.0 | 9.3 |
| 3 | 19.0 | 15.6 | 9.5 |
| 4 | 18.0 | 16.2 | 9.8 |
| 5 | 17.0 | 16.8 | 10.0 |
| 6 | 16.1 | 17.5 | 10.3 |
| 7 | 15.3 | 18.3 | 10.5 |
| 8 | 14.6 | 19.1 | 10.8 |
| 9 | 13.9 | 20.0 | 11.0 |
| 10 | 13.3 | 21.0 | 11.3 |
| 11 | 12.7 | 22.2 | 11.6 |
| 12 | 12.2 | 23.6 | 11.9 |
| 13 | 11.7 | 25.1 | 12.2 |
| 14 | 11.2 | 27.1 | 12.6 |
| 15 | 10.8 | 29.6 | 12.9 |
| 16 | 10.3 | 33.1 | 13.2 |
| 17 | 9.9 | 38.8 | 13.6 |
| 18 | 9.5 | 46.4 | 14.0 |
| 19 | 9.1 | 37.9 | 14.4 |
| 20 | 8.8 | 32.6 | 14.8 |
| 21 | 8.4 | 29.2 | 15.2 |
| 22 | 8.1 | 26.8 | 15.7 |
| 23 | 7.8 | 24.9 | 16.2 |
| 24 | 7.4 | 23.4 | 16.7 |
| 25 | 7.1 | 22.1 | 17.2 |
| 26 | 6.9 | 20.9 | 17.8 |
| 27 | 6.6 | 19.9 | 18.4 |
| 28 | 6.3 | 19.0 | 19.1 |
| 29 | 6.0 | 18.2 | 19.8 |
| 30 | 5.8 | 17.4 | 20.6 |
| 31 | 5.5 | 16.7 | 21.5 |
| 32 | 5.2 | 15.9 | 22.7 |
| 33 | 5.0 | 15.3 | 23.9 |
| 34 | 4.8 | 14.8 | 25.2 |
| 35 | 4.6 | 14.3 | 26.7 |
| 36 | 4.3 | 13.8 | 28.5 |
| 37 | 4.1 | 13.3 | 30.8 |
| 38 | 3.9 | 12.9 | 33.9 |
| 39 | 3.7 | 12.5 | 38.1 |
| 40 | 3.5 | 12.1 | 43.3 |
| 41 | 3.3 | 11.7 | 39.6 |
| 42 | 3.1 | 11.3 | 34.8 |
| 43 | 3.0 | 11.0 | 31.5 |
| 44 | 2.8 | 10.6 | 29.0 |
| 45 | 2.6 | 10.3 | 27.1 |
| 46 | 2.4 | 10.0 | 25.5 |
| 47 | 2.3 | 9.7 | 24.2 |
| 48 | 2.1 | 9.4 | 23.0 |
| 49 | 1.9 | 9.1 | 22.0 |
| 50 | 1.8 | 8.8 | 21.1 |
| 51 | 1.6 | 8.6 | 20.2 |
| 52 | 1.5 | 8.3 | 19.5 |
| 53 | 1.3 | 8.1 | 18.8 |
| 54 | 1.2 | 7.8 | 18.1 |
| 55 | 1.0 | 7.6 | 17.5 |
| 56 | 0.9 | 7.4 | 17.0 |
| 57 | 0.7 | 7.1 | 16.4 |
| 58 | 0.6 | 6.9 | 15.9 |
| 59 | 0.4 | 6.7 | 15.5 |
| 60 | 0.3 | 6.5 | 15.0 |
| 61 | 0.2 | 6.3 | 14.6 |
| 62 | 0.0 | 6.1 | 14.2 |
| 63 | -0.1 | 5.9 | 13.8 |

- At C0 3.75 pF the deepest cancellation is 23.5 dB at code 0.
- At C0 5.00 pF the deepest cancellation is 46.4 dB at code 18.
- At C0 6.25 pF the deepest cancellation is 43.3 dB at code 40.

### Trim search against C0

The search runs at 13 MHz into the full sensor with Rm 300 ohm, Lm 12.7mH and Cm 20fF (f0 9.986 MHz). The cancellation is then measured at the picked code, 10 MHz and the motional branch open, as above.

| C0 (pF) | Code | Cancellation (dB) | Transients |
|---|---|---|---|
| 3.75 | failed | code 0 is out of range: C0 lies outside the array's span | |
| 4.00 | failed | code 0 is out of range: C0 lies outside the array's span | |
| 4.25 | 4 | 43.6 | 8 |
| 4.50 | 9 | 49.2 | 7 |
| 4.75 | 13 | 43.4 | 7 |
| 5.00 | 18 | 46.4 | 8 |
| 5.25 | 22 | 42.9 | 8 |
| 5.50 | 27 | 44.3 | 7 |
| 5.75 | 31 | 42.3 | 7 |
| 6.00 | 36 | 42.8 | 8 |
| 6.25 | 40 | 43.3 | 8 |

### Resonance frequency

Lm is set for each f0 with Cm 20 fF, and the same search and check run at every C0. The last columns give the shift from f0 = 10.0 MHz.

| C0 (pF) | Code, f0 9.7 MHz | dB | Code, f0 10.0 MHz | dB | Code, f0 10.3 MHz | dB | Code shift, 9.7 MHz | dB shift | Code shift, 10.3 MHz | dB shift |
|---|---|---|---|---|---|---|---|---|---|---|
| 3.75 | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span |  |  |  |  |
| 4.00 | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span |  |  |  |  |
| 4.25 | 4 | 43.6 | 4 | 43.6 | 4 | 43.6 | +0 | +0.0 | +0 | +0.0 |
| 4.50 | 9 | 49.2 | 9 | 49.2 | 9 | 49.2 | +0 | +0.0 | +0 | +0.0 |
| 4.75 | 13 | 43.4 | 13 | 43.4 | 13 | 43.4 | +0 | +0.0 | +0 | +0.0 |
| 5.00 | 18 | 46.4 | 18 | 46.4 | 18 | 46.4 | +0 | +0.0 | +0 | +0.0 |
| 5.25 | 22 | 42.9 | 22 | 42.9 | 22 | 42.9 | +0 | +0.0 | +0 | +0.0 |
| 5.50 | 27 | 44.3 | 27 | 44.3 | 27 | 44.3 | +0 | +0.0 | +0 | +0.0 |
| 5.75 | 31 | 42.3 | 31 | 42.3 | 31 | 42.3 | +0 | +0.0 | +0 | +0.0 |
| 6.00 | 36 | 42.8 | 36 | 42.8 | 36 | 42.8 | +0 | +0.0 | +0 | +0.0 |
| 6.25 | 40 | 43.3 | 40 | 43.3 | 40 | 43.3 | +0 | +0.0 | +0 | +0.0 |

The least cancellation after trim over C0 and f0 is 42.3 dB, at C0 5.75 pF and f0 9.7 MHz.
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
| 0 | 13.9 | 7.9 | 5.6 |
| 1 | 14.4 | 8.1 | 5.8 |
| 2 | 14.9 | 8.3 | 5.9 |
| 3 | 15.4 | 8.5 | 6.0 |
| 4 | 16.0 | 8.7 | 6.1 |
| 5 | 16.6 | 8.9 | 6.2 |
| 6 | 17.3 | 9.1 | 6.3 |
| 7 | 18.1 | 9.3 | 6.5 |
| 8 | 18.9 | 9.5 | 6.6 |
| 9 | 19.8 | 9.7 | 6.7 |
| 10 | 20.8 | 9.9 | 6.8 |
| 11 | 21.9 | 10.2 | 7.0 |
| 12 | 23.2 | 10.4 | 7.1 |
| 13 | 24.7 | 10.6 | 7.2 |
| 14 | 26.5 | 10.9 | 7.4 |
| 15 | 28.8 | 11.1 | 7.5 |
| 16 | 32.0 | 11.4 | 7.6 |
| 17 | 36.9 | 11.7 | 7.8 |
| 18 | 47.1 | 12.0 | 7.9 |
| 19 | 41.0 | 12.2 | 8.1 |
| 20 | 34.1 | 12.6 | 8.2 |
| 21 | 30.3 | 12.9 | 8.4 |
| 22 | 27.6 | 13.2 | 8.5 |
| 23 | 25.6 | 13.5 | 8.7 |
| 24 | 23.9 | 13.9 | 8.8 |
| 25 | 22.5 | 14.2 | 9.0 |
| 26 | 21.3 | 14.6 | 9.1 |
| 27 | 20.3 | 15.0 | 9.3 |
| 28 | 19.3 | 15.4 | 9.5 |
| 29 | 18.5 | 15.9 | 9.7 |
| 30 | 17.7 | 16.3 | 9.8 |
| 31 | 17.0 | 16.8 | 10.0 |
| 32 | 16.1 | 17.5 | 10.3 |
| 33 | 15.5 | 18.1 | 10.5 |
| 34 | 15.0 | 18.7 | 10.7 |
| 35 | 14.4 | 19.3 | 10.9 |
| 36 | 13.9 | 20.0 | 11.1 |
| 37 | 13.5 | 20.8 | 11.3 |
| 38 | 13.0 | 21.6 | 11.5 |
| 39 | 12.6 | 22.5 | 11.7 |
| 40 | 12.2 | 23.6 | 11.9 |
| 41 | 11.8 | 24.7 | 12.2 |
| 42 | 11.4 | 26.1 | 12.4 |
| 43 | 11.1 | 27.7 | 12.6 |
| 44 | 10.8 | 29.6 | 12.9 |
| 45 | 10.4 | 32.1 | 13.2 |
| 46 | 10.1 | 35.5 | 13.4 |
| 47 | 9.8 | 40.9 | 13.7 |
| 48 | 9.5 | 48.4 | 14.0 |
| 49 | 9.2 | 40.5 | 14.3 |
| 50 | 9.0 | 35.2 | 14.6 |
| 51 | 8.7 | 31.8 | 14.9 |
| 52 | 8.4 | 29.4 | 15.2 |
| 53 | 8.2 | 27.5 | 15.6 |
| 54 | 7.9 | 26.0 | 15.9 |
| 55 | 7.7 | 24.6 | 16.3 |
| 56 | 7.5 | 23.5 | 16.7 |
| 57 | 7.2 | 22.5 | 17.1 |
| 58 | 7.0 | 21.5 | 17.5 |
| 59 | 6.8 | 20.7 | 17.9 |
| 60 | 6.6 | 20.0 | 18.4 |
| 61 | 6.4 | 19.3 | 18.9 |
| 62 | 6.2 | 18.6 | 19.4 |
| 63 | 6.0 | 18.0 | 20.0 |

- At C0 3.75 pF the deepest cancellation is 47.1 dB at code 18.
- At C0 5.00 pF the deepest cancellation is 48.4 dB at code 48.
- At C0 6.25 pF the deepest cancellation is 20.0 dB at code 63.

### Trim search against C0

The search runs at 13 MHz into the full sensor with Rm 300 ohm, Lm 12.7mH and Cm 20fF (f0 9.986 MHz). The cancellation is then measured at the picked code, 10 MHz and the motional branch open, as above.

| C0 (pF) | Code | Cancellation (dB) | Transients |
|---|---|---|---|
| 3.75 | 18 | 47.1 | 8 |
| 4.00 | 24 | 47.2 | 8 |
| 4.25 | 30 | 46.8 | 8 |
| 4.50 | 36 | 48.3 | 8 |
| 4.75 | 42 | 47.8 | 8 |
| 5.00 | 48 | 48.4 | 8 |
| 5.25 | 54 | 47.8 | 8 |
| 5.50 | 60 | 47.9 | 8 |
| 5.75 | failed | code 63 is out of range: C0 lies outside the array's span | |
| 6.00 | failed | code 63 is out of range: C0 lies outside the array's span | |
| 6.25 | failed | code 63 is out of range: C0 lies outside the array's span | |

### Resonance frequency

Lm is set for each f0 with Cm 20 fF, and the same search and check run at every C0. The last columns give the shift from f0 = 10.0 MHz.

| C0 (pF) | Code, f0 9.7 MHz | dB | Code, f0 10.0 MHz | dB | Code, f0 10.3 MHz | dB | Code shift, 9.7 MHz | dB shift | Code shift, 10.3 MHz | dB shift |
|---|---|---|---|---|---|---|---|---|---|---|
| 3.75 | 18 | 47.1 | 18 | 47.1 | 18 | 47.1 | +0 | +0.0 | +0 | +0.0 |
| 4.00 | 24 | 47.2 | 24 | 47.2 | 24 | 47.2 | +0 | +0.0 | +0 | +0.0 |
| 4.25 | 30 | 46.8 | 30 | 46.8 | 30 | 46.8 | +0 | +0.0 | +0 | +0.0 |
| 4.50 | 36 | 48.3 | 36 | 48.3 | 36 | 48.3 | +0 | +0.0 | +0 | +0.0 |
| 4.75 | 42 | 47.8 | 42 | 47.8 | 42 | 47.8 | +0 | +0.0 | +0 | +0.0 |
| 5.00 | 48 | 48.4 | 48 | 48.4 | 48 | 48.4 | +0 | +0.0 | +0 | +0.0 |
| 5.25 | 54 | 47.8 | 54 | 47.8 | 54 | 47.8 | +0 | +0.0 | +0 | +0.0 |
| 5.50 | 60 | 47.9 | 60 | 47.9 | 60 | 47.9 | +0 | +0.0 | +0 | +0.0 |
| 5.75 | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span |  |  |  |  |
| 6.00 | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span |  |  |  |  |
| 6.25 | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span |  |  |  |  |

The least cancellation after trim over C0 and f0 is 46.8 dB, at C0 4.25 pF and f0 9.7 MHz.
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

## Corner ff_hot

Parameter file `build/sweeps/ff_hot.params`.

### Cancellation against code

The motional branch is open, and the tone is 10 MHz.

| Code | C0 3.75 pF (dB) | C0 5.00 pF (dB) | C0 6.25 pF (dB) |
|---|---|---|---|
| 0 | 13.9 | 7.9 | 5.6 |
| 1 | 14.4 | 8.1 | 5.8 |
| 2 | 14.9 | 8.3 | 5.9 |
| 3 | 15.4 | 8.5 | 6.0 |
| 4 | 16.0 | 8.7 | 6.1 |
| 5 | 16.6 | 8.9 | 6.2 |
| 6 | 17.3 | 9.1 | 6.3 |
| 7 | 18.1 | 9.3 | 6.5 |
| 8 | 18.9 | 9.5 | 6.6 |
| 9 | 19.8 | 9.7 | 6.7 |
| 10 | 20.8 | 9.9 | 6.8 |
| 11 | 21.9 | 10.2 | 7.0 |
| 12 | 23.2 | 10.4 | 7.1 |
| 13 | 24.7 | 10.6 | 7.2 |
| 14 | 26.5 | 10.9 | 7.4 |
| 15 | 28.8 | 11.1 | 7.5 |
| 16 | 31.9 | 11.4 | 7.6 |
| 17 | 36.8 | 11.7 | 7.8 |
| 18 | 46.3 | 12.0 | 7.9 |
| 19 | 40.8 | 12.2 | 8.1 |
| 20 | 34.1 | 12.5 | 8.2 |
| 21 | 30.2 | 12.9 | 8.3 |
| 22 | 27.6 | 13.2 | 8.5 |
| 23 | 25.6 | 13.5 | 8.7 |
| 24 | 23.9 | 13.9 | 8.8 |
| 25 | 22.5 | 14.2 | 9.0 |
| 26 | 21.3 | 14.6 | 9.1 |
| 27 | 20.2 | 15.0 | 9.3 |
| 28 | 19.3 | 15.4 | 9.5 |
| 29 | 18.5 | 15.9 | 9.7 |
| 30 | 17.7 | 16.3 | 9.8 |
| 31 | 17.0 | 16.8 | 10.0 |
| 32 | 16.1 | 17.5 | 10.3 |
| 33 | 15.5 | 18.1 | 10.5 |
| 34 | 14.9 | 18.7 | 10.6 |
| 35 | 14.4 | 19.3 | 10.8 |
| 36 | 13.9 | 20.0 | 11.1 |
| 37 | 13.5 | 20.8 | 11.3 |
| 38 | 13.0 | 21.6 | 11.5 |
| 39 | 12.6 | 22.5 | 11.7 |
| 40 | 12.2 | 23.6 | 11.9 |
| 41 | 11.8 | 24.7 | 12.2 |
| 42 | 11.4 | 26.1 | 12.4 |
| 43 | 11.1 | 27.6 | 12.6 |
| 44 | 10.7 | 29.6 | 12.9 |
| 45 | 10.4 | 32.0 | 13.1 |
| 46 | 10.1 | 35.4 | 13.4 |
| 47 | 9.8 | 40.5 | 13.7 |
| 48 | 9.5 | 46.3 | 14.0 |
| 49 | 9.2 | 40.0 | 14.3 |
| 50 | 9.0 | 35.0 | 14.6 |
| 51 | 8.7 | 31.7 | 14.9 |
| 52 | 8.4 | 29.3 | 15.2 |
| 53 | 8.2 | 27.5 | 15.5 |
| 54 | 7.9 | 25.9 | 15.9 |
| 55 | 7.7 | 24.6 | 16.3 |
| 56 | 7.5 | 23.4 | 16.7 |
| 57 | 7.2 | 22.4 | 17.1 |
| 58 | 7.0 | 21.5 | 17.5 |
| 59 | 6.8 | 20.7 | 17.9 |
| 60 | 6.6 | 20.0 | 18.4 |
| 61 | 6.4 | 19.3 | 18.9 |
| 62 | 6.2 | 18.6 | 19.4 |
| 63 | 6.0 | 18.0 | 20.0 |

- At C0 3.75 pF the deepest cancellation is 46.3 dB at code 18.
- At C0 5.00 pF the deepest cancellation is 46.3 dB at code 48.
- At C0 6.25 pF the deepest cancellation is 20.0 dB at code 63.

### Trim search against C0

The search runs at 13 MHz into the full sensor with Rm 300 ohm, Lm 12.7mH and Cm 20fF (f0 9.986 MHz). The cancellation is then measured at the picked code, 10 MHz and the motional branch open, as above.

| C0 (pF) | Code | Cancellation (dB) | Transients |
|---|---|---|---|
| 3.75 | 18 | 46.3 | 8 |
| 4.00 | 24 | 46.1 | 8 |
| 4.25 | 30 | 45.6 | 8 |
| 4.50 | 36 | 46.5 | 8 |
| 4.75 | 42 | 45.8 | 8 |
| 5.00 | 48 | 46.3 | 8 |
| 5.25 | 54 | 45.6 | 8 |
| 5.50 | 60 | 45.6 | 8 |
| 5.75 | failed | code 63 is out of range: C0 lies outside the array's span | |
| 6.00 | failed | code 63 is out of range: C0 lies outside the array's span | |
| 6.25 | failed | code 63 is out of range: C0 lies outside the array's span | |

### Resonance frequency

Lm is set for each f0 with Cm 20 fF, and the same search and check run at every C0. The last columns give the shift from f0 = 10.0 MHz.

| C0 (pF) | Code, f0 9.7 MHz | dB | Code, f0 10.0 MHz | dB | Code, f0 10.3 MHz | dB | Code shift, 9.7 MHz | dB shift | Code shift, 10.3 MHz | dB shift |
|---|---|---|---|---|---|---|---|---|---|---|
| 3.75 | 18 | 46.3 | 18 | 46.3 | 18 | 46.3 | +0 | +0.0 | +0 | +0.0 |
| 4.00 | 24 | 46.1 | 24 | 46.1 | 24 | 46.1 | +0 | +0.0 | +0 | +0.0 |
| 4.25 | 30 | 45.6 | 30 | 45.6 | 30 | 45.6 | +0 | +0.0 | +0 | +0.0 |
| 4.50 | 36 | 46.5 | 36 | 46.5 | 36 | 46.5 | +0 | +0.0 | +0 | +0.0 |
| 4.75 | 42 | 45.8 | 42 | 45.8 | 42 | 45.8 | +0 | +0.0 | +0 | +0.0 |
| 5.00 | 48 | 46.3 | 48 | 46.3 | 48 | 46.3 | +0 | +0.0 | +0 | +0.0 |
| 5.25 | 54 | 45.6 | 54 | 45.6 | 54 | 45.6 | +0 | +0.0 | +0 | +0.0 |
| 5.50 | 60 | 45.6 | 60 | 45.6 | 60 | 45.6 | +0 | +0.0 | +0 | +0.0 |
| 5.75 | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span |  |  |  |  |
| 6.00 | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span |  |  |  |  |
| 6.25 | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span |  |  |  |  |

The least cancellation after trim over C0 and f0 is 45.6 dB, at C0 5.25 pF and f0 9.7 MHz.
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
