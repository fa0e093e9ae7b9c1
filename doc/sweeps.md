# Model sweeps

These figures come from the real-number model (`model/soarelle_model.sv`), run with the parameter file of each corner. A cancellation is 20·log of the output with only EXC_P driven over the output with both phases driven, at the same code. The trim search is the production sequence of `trim/`, unchanged, with the model in place of the transistor deck.

We ran this on 2026-12-23 21:25 with the command below, and the curves are in `build/sweeps/sweeps.csv`.

```
python3 -m model.sweeps build/sweeps/tt.params build/sweeps/ss_cold.params build/sweeps/ss_hot.params build/sweeps/ff_cold.params build/sweeps/ff_hot.params --corner tt --corner ss_cold --corner ss_hot --corner ff_cold --corner ff_hot --out doc/sweeps.md --csv build/sweeps/sweeps.csv --folder build/sweeps/runs
```

| Corner | Least cancellation after trim (dB) | Failed searches | Failed points in the code sweep |
|---|---|---|---|
| tt | 36.9 | 0 | 0 |
| ss_cold | 37.3 | 8 | 0 |
| ss_hot | 36.6 | 8 | 0 |
| ff_cold | 40.1 | 8 | 0 |
| ff_hot | 38.3 | 8 | 0 |

## Corner tt

Parameter file `build/sweeps/tt.params`.

### Cancellation against code

The motional branch is open, and the tone is 10 MHz.

| Code | C0 3.75 pF (dB) | C0 5.00 pF (dB) | C0 6.25 pF (dB) |
|---|---|---|---|
| 0 | 25.1 | 10.7 | 7.3 |
| 1 | 27.6 | 11.0 | 7.4 |
| 2 | 30.9 | 11.3 | 7.6 |
| 3 | 36.9 | 11.7 | 7.8 |
| 4 | 53.4 | 12.0 | 7.9 |
| 5 | 38.4 | 12.3 | 8.1 |
| 6 | 32.0 | 12.7 | 8.3 |
| 7 | 28.1 | 13.1 | 8.5 |
| 8 | 26.0 | 13.4 | 8.6 |
| 9 | 23.8 | 13.9 | 8.8 |
| 10 | 22.2 | 14.3 | 9.0 |
| 11 | 20.7 | 14.8 | 9.2 |
| 12 | 19.7 | 15.3 | 9.4 |
| 13 | 18.6 | 15.8 | 9.6 |
| 14 | 17.6 | 16.4 | 9.8 |
| 15 | 16.7 | 17.0 | 10.1 |
| 16 | 16.1 | 17.5 | 10.3 |
| 17 | 15.4 | 18.2 | 10.5 |
| 18 | 14.7 | 18.9 | 10.7 |
| 19 | 14.1 | 19.8 | 11.0 |
| 20 | 13.6 | 20.6 | 11.2 |
| 21 | 13.0 | 21.7 | 11.5 |
| 22 | 12.5 | 22.8 | 11.7 |
| 23 | 12.0 | 24.1 | 12.0 |
| 24 | 11.6 | 25.4 | 12.3 |
| 25 | 11.2 | 27.3 | 12.6 |
| 26 | 10.8 | 29.5 | 12.9 |
| 27 | 10.4 | 32.8 | 13.2 |
| 28 | 10.0 | 37.3 | 13.5 |
| 29 | 9.6 | 49.1 | 13.9 |
| 30 | 9.3 | 43.0 | 14.2 |
| 31 | 8.9 | 35.1 | 14.6 |
| 32 | 8.6 | 31.0 | 15.0 |
| 33 | 8.3 | 28.3 | 15.4 |
| 34 | 8.0 | 26.3 | 15.8 |
| 35 | 7.7 | 24.6 | 16.3 |
| 36 | 7.4 | 23.3 | 16.7 |
| 37 | 7.1 | 22.1 | 17.2 |
| 38 | 6.9 | 21.0 | 17.8 |
| 39 | 6.6 | 20.1 | 18.3 |
| 40 | 6.4 | 19.4 | 18.8 |
| 41 | 6.2 | 18.5 | 19.5 |
| 42 | 5.9 | 17.8 | 20.2 |
| 43 | 5.7 | 17.2 | 21.0 |
| 44 | 5.5 | 16.6 | 21.7 |
| 45 | 5.3 | 16.0 | 22.7 |
| 46 | 5.1 | 15.5 | 23.6 |
| 47 | 4.8 | 14.9 | 24.8 |
| 48 | 4.7 | 14.6 | 25.9 |
| 49 | 4.5 | 14.1 | 27.4 |
| 50 | 4.3 | 13.7 | 29.2 |
| 51 | 4.1 | 13.2 | 31.7 |
| 52 | 3.9 | 12.9 | 34.5 |
| 53 | 3.7 | 12.5 | 39.5 |
| 54 | 3.6 | 12.1 | 49.3 |
| 55 | 3.4 | 11.8 | 43.5 |
| 56 | 3.2 | 11.5 | 37.7 |
| 57 | 3.1 | 11.1 | 33.4 |
| 58 | 2.9 | 10.8 | 30.6 |
| 59 | 2.7 | 10.5 | 28.4 |
| 60 | 2.6 | 10.3 | 26.9 |
| 61 | 2.4 | 10.0 | 25.4 |
| 62 | 2.3 | 9.7 | 24.2 |
| 63 | 2.1 | 9.4 | 23.1 |

- At C0 3.75 pF the deepest cancellation is 53.4 dB at code 4.
- At C0 5.00 pF the deepest cancellation is 49.1 dB at code 29.
- At C0 6.25 pF the deepest cancellation is 49.3 dB at code 54.

### Trim search against C0

The search runs at 13 MHz into the full sensor with Rm 300 ohm, Lm 12.7mH and Cm 20fF (f0 9.986 MHz). The cancellation is then measured at the picked code, 10 MHz and the motional branch open, as above.

| C0 (pF) | Code | Cancellation (dB) | Transients |
|---|---|---|---|
| 3.75 | 4 | 53.4 | 8 |
| 4.00 | 9 | 53.1 | 7 |
| 4.25 | 14 | 53.2 | 8 |
| 4.50 | 19 | 51.1 | 7 |
| 4.75 | 24 | 47.6 | 8 |
| 5.00 | 29 | 49.1 | 7 |
| 5.25 | 34 | 52.5 | 8 |
| 5.50 | 39 | 52.8 | 7 |
| 5.75 | 44 | 50.3 | 8 |
| 6.00 | 49 | 49.4 | 7 |
| 6.25 | 54 | 49.3 | 8 |

### Resonance frequency

Lm is set for each f0 with Cm 20 fF, and the same search and check run at every C0. The last columns give the shift from f0 = 10.0 MHz.

| C0 (pF) | Code, f0 9.7 MHz | dB | Code, f0 10.0 MHz | dB | Code, f0 10.3 MHz | dB | Code shift, 9.7 MHz | dB shift | Code shift, 10.3 MHz | dB shift |
|---|---|---|---|---|---|---|---|---|---|---|
| 3.75 | 4 | 53.4 | 4 | 53.4 | 3 | 36.9 | +0 | +0.0 | -1 | -16.5 |
| 4.00 | 9 | 53.1 | 9 | 53.1 | 9 | 53.1 | +0 | +0.0 | +0 | +0.0 |
| 4.25 | 14 | 53.2 | 14 | 53.2 | 14 | 53.2 | +0 | +0.0 | +0 | +0.0 |
| 4.50 | 19 | 51.1 | 19 | 51.1 | 19 | 51.1 | +0 | +0.0 | +0 | +0.0 |
| 4.75 | 24 | 47.6 | 24 | 47.6 | 24 | 47.6 | +0 | +0.0 | +0 | +0.0 |
| 5.00 | 29 | 49.1 | 29 | 49.1 | 29 | 49.1 | +0 | +0.0 | +0 | +0.0 |
| 5.25 | 34 | 52.5 | 34 | 52.5 | 34 | 52.5 | +0 | +0.0 | +0 | +0.0 |
| 5.50 | 39 | 52.8 | 39 | 52.8 | 38 | 39.5 | +0 | +0.0 | -1 | -13.4 |
| 5.75 | 44 | 50.3 | 44 | 50.3 | 44 | 50.3 | +0 | +0.0 | +0 | +0.0 |
| 6.00 | 49 | 49.4 | 49 | 49.4 | 49 | 49.4 | +0 | +0.0 | +0 | +0.0 |
| 6.25 | 54 | 49.3 | 54 | 49.3 | 54 | 49.3 | +0 | +0.0 | +0 | +0.0 |

The least cancellation after trim over C0 and f0 is 36.9 dB, at C0 3.75 pF and f0 10.3 MHz.

## Corner ss_cold

Parameter file `build/sweeps/ss_cold.params`.

### Cancellation against code

The motional branch is open, and the tone is 10 MHz.

| Code | C0 3.75 pF (dB) | C0 5.00 pF (dB) | C0 6.25 pF (dB) |
|---|---|---|---|
| 0 | 20.9 | 14.8 | 9.2 |
| 1 | 19.4 | 15.4 | 9.5 |
| 2 | 18.3 | 16.0 | 9.7 |
| 3 | 17.2 | 16.7 | 10.0 |
| 4 | 16.3 | 17.3 | 10.2 |
| 5 | 15.4 | 18.2 | 10.5 |
| 6 | 14.7 | 19.0 | 10.8 |
| 7 | 14.0 | 20.0 | 11.0 |
| 8 | 13.4 | 20.9 | 11.3 |
| 9 | 12.8 | 22.1 | 11.6 |
| 10 | 12.2 | 23.5 | 11.9 |
| 11 | 11.7 | 25.3 | 12.3 |
| 12 | 11.2 | 27.1 | 12.6 |
| 13 | 10.7 | 29.9 | 12.9 |
| 14 | 10.3 | 33.7 | 13.3 |
| 15 | 9.8 | 41.1 | 13.7 |
| 16 | 9.5 | 49.5 | 14.0 |
| 17 | 9.1 | 37.3 | 14.4 |
| 18 | 8.7 | 32.1 | 14.9 |
| 19 | 8.3 | 28.6 | 15.3 |
| 20 | 8.0 | 26.5 | 15.8 |
| 21 | 7.7 | 24.5 | 16.3 |
| 22 | 7.4 | 23.0 | 16.9 |
| 23 | 7.0 | 21.6 | 17.5 |
| 24 | 6.8 | 20.6 | 18.0 |
| 25 | 6.5 | 19.6 | 18.7 |
| 26 | 6.2 | 18.7 | 19.4 |
| 27 | 5.9 | 17.8 | 20.2 |
| 28 | 5.7 | 17.1 | 21.0 |
| 29 | 5.4 | 16.4 | 22.0 |
| 30 | 5.2 | 15.7 | 23.1 |
| 31 | 4.9 | 15.1 | 24.4 |
| 32 | 4.7 | 14.6 | 25.9 |
| 33 | 4.4 | 14.0 | 27.7 |
| 34 | 4.2 | 13.5 | 29.9 |
| 35 | 4.0 | 13.0 | 33.0 |
| 36 | 3.8 | 12.6 | 36.9 |
| 37 | 3.6 | 12.2 | 44.2 |
| 38 | 3.4 | 11.8 | 42.7 |
| 39 | 3.2 | 11.4 | 35.9 |
| 40 | 3.0 | 11.1 | 32.6 |
| 41 | 2.8 | 10.7 | 29.6 |
| 42 | 2.6 | 10.4 | 27.5 |
| 43 | 2.5 | 10.0 | 25.7 |
| 44 | 2.3 | 9.7 | 24.4 |
| 45 | 2.1 | 9.4 | 23.1 |
| 46 | 1.9 | 9.1 | 22.0 |
| 47 | 1.8 | 8.8 | 21.0 |
| 48 | 1.6 | 8.6 | 20.3 |
| 49 | 1.5 | 8.3 | 19.5 |
| 50 | 1.3 | 8.1 | 18.8 |
| 51 | 1.1 | 7.8 | 18.1 |
| 52 | 1.0 | 7.6 | 17.5 |
| 53 | 0.9 | 7.3 | 16.9 |
| 54 | 0.7 | 7.1 | 16.3 |
| 55 | 0.6 | 6.9 | 15.8 |
| 56 | 0.4 | 6.7 | 15.4 |
| 57 | 0.3 | 6.5 | 14.9 |
| 58 | 0.2 | 6.3 | 14.5 |
| 59 | 0.0 | 6.0 | 14.0 |
| 60 | -0.1 | 5.9 | 13.7 |
| 61 | -0.3 | 5.7 | 13.3 |
| 62 | -0.4 | 5.5 | 12.9 |
| 63 | -0.5 | 5.3 | 12.5 |

- At C0 3.75 pF the deepest cancellation is 20.9 dB at code 0.
- At C0 5.00 pF the deepest cancellation is 49.5 dB at code 16.
- At C0 6.25 pF the deepest cancellation is 44.2 dB at code 37.

### Trim search against C0

The search runs at 13 MHz into the full sensor with Rm 300 ohm, Lm 12.7mH and Cm 20fF (f0 9.986 MHz). The cancellation is then measured at the picked code, 10 MHz and the motional branch open, as above.

| C0 (pF) | Code | Cancellation (dB) | Transients |
|---|---|---|---|
| 3.75 | failed | code 0 is out of range: C0 lies outside the array's span | |
| 4.00 | failed | code 0 is out of range: C0 lies outside the array's span | |
| 4.25 | 2 | 39.8 | 8 |
| 4.50 | 6 | 37.3 | 8 |
| 4.75 | 11 | 45.0 | 7 |
| 5.00 | 15 | 41.1 | 7 |
| 5.25 | 20 | 46.9 | 8 |
| 5.50 | 24 | 42.3 | 8 |
| 5.75 | 28 | 39.7 | 8 |
| 6.00 | 33 | 46.7 | 7 |
| 6.25 | 37 | 44.2 | 7 |

### Resonance frequency

Lm is set for each f0 with Cm 20 fF, and the same search and check run at every C0. The last columns give the shift from f0 = 10.0 MHz.

| C0 (pF) | Code, f0 9.7 MHz | dB | Code, f0 10.0 MHz | dB | Code, f0 10.3 MHz | dB | Code shift, 9.7 MHz | dB shift | Code shift, 10.3 MHz | dB shift |
|---|---|---|---|---|---|---|---|---|---|---|
| 3.75 | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span |  |  |  |  |
| 4.00 | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span |  |  |  |  |
| 4.25 | 2 | 39.8 | 2 | 39.8 | 2 | 39.8 | +0 | +0.0 | +0 | +0.0 |
| 4.50 | 7 | 51.1 | 6 | 37.3 | 6 | 37.3 | +1 | +13.8 | +0 | +0.0 |
| 4.75 | 11 | 45.0 | 11 | 45.0 | 11 | 45.0 | +0 | +0.0 | +0 | +0.0 |
| 5.00 | 15 | 41.1 | 15 | 41.1 | 15 | 41.1 | +0 | +0.0 | +0 | +0.0 |
| 5.25 | 20 | 46.9 | 20 | 46.9 | 20 | 46.9 | +0 | +0.0 | +0 | +0.0 |
| 5.50 | 24 | 42.3 | 24 | 42.3 | 24 | 42.3 | +0 | +0.0 | +0 | +0.0 |
| 5.75 | 28 | 39.7 | 28 | 39.7 | 28 | 39.7 | +0 | +0.0 | +0 | +0.0 |
| 6.00 | 33 | 46.7 | 33 | 46.7 | 33 | 46.7 | +0 | +0.0 | +0 | +0.0 |
| 6.25 | 37 | 44.2 | 37 | 44.2 | 37 | 44.2 | +0 | +0.0 | +0 | +0.0 |

The least cancellation after trim over C0 and f0 is 37.3 dB, at C0 4.50 pF and f0 10.0 MHz.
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
| 0 | 21.3 | 14.6 | 9.1 |
| 1 | 19.8 | 15.2 | 9.4 |
| 2 | 18.6 | 15.8 | 9.6 |
| 3 | 17.5 | 16.4 | 9.9 |
| 4 | 16.6 | 17.1 | 10.1 |
| 5 | 15.7 | 17.8 | 10.4 |
| 6 | 15.0 | 18.7 | 10.6 |
| 7 | 14.2 | 19.6 | 10.9 |
| 8 | 13.7 | 20.5 | 11.2 |
| 9 | 13.0 | 21.6 | 11.5 |
| 10 | 12.4 | 22.9 | 11.8 |
| 11 | 11.9 | 24.5 | 12.1 |
| 12 | 11.4 | 26.2 | 12.4 |
| 13 | 10.9 | 28.7 | 12.8 |
| 14 | 10.4 | 31.9 | 13.1 |
| 15 | 10.0 | 37.4 | 13.5 |
| 16 | 9.7 | 46.9 | 13.8 |
| 17 | 9.2 | 41.2 | 14.2 |
| 18 | 8.9 | 34.1 | 14.7 |
| 19 | 8.5 | 29.9 | 15.1 |
| 20 | 8.2 | 27.5 | 15.6 |
| 21 | 7.8 | 25.3 | 16.1 |
| 22 | 7.5 | 23.6 | 16.6 |
| 23 | 7.2 | 22.2 | 17.2 |
| 24 | 6.9 | 21.1 | 17.7 |
| 25 | 6.6 | 20.0 | 18.4 |
| 26 | 6.3 | 19.1 | 19.0 |
| 27 | 6.0 | 18.2 | 19.8 |
| 28 | 5.8 | 17.5 | 20.6 |
| 29 | 5.5 | 16.7 | 21.5 |
| 30 | 5.3 | 16.1 | 22.5 |
| 31 | 5.0 | 15.4 | 23.7 |
| 32 | 4.8 | 14.8 | 25.1 |
| 33 | 4.5 | 14.3 | 26.8 |
| 34 | 4.3 | 13.8 | 28.7 |
| 35 | 4.1 | 13.3 | 31.3 |
| 36 | 3.9 | 12.9 | 34.4 |
| 37 | 3.7 | 12.4 | 40.0 |
| 38 | 3.5 | 12.0 | 46.6 |
| 39 | 3.3 | 11.6 | 39.1 |
| 40 | 3.1 | 11.3 | 34.7 |
| 41 | 2.9 | 10.9 | 31.1 |
| 42 | 2.7 | 10.6 | 28.7 |
| 43 | 2.5 | 10.2 | 26.6 |
| 44 | 2.4 | 9.9 | 25.2 |
| 45 | 2.2 | 9.6 | 23.8 |
| 46 | 2.0 | 9.3 | 22.6 |
| 47 | 1.9 | 9.0 | 21.6 |
| 48 | 1.7 | 8.8 | 20.8 |
| 49 | 1.6 | 8.5 | 19.9 |
| 50 | 1.4 | 8.2 | 19.2 |
| 51 | 1.2 | 8.0 | 18.5 |
| 52 | 1.1 | 7.7 | 17.9 |
| 53 | 0.9 | 7.5 | 17.2 |
| 54 | 0.8 | 7.2 | 16.7 |
| 55 | 0.6 | 7.0 | 16.1 |
| 56 | 0.5 | 6.8 | 15.7 |
| 57 | 0.4 | 6.6 | 15.2 |
| 58 | 0.2 | 6.4 | 14.8 |
| 59 | 0.1 | 6.2 | 14.3 |
| 60 | -0.0 | 6.0 | 13.9 |
| 61 | -0.2 | 5.8 | 13.5 |
| 62 | -0.3 | 5.6 | 13.2 |
| 63 | -0.4 | 5.4 | 12.8 |

- At C0 3.75 pF the deepest cancellation is 21.3 dB at code 0.
- At C0 5.00 pF the deepest cancellation is 46.9 dB at code 16.
- At C0 6.25 pF the deepest cancellation is 46.6 dB at code 38.

### Trim search against C0

The search runs at 13 MHz into the full sensor with Rm 300 ohm, Lm 12.7mH and Cm 20fF (f0 9.986 MHz). The cancellation is then measured at the picked code, 10 MHz and the motional branch open, as above.

| C0 (pF) | Code | Cancellation (dB) | Transients |
|---|---|---|---|
| 3.75 | failed | code 0 is out of range: C0 lies outside the array's span | |
| 4.00 | failed | code 0 is out of range: C0 lies outside the array's span | |
| 4.25 | 3 | 60.0 | 7 |
| 4.50 | 7 | 45.7 | 7 |
| 4.75 | 11 | 40.0 | 7 |
| 5.00 | 16 | 46.9 | 8 |
| 5.25 | 20 | 41.9 | 8 |
| 5.50 | 25 | 48.6 | 7 |
| 5.75 | 29 | 44.8 | 7 |
| 6.00 | 33 | 42.9 | 7 |
| 6.25 | 37 | 40.0 | 7 |

### Resonance frequency

Lm is set for each f0 with Cm 20 fF, and the same search and check run at every C0. The last columns give the shift from f0 = 10.0 MHz.

| C0 (pF) | Code, f0 9.7 MHz | dB | Code, f0 10.0 MHz | dB | Code, f0 10.3 MHz | dB | Code shift, 9.7 MHz | dB shift | Code shift, 10.3 MHz | dB shift |
|---|---|---|---|---|---|---|---|---|---|---|
| 3.75 | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span |  |  |  |  |
| 4.00 | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span | failed | code 0 is out of range: C0 lies outside the array's span |  |  |  |  |
| 4.25 | 3 | 60.0 | 3 | 60.0 | 2 | 36.6 | +0 | +0.0 | -1 | -23.4 |
| 4.50 | 7 | 45.7 | 7 | 45.7 | 7 | 45.7 | +0 | +0.0 | +0 | +0.0 |
| 4.75 | 11 | 40.0 | 11 | 40.0 | 11 | 40.0 | +0 | +0.0 | +0 | +0.0 |
| 5.00 | 16 | 46.9 | 16 | 46.9 | 16 | 46.9 | +0 | +0.0 | +0 | +0.0 |
| 5.25 | 20 | 41.9 | 20 | 41.9 | 20 | 41.9 | +0 | +0.0 | +0 | +0.0 |
| 5.50 | 25 | 48.6 | 25 | 48.6 | 24 | 38.5 | +0 | +0.0 | -1 | -10.2 |
| 5.75 | 29 | 44.8 | 29 | 44.8 | 29 | 44.8 | +0 | +0.0 | +0 | +0.0 |
| 6.00 | 33 | 42.9 | 33 | 42.9 | 33 | 42.9 | +0 | +0.0 | +0 | +0.0 |
| 6.25 | 38 | 46.6 | 37 | 40.0 | 37 | 40.0 | +1 | +6.6 | +0 | +0.0 |

The least cancellation after trim over C0 and f0 is 36.6 dB, at C0 4.25 pF and f0 10.3 MHz.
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
| 0 | 14.8 | 8.3 | 5.9 |
| 1 | 15.4 | 8.5 | 6.0 |
| 2 | 16.0 | 8.7 | 6.1 |
| 3 | 16.7 | 8.9 | 6.2 |
| 4 | 17.4 | 9.1 | 6.3 |
| 5 | 18.2 | 9.3 | 6.5 |
| 6 | 19.1 | 9.5 | 6.6 |
| 7 | 20.1 | 9.8 | 6.8 |
| 8 | 20.9 | 10.0 | 6.9 |
| 9 | 22.2 | 10.2 | 7.0 |
| 10 | 23.6 | 10.5 | 7.1 |
| 11 | 25.4 | 10.7 | 7.3 |
| 12 | 27.3 | 11.0 | 7.4 |
| 13 | 30.3 | 11.3 | 7.6 |
| 14 | 34.3 | 11.5 | 7.7 |
| 15 | 43.2 | 11.9 | 7.9 |
| 16 | 54.2 | 12.1 | 8.0 |
| 17 | 37.0 | 12.4 | 8.1 |
| 18 | 31.9 | 12.7 | 8.3 |
| 19 | 28.4 | 13.1 | 8.5 |
| 20 | 26.3 | 13.4 | 8.6 |
| 21 | 24.3 | 13.8 | 8.8 |
| 22 | 22.8 | 14.1 | 8.9 |
| 23 | 21.4 | 14.6 | 9.1 |
| 24 | 20.6 | 14.9 | 9.3 |
| 25 | 19.5 | 15.4 | 9.5 |
| 26 | 18.6 | 15.8 | 9.6 |
| 27 | 17.7 | 16.3 | 9.8 |
| 28 | 17.0 | 16.8 | 10.0 |
| 29 | 16.3 | 17.4 | 10.2 |
| 30 | 15.7 | 17.9 | 10.4 |
| 31 | 15.0 | 18.6 | 10.6 |
| 32 | 14.5 | 19.3 | 10.8 |
| 33 | 13.9 | 20.0 | 11.1 |
| 34 | 13.5 | 20.8 | 11.3 |
| 35 | 13.0 | 21.8 | 11.5 |
| 36 | 12.6 | 22.6 | 11.7 |
| 37 | 12.1 | 23.8 | 12.0 |
| 38 | 11.7 | 25.0 | 12.2 |
| 39 | 11.3 | 26.6 | 12.5 |
| 40 | 11.0 | 28.0 | 12.7 |
| 41 | 10.7 | 30.3 | 13.0 |
| 42 | 10.3 | 33.2 | 13.2 |
| 43 | 10.0 | 37.9 | 13.5 |
| 44 | 9.7 | 45.8 | 13.8 |
| 45 | 9.4 | 46.2 | 14.1 |
| 46 | 9.1 | 37.6 | 14.4 |
| 47 | 8.8 | 32.9 | 14.8 |
| 48 | 8.6 | 30.8 | 15.0 |
| 49 | 8.3 | 28.3 | 15.4 |
| 50 | 8.0 | 26.6 | 15.8 |
| 51 | 7.8 | 25.0 | 16.2 |
| 52 | 7.6 | 23.9 | 16.5 |
| 53 | 7.3 | 22.7 | 17.0 |
| 54 | 7.1 | 21.7 | 17.4 |
| 55 | 6.8 | 20.8 | 17.9 |
| 56 | 6.7 | 20.2 | 18.3 |
| 57 | 6.4 | 19.4 | 18.8 |
| 58 | 6.2 | 18.7 | 19.4 |
| 59 | 6.0 | 18.0 | 20.0 |
| 60 | 5.8 | 17.5 | 20.6 |
| 61 | 5.6 | 16.9 | 21.3 |
| 62 | 5.4 | 16.4 | 22.0 |
| 63 | 5.2 | 15.9 | 22.8 |

- At C0 3.75 pF the deepest cancellation is 54.2 dB at code 16.
- At C0 5.00 pF the deepest cancellation is 46.2 dB at code 45.
- At C0 6.25 pF the deepest cancellation is 22.8 dB at code 63.

### Trim search against C0

The search runs at 13 MHz into the full sensor with Rm 300 ohm, Lm 12.7mH and Cm 20fF (f0 9.986 MHz). The cancellation is then measured at the picked code, 10 MHz and the motional branch open, as above.

| C0 (pF) | Code | Cancellation (dB) | Transients |
|---|---|---|---|
| 3.75 | 15 | 43.2 | 7 |
| 4.00 | 21 | 44.8 | 7 |
| 4.25 | 27 | 49.5 | 7 |
| 4.50 | 32 | 40.1 | 8 |
| 4.75 | 38 | 43.7 | 8 |
| 5.00 | 44 | 45.8 | 8 |
| 5.25 | 50 | 48.8 | 8 |
| 5.50 | 55 | 41.5 | 7 |
| 5.75 | 61 | 43.0 | 7 |
| 6.00 | failed | code 63 is out of range: C0 lies outside the array's span | |
| 6.25 | failed | code 63 is out of range: C0 lies outside the array's span | |

### Resonance frequency

Lm is set for each f0 with Cm 20 fF, and the same search and check run at every C0. The last columns give the shift from f0 = 10.0 MHz.

| C0 (pF) | Code, f0 9.7 MHz | dB | Code, f0 10.0 MHz | dB | Code, f0 10.3 MHz | dB | Code shift, 9.7 MHz | dB shift | Code shift, 10.3 MHz | dB shift |
|---|---|---|---|---|---|---|---|---|---|---|
| 3.75 | 15 | 43.2 | 15 | 43.2 | 15 | 43.2 | +0 | +0.0 | +0 | +0.0 |
| 4.00 | 21 | 44.8 | 21 | 44.8 | 21 | 44.8 | +0 | +0.0 | +0 | +0.0 |
| 4.25 | 27 | 49.5 | 27 | 49.5 | 27 | 49.5 | +0 | +0.0 | +0 | +0.0 |
| 4.50 | 32 | 40.1 | 32 | 40.1 | 32 | 40.1 | +0 | +0.0 | +0 | +0.0 |
| 4.75 | 38 | 43.7 | 38 | 43.7 | 38 | 43.7 | +0 | +0.0 | +0 | +0.0 |
| 5.00 | 44 | 45.8 | 44 | 45.8 | 44 | 45.8 | +0 | +0.0 | +0 | +0.0 |
| 5.25 | 50 | 48.8 | 50 | 48.8 | 50 | 48.8 | +0 | +0.0 | +0 | +0.0 |
| 5.50 | 56 | 51.5 | 55 | 41.5 | 55 | 41.5 | +1 | +10.0 | +0 | +0.0 |
| 5.75 | 61 | 43.0 | 61 | 43.0 | 61 | 43.0 | +0 | +0.0 | +0 | +0.0 |
| 6.00 | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span |  |  |  |  |
| 6.25 | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span |  |  |  |  |

The least cancellation after trim over C0 and f0 is 40.1 dB, at C0 4.50 pF and f0 9.7 MHz.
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
| 0 | 14.6 | 8.2 | 5.8 |
| 1 | 15.2 | 8.4 | 5.9 |
| 2 | 15.7 | 8.6 | 6.0 |
| 3 | 16.4 | 8.8 | 6.2 |
| 4 | 17.0 | 9.0 | 6.3 |
| 5 | 17.8 | 9.2 | 6.4 |
| 6 | 18.6 | 9.4 | 6.5 |
| 7 | 19.6 | 9.7 | 6.7 |
| 8 | 20.4 | 9.8 | 6.8 |
| 9 | 21.6 | 10.1 | 6.9 |
| 10 | 22.9 | 10.3 | 7.1 |
| 11 | 24.5 | 10.6 | 7.2 |
| 12 | 26.2 | 10.8 | 7.3 |
| 13 | 28.6 | 11.1 | 7.5 |
| 14 | 31.8 | 11.4 | 7.6 |
| 15 | 37.3 | 11.7 | 7.8 |
| 16 | 47.0 | 11.9 | 7.9 |
| 17 | 42.3 | 12.2 | 8.0 |
| 18 | 34.4 | 12.5 | 8.2 |
| 19 | 30.1 | 12.9 | 8.4 |
| 20 | 27.6 | 13.2 | 8.5 |
| 21 | 25.4 | 13.6 | 8.7 |
| 22 | 23.7 | 13.9 | 8.8 |
| 23 | 22.2 | 14.3 | 9.0 |
| 24 | 21.2 | 14.6 | 9.2 |
| 25 | 20.1 | 15.1 | 9.3 |
| 26 | 19.1 | 15.5 | 9.5 |
| 27 | 18.2 | 16.0 | 9.7 |
| 28 | 17.5 | 16.4 | 9.9 |
| 29 | 16.8 | 17.0 | 10.1 |
| 30 | 16.1 | 17.5 | 10.3 |
| 31 | 15.5 | 18.1 | 10.5 |
| 32 | 14.8 | 18.8 | 10.7 |
| 33 | 14.3 | 19.5 | 10.9 |
| 34 | 13.8 | 20.3 | 11.1 |
| 35 | 13.3 | 21.1 | 11.4 |
| 36 | 12.9 | 21.9 | 11.6 |
| 37 | 12.4 | 23.0 | 11.8 |
| 38 | 12.0 | 24.1 | 12.0 |
| 39 | 11.6 | 25.5 | 12.3 |
| 40 | 11.3 | 26.8 | 12.5 |
| 41 | 10.9 | 28.7 | 12.8 |
| 42 | 10.6 | 31.0 | 13.0 |
| 43 | 10.2 | 34.3 | 13.3 |
| 44 | 9.9 | 38.9 | 13.6 |
| 45 | 9.6 | 52.6 | 13.9 |
| 46 | 9.3 | 43.9 | 14.2 |
| 47 | 9.0 | 36.2 | 14.5 |
| 48 | 8.8 | 33.0 | 14.8 |
| 49 | 8.5 | 30.1 | 15.1 |
| 50 | 8.2 | 28.0 | 15.5 |
| 51 | 8.0 | 26.2 | 15.9 |
| 52 | 7.7 | 24.9 | 16.2 |
| 53 | 7.5 | 23.6 | 16.6 |
| 54 | 7.3 | 22.5 | 17.0 |
| 55 | 7.0 | 21.5 | 17.5 |
| 56 | 6.8 | 20.8 | 17.9 |
| 57 | 6.6 | 20.0 | 18.4 |
| 58 | 6.4 | 19.3 | 18.9 |
| 59 | 6.2 | 18.6 | 19.5 |
| 60 | 6.0 | 18.0 | 20.0 |
| 61 | 5.8 | 17.4 | 20.7 |
| 62 | 5.6 | 16.9 | 21.3 |
| 63 | 5.4 | 16.3 | 22.1 |

- At C0 3.75 pF the deepest cancellation is 47.0 dB at code 16.
- At C0 5.00 pF the deepest cancellation is 52.6 dB at code 45.
- At C0 6.25 pF the deepest cancellation is 22.1 dB at code 63.

### Trim search against C0

The search runs at 13 MHz into the full sensor with Rm 300 ohm, Lm 12.7mH and Cm 20fF (f0 9.986 MHz). The cancellation is then measured at the picked code, 10 MHz and the motional branch open, as above.

| C0 (pF) | Code | Cancellation (dB) | Transients |
|---|---|---|---|
| 3.75 | 16 | 47.0 | 8 |
| 4.00 | 21 | 38.3 | 7 |
| 4.25 | 27 | 40.3 | 7 |
| 4.50 | 33 | 44.7 | 7 |
| 4.75 | 39 | 49.7 | 7 |
| 5.00 | 45 | 52.6 | 7 |
| 5.25 | 50 | 40.2 | 8 |
| 5.50 | 56 | 41.4 | 8 |
| 5.75 | 62 | 44.0 | 8 |
| 6.00 | failed | code 63 is out of range: C0 lies outside the array's span | |
| 6.25 | failed | code 63 is out of range: C0 lies outside the array's span | |

### Resonance frequency

Lm is set for each f0 with Cm 20 fF, and the same search and check run at every C0. The last columns give the shift from f0 = 10.0 MHz.

| C0 (pF) | Code, f0 9.7 MHz | dB | Code, f0 10.0 MHz | dB | Code, f0 10.3 MHz | dB | Code shift, 9.7 MHz | dB shift | Code shift, 10.3 MHz | dB shift |
|---|---|---|---|---|---|---|---|---|---|---|
| 3.75 | 16 | 47.0 | 16 | 47.0 | 16 | 47.0 | +0 | +0.0 | +0 | +0.0 |
| 4.00 | 22 | 56.3 | 21 | 38.3 | 21 | 38.3 | +1 | +18.0 | +0 | +0.0 |
| 4.25 | 27 | 40.3 | 27 | 40.3 | 27 | 40.3 | +0 | +0.0 | +0 | +0.0 |
| 4.50 | 33 | 44.7 | 33 | 44.7 | 33 | 44.7 | +0 | +0.0 | +0 | +0.0 |
| 4.75 | 39 | 49.7 | 39 | 49.7 | 39 | 49.7 | +0 | +0.0 | +0 | +0.0 |
| 5.00 | 45 | 52.6 | 45 | 52.6 | 45 | 52.6 | +0 | +0.0 | +0 | +0.0 |
| 5.25 | 51 | 57.2 | 50 | 40.2 | 50 | 40.2 | +1 | +17.0 | +0 | +0.0 |
| 5.50 | 56 | 41.4 | 56 | 41.4 | 56 | 41.4 | +0 | +0.0 | +0 | +0.0 |
| 5.75 | 62 | 44.0 | 62 | 44.0 | 62 | 44.0 | +0 | +0.0 | +0 | +0.0 |
| 6.00 | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span |  |  |  |  |
| 6.25 | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span | failed | code 63 is out of range: C0 lies outside the array's span |  |  |  |  |

The least cancellation after trim over C0 and f0 is 38.3 dB, at C0 4.00 pF and f0 10.0 MHz.
8 searches failed, and that figure leaves them out:

- C0 6.00 pF, f0 9.986 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.25 pF, f0 9.986 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.00 pF, f0 9.700 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.25 pF, f0 9.700 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.00 pF, f0 10.000 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.25 pF, f0 10.000 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.00 pF, f0 10.300 MHz: code 63 is out of range: C0 lies outside the array's span
- C0 6.25 pF, f0 10.300 MHz: code 63 is out of range: C0 lies outside the array's span
