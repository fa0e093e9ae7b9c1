# Soarelle design notes

Design failures met while building the first cut, each with its cause and its fix. Figures are
from the schematic at typical (tt, 1.8 V, 27 °C) unless a note says otherwise.

## Enable net shorted to the EN pin

The first top level named the buffered enable `en`, next to the pin `EN`. ngspice folds names to
lower case, so the two were one net and the inverter that drives `en` fought the pin's 100 ohm
source. The buffered nets are now `enable` and `enable_b` at the top level. Blocks below the top
keep `en` and `en_b` as their own port names, which is safe because a subcircuit's ports are local.

## Wide devices without a model bin

An instance wider than 100 µm in total finds no model bin in the kit ("could not find a valid
modelname"), whatever its finger count, and fingers narrower than about 7 µm on a wide device stop
the BSIM model with "u0 not positive". Wide devices are therefore repeated instances of at most
96 µm, each with fingers of at least 7 µm.

## VQ too low with a short follower device

The first driver put the shunt device's gate straight on the drain of the low-threshold input
device. With that drain low, the short input device lost Vgs and VQ settled at 0.30 to 0.33 V in
place of about 0.4 V. A small level shifter now sits between the drain node and the shunt gate,
and VQ reads 0.389 V at tt in the driver's own testbench.

## Driver gain below one

The P and N followers have a gain of 0.862 from EXC to their outputs, because the input devices
sit in the substrate and see body effect. The
sensor sees about 43 mV in place of 50 mV, so the motional currents are 14% below the signal-level
table (126 µA in the 300 ohm of the wake bench). Every readout figure is a ratio to the measured
motional current, and P and N match, so no row moves. A class-AB output stage was not needed for
this current and the followers run class A at about 280 µA each.

## Transimpedance below Rf

With Rf drawn for 1.94 kohm the TIA's own testbench read 1.82 kohm at 10 MHz, because the loop
gain at 10 MHz is about 40 and the conveyor loses a few percent of its current at A. Rf is now
drawn for 2.06 kohm (res_high_po 0.69 by 3.35 µm, its DC value at tt from the kit model), and the
whole circuit reads 1906 ohm in `tz` at tt, which keeps the corner spread that the plan budgets
around 1.94 kohm.

## Noise over the limit at the first integration

The first whole-circuit noise run read 10.5 pA/√Hz at tt. The two 50 kohm midpoint resistors of
the VQ replica (2.5 pA/√Hz each) and the VOCM divider (1.6 pA/√Hz each) led the list after the
conveyor's sinks and Rf, because VQ and VOCM reach A and B through loops whose halves do not match
when the sensor is removed. The midpoint now has 7.7 pF and VOCM 2 pF, which puts both poles below
2 MHz, and the total reads 9.82 pA/√Hz at tt. The conveyor's share is 7.6 pA/√Hz, above the 6.3
that the second review budgets with equal halves. Its largest terms are the resistor sinks on A
and B and the regulation amplifiers. The noise row still misses at ss_hot and ff_hot.

## Input common-mode loop margin in the whole circuit

The conveyor's input common-mode loop had 58° of margin against an ideal TIA, but 41.5° against
the real one, whose inputs carry more capacitance and whose own CMFB shares the common mode
through Rf. A 0.4 pF PMOS capacitor on the loop's amplifier output sets its dominant pole, and
the margin is now 67° at tt and 60° at ff_hot. With both loops closed the TIA's CMFB loop gain is
only about 2 at low frequency, because the input loop holds the other end of Rf. The output common
mode still settles within 10 mV (`wake_cm`).

## Power-down current at ff_hot

The first full sign-off run read 2.15 µA in power-down at ff_hot against 1 µA. Short-channel
devices that are off with a full supply across them leaked: the twelve trim inverters of the
array (about 0.1 µA each), the 20 µm switch of the conveyor's fixed output source (0.9 µA), the
VOCM divider switch and the enable inverters (0.3 µA each). These are static, so they now have
0.5 µm channels, and the row reads 27 nA at ff_hot.

## Start-up supply current that never settled

The start-up bench read 20 µs at ff_cold because the supply current alternated by 2% from one
20 ns time step to the next. The same run with gear integration settles in 0.39 µs with the same
mean current, so this was trapezoidal ringing, not an oscillation. The start-up deck now uses
gear. The other transient decks step at 1 ns or less and measure over whole periods.

## Test current that the simulator misreports

The swing bench first read its test current as `@itest[current]`. After `alterparam` and `reset`
that vector kept the source's DC value, so the large-signal transimpedance came out near 1e18 ohm.
The test current now flows through a 0 V source, whose branch current is the one simulated.

## Harmonic leaking from the fundamental

A second harmonic fitted on its own, beside a slope term, picked up 0.3% of the fundamental,
because a slope is not orthogonal to a sine over whole periods. The fundamental and its
harmonics are now fitted together, and a unit test holds a 0.5% harmonic beside a large
fundamental to 1% of its value.

## Readout deck without a resonance

ngspice does not define `pi` in a `.param` expression, so the readout deck failed to parse.
The series resonance of 12.7 mH and 20 fF is written as a number, and the post script fits at the
same frequency.

## VQ follows the process, the conveyor's sinks do not

In the first cut VQ came from a follower's Vgs, so it spread from 0.22 V at ss_cold to 0.57 V at
ff_hot, while the conveyor's input sinks are resistors sized for 0.4 V. At ff_hot the regulation
loop of input A ran out of range (A sat 87 mV below VQ), which failed zin, tz and function. At
ss_cold the sink on A carried about half its current and clipped on large signals, which failed
swing_b. The driver now makes VQ as 20 µA into thirteen units of the A sink's resistor, and the
followers are AC-coupled with a servoed gate line, so every sink carries a fixed multiple of
IBIAS. VQ now reads 0.34 to 0.44 V over the five corners (operating point of the whole circuit).

## Half B of the conveyor

The second review of the plan showed that half B, at a quarter of A's current, cannot carry the
−i/2 that the input common-mode loop puts through it. The first cut runs B's sink at 128 µA and
both steered output sources at 128 µA with equal transconductance, and a fixed source of 132 µA
feeds in_p for the rest of A's 260 µA sink. The own row swing_b compares the transimpedance for
167 µA peak on 70 µA of DC with that for 10 µA and reads 0.8% at tt. A copy of the conveyor with
B's sink and source cut to a quarter read 13.9% there, with tz down to 899 ohm because those
sizes also unbalance the DC at in_n, so the row sees such a half.

## Conveyor and TIA for the designed VQ

The notes below come from block testbenches of the conveyor and TIA with VQ made the way the
driver now makes it (a reference current into a chain of the A sink's resistor units), the real
bias block and array, and an ideal driver.

- The conveyor's PMOS bias line was starved at ss_cold and 1.62 V. A standard PMOS diode with
  0.25 V of degeneration needed more than the supply, and the NMOS mirror below it was left with
  0.06 V. The diode is now wider, with 0.12 V of degeneration.
- The regulation loop of input A died at ff_hot (loop gain 0.7, zin 109 ohm). With VQ at 0.35 V
  the input pair kept only 0.11 V of headroom. A 0.12 V resistor level shift in each gate
  follower and longer, wider input devices fixed it.
- The input common-mode amplifier ran in triode at ss_cold, where the steered sources' gates must
  sit near 0.25 V. The steered sources now have a lower source-gate voltage and a smaller resistor
  drop, and the pair is low-threshold. An NMOS follower level shifter was tried first and dropped,
  because body effect ran it out of range at ff_hot and it compressed the swing by 14 %.
- Low-threshold PMOS sources with their gates at VDD leaked 0.47 µA at ff_hot. They are now
  standard devices, and the low-threshold fixed source has a standard switch in series.
- The output CMFB had a loop gain of about 2, because Rf ties the output to the input common
  mode that the conveyor holds. A single stage cannot reach 20, so the CMFB is now a two-stage
  amplifier. Its first version sat 12 mV low, because its mirror and the sources it drove ran at
  different drain voltages. The mirror load now runs at the same current density.
- The input common-mode loop kept only 33° at ff_hot once the CMFB was made slow, and a larger
  dominant capacitor made it worse, which showed two poles under the crossover. A lead zero and
  more amplifier current restored it.
- The regulation loops fell to 15 to 26° at ss_cold once their gain was raised. A shorter
  lead-zero resistor and a larger capacitor restored them.
- The vq and A devices of the regulation amplifier sit at different drain voltages, so
  channel-length modulation leaves A up to 13 mV off vq. A small extra vq device centres it, to
  +10 and −5 mV over the corners.
- Tripling the bias filter capacitors saved 0.3 pA/√Hz but stretched wake-up from 1.0 to 1.67 µs,
  because the input impedance settles with the tail bias. Only the fixed source's line keeps the
  slow filter.

## Drawing the core

- The Magic generator takes the width of one finger, so the script passes w/nf.
- gencell places an instance by a fixed corner, not its origin, so each instance is centred on
  its bounding box after placement.
- Below l = 0.26 µm with several fingers, the generator alternates the gate contacts top and
  bottom at a wider finger pitch. The gates are strapped on both sides.
- A MIM capacitor must stand 1.34 µm from unrelated metal3 (capm.11), so the unit pitch went from
  7.2 to 7.7 µm.
- Symmetric via1 pads at a 0.44 µm finger pitch broke metal2 spacing. Via1 now takes its metal2
  overlap from the strap.
- Adjacent A and B lines in the array coupled 446 fF between the two inputs. A VSS line between
  them brought it to 172 fF.
- The generator's folded resistor repeats l in every segment and leaves the ends without metal,
  and series segments would add 3.6 % of end resistance. The long resistors are drawn straight and
  turned on their side.
- The first conveyor drawn, the first cut's, read 107 ohm for zin_core at ff_hot, on the schematic
  too, because the input device of A's regulation amplifier left saturation. The resized conveyor
  reads 30.7 ohm there.

## Driver with the designed DC level

- PMOS switches at the gate line's level never turned on, because the line sits at 0.7 to 1.1 V
  and a standard PMOS has a threshold near 1 V. The follower gates now precharge through a
  low-threshold transmission gate, and the class-AB gates through NMOS switches.
- The PMOS follower that drives the gate line needed 1.1 V of source-gate voltage, so the servo
  output sat at VSS and DRIVE stood 150 mV high. It is now a low-threshold device.
- The servo's input pair fell into triode at ff_hot with standard NMOS loads and left 69 mV of
  offset. The loads are now low-threshold devices with longer channels.
- A current-starved precharge timer ran three times fast at ss_hot, because the bias line
  undershoots during the boost. The timer is now an RC from the enable line, which also lags a
  supply ramp with EN tied high and so precharges at power-up too.
- Switching the line follower's current at release stepped the line by 60 mV. Its current is now
  constant, and only the servo's tail runs four times harder during the precharge.
- A class-AB source in strong inversion gave a peak of 1.17 times its quiescent current at 1.7 %
  of compression. A wide device near weak inversion on its own bias line replaced it.
- The class-AB bias line at 10 µA took about 1 µs to charge the class-AB gates, and wake_amp read
  2.32 µs at ss_cold. The line now carries 40 µA.
- The conveyor's reference pair kicked vq by 3 mV at release, and vq then recovered through a
  0.8 µs filter. The filter now corners at 400 kHz and is bypassed during the precharge.
- A longer servo pair raised the driver's noise share from 2.0 to 2.6 pA/√Hz, because its gate
  capacitance coupled tail noise into vq. It was reverted.
- `@device[id]` in a `let` after a transient gives the last value, not the waveform, so the
  classab bench takes the quiescent current from an operating point.

## Noise at ff_hot, three attempts

The noise row binds at ff_hot, where VQ is lowest (about 0.36 V) and the resistor sinks' noise,
√(4kT·I/V), is highest.

| Attempt | Change | in_pa at ff_hot | Run |
|---|---|---|---|
| 1 | first cut | 12.6 pA/√Hz | `signoff run signoff/soarelle.toml`, schematic |
| 2 | designed VQ, sinks at fixed multiples of IBIAS | 10.77 pA/√Hz | `signoff run signoff/soarelle.toml`, extracted core |
| 3 | regulation amplifiers at twice the current | 9.55 pA/√Hz | `signoff sim signoff/soarelle.toml noise --corner ff_hot`, extracted core |

In the third attempt the largest terms at ff_hot were the A sink (4.0 pA/√Hz), each Rf (3.5),
the B sink (2.9) and the steered sources (2.3 each), with the regulation amplifiers' input pairs
below 1.8. Doubling the amplifiers' current (about 1.3 mA in all) took 1.2 pA/√Hz off the
conveyor's share. The resistor sinks and sources with the Rf pair leave a floor near
8.2 pA/√Hz at ff_hot, so the 8.5 pA/√Hz budget is out of reach with a class-A input. A class-AB
input or a conveyor current gain with Rf halved would be needed.

Failures met on the way:

- The regulation loop of A fell to 33° at ss_cold once the amplifier's gm doubled, because its
  crossover moved to 200 MHz. A second lead capacitor and a shorter lead resistor give 55°.
- swing_b rose to 1.93 % at ff_hot with the doubled gate followers. A shorter level-shift resistor
  and wider sink switches bring it to 1.72 %.
- Longer bias filters cut their noise but stretched wake_amp to 2.26 µs, because the tail and
  load currents set A's offset against vq and each millivolt is 3.3 µA in the 300 ohm stand-in.
  The filters are now bypassed for about 0.86 µs after enable. A first bypass had its delay
  capacitors wired as diodes, held the switches on and read 12.9 pA/√Hz. A bypass of 0.55 µs
  ended before the bias lines had settled.
- Narrower changes were tried and dropped: B and the steered sources at 140 µA (swing_b 1.92 %),
  A's sink at 280 µA (swing_b 1.83 %, zin 43.4 ohm), twice the TIA input pair (TIA margin 59°),
  more source degeneration (input common-mode loop gain 3.02 at ss_hot).

## Noise with the sensor in place

With the noiseless sensor in place at its series resonance, the noise bench reads 28.3 pA/√Hz at
300 ohm and 14.1 pA/√Hz at 1 kohm at ff_hot. At resonance the motional branch is Rm alone, so
the voltage noise on DRIVE reaches A through it. A contribution run of the same deck showed that
the bias reference leads (the driver's mirror diode at 10.4 pA/√Hz and the bias tree's mirrors at
about 6 each), through the followers' current sources and a gate-line filter whose 2.5 MHz corner
removes too little at 10 MHz. The specification's row excludes the sensor, so no row moves. A
lower filter corner, bypassed during the precharge, is the next step for the datasheet figure.

## Wake-up at one tone phase, and the DC current at ff_hot

The whole-circuit run showed wake_phase_amp at 2.03 µs at ss_cold with EN 75 ns late, and idc at
36.9 µA at ff_hot (`signoff run signoff/soarelle.toml`, extracted core).

- At that phase the output amplitude sagged by 1 % between 1.8 and 2.2 µs, while the DC current
  in the 300 ohm decayed with the follower gates' time constant of 0.43 µs at the slow passives.
  The gate-bias resistors are now 20 kohm in place of 30 kohm, which puts the coupling corner near
  750 kHz at typical. wake_amp then reads 1.30 to 1.36 µs at all four phases at ss_cold, and noise
  stays at 9.56 pA/√Hz at ff_hot (`signoff sim`, one bench at a time).
- The DC current at ff_hot comes from SENSE, not DRIVE: the regulation amplifier holds A 7 mV
  below vq at ff_hot and 8.5 mV above it at ss_cold, while DRIVE stays within 5 mV of vq. As a
  trial, the servo's reference was switched from vq to SENSE once the precharge ends. idc then
  read 7 to 13 µA at every corner, but wake_amp at ss_cold rose to 2.29 µs, and the servo's loop
  probe read a low-frequency gain of −31, because the 300 ohm closes a second path from the gate
  line to SENSE. The trial was not taken, because it changes the architecture and needs a review
  first. idc stays in the pending list.

## DC current in the 300 ohm, three attempts

The first attempt (the width of one vq-side device, XPR4) centred A's offset against vq at tt,
and left idc at 31.6 µA at ss_cold and 36.9 µA at ff_hot, on opposite sides of zero. An
operating-point deck of the whole circuit with 300 ohm from DRIVE to SENSE (schematic, one run a
corner) split the error. DRIVE stays 2 to 5 mV above vq, and SENSE moves from 14 mV above vq at
ss_cold to 9.5 mV below it at ff_hot. The regulation amplifier at A has a DC gain of only about
10, and its output oa sits near the edge of one device's range at each extreme: the load XNLA
keeps 62 mV of Vds at ss_cold, and the input device XPAA 0.26 V of Vsd at ff_hot.

- Second attempt: a smaller level shift between the gate followers and the common-gate devices
  (XRLSA and XRLSB at l = 1.5 and 1.0 in place of 2.5) lifts oa by 36 to 54 mV. idc fell to 21
  and 17 µA at ss_cold, but rose to 49 and 55 µA at ff_hot, because XPAA then runs short of Vsd.
  Dropped.
- Third attempt: the load's degeneration drops from 0.26 to 0.18 V (XRLDA and XRLDB at l = 2.5 in
  place of 3.8), which gives XNLA 0.13 V at ss_cold, and XRLDD (l = 13.1 in place of 19) recentres
  the mirror ratio. The spread over the corners fell from 69 to 61 µA. idc reads 31.8 µA at
  ss_cold and 29.8 µA at ff_hot (`signoff sim signoff/soarelle.toml wake`, extracted core), noise
  9.66 pA/√Hz at ff_hot against 9.55 before, and every stability margin holds at ff_hot. Taken.
- At the crossings idc still misses, at 40.5 µA (ss, −40 °C, low passives, was 42.3) and 48.0 µA
  (ff, 85 °C, high passives, was 54.9). They stay in the pending list. The fix is a higher DC gain
  at A, by a cascoded regulation amplifier or a slow offset servo, and either changes the
  conveyor's architecture.
- The cascoded bias mirrors of the driver idle current (below) moved ib_cnv as well. Since then
  idc reads 31.6 µA at ss_cold and 27.4 µA at ff_hot (CI run of commit 3bdb548), and 40.7 and
  45.7 µA at the two crossings (wake bench, `signoff sim` with the crossings configuration,
  extracted core).

## Driver idle current

The followers' current sources idled at 242 µA at ss_cold, 271 µA at tt and 291 µA at ff_hot
(operating point, schematic), against the 250 to 280 µA window of the architecture's Driver
section. The window is taken on the source alone, since its current is the input device's and
sets the follower's noise; the class-AB source adds about 50 µA beside the loop (40 µA until the
class-AB change at the end of this section). Three parts added
up, each a mirror whose output drain moved with the supply and process while its diode stayed at
one Vgs:

- the bias tree's XNM, whose drain pg sat at 0.31 V at ss_cold and 0.86 V at ff_hot against its
  diode's 0.77 and 0.68 V, so ib_drv ran 9.41 to 10.15 µA;
- the driver's NMOS mirror XNM0 to XNM4, with pbd at 0.37 V at ss_cold and 0.93 V at ff_hot
  against 0.72 V on its diode, −3.6 and +2.7 % against tt;
- the followers' PMOS sources, with 0.23 V of Vsd at ss_cold and 0.83 V at ff_hot against 0.53 and
  0.37 V on XPB, −3.0 and +1.4 %.

Attempts, each measured with an operating point at the five corners:

1. Every NMOS mirror on ib_drv at three times the length (w = 12, l = 3): 247 and 289 µA. Not
   taken.
2. The bias tree's NMOS pair at l = 4, every mirror on ib_drv at l = 4 (w = 16) and the PMOS
   sources and XPB at l = 2 with twice the width: 253 to 278 µA, inside the window. But the wake
   bench then read wake_amp 2.47 µs at tt and 2.81 µs at ss_cold against 2 µs. ib_drv carried 16
   times its gate area and settled 1.04 µs after enable in place of 0.38 µs, because the 0.15 µs
   boost no longer charged it, and pbd, the gate lines and vq came late after it. Not taken.
3. Low-threshold cascodes on the mirrors that set a designed current: in the bias tree on XNR
   and XNM, in the driver on the reference XNB, on XNM0 to XNM4 and on the class-AB line XNA0 to
   XNA3. Each cascode's gate sits on its diode node, and being wide and low-threshold it holds
   every bottom drain at the diode's own 0.16 to 0.20 V, so the copies no longer see pg or pbd.
   ib_drv now reads 9.89 to 10.02 µA and the sources 257 µA at ss_cold, 268 µA at tt and 274 µA
   at ff_hot, with XPB at w = 66.1 to centre them. The vq mirror XNR0 and XNR1 has no cascode,
   because pr sits at 0.15 V at ss_cold; its units are narrowed to w = 3.64 for the 10 % that its
   higher drain adds, and vq reads 0.339 to 0.448 V (0.336 to 0.443 V before). Taken. The gate area on ib_drv
   grows by a quarter, and wake_amp read 1.57 µs at tt, 1.41 µs at ss_cold and 1.66 µs at
   ff_hot (`signoff sim signoff/soarelle.toml wake --corner NAME`, with the class-AB line still
   at 40 µA). After the class-AB change below, the clean-clone CI run of commit 3bdb548 read the
   sources at 257 to 273 µA and wake_amp at 1.41 to 1.76 µs, the highest at ff_cold.

The own rows driver_idle_p and driver_idle_n (classab bench) hold the window at every corner.
A bigger boost for ib_drv (60 µA in place of 30 µA) was also tried with the third attempt and
made wake_amp worse, 1.76 µs at tt, so the boost stayed.

The first clean-clone CI run after the third attempt failed one row: classab_gain read 1.18 % at
ff_hot against 1 % (0.954 % before). The gain at the 50 mV tone into 160 pF had leant on the
291 µA that the sources drew there. The class-AB line went from 40 to 50 µA (a fifth unit XNA4),
so each class-AB source idles near 50 µA in place of 40, while the sources stay in the window.
At ff_hot classab_gain then reads 0.80 % and classab_peak 1.20, and the driver loop's phase
margin 48.9° (50.0° before). Sixty µA read 0.57 % and 1.17 with 47.8°, and three coupling
capacitors in place of two at 40 µA read 1.02 %; neither was taken (`signoff sim
signoff/soarelle.toml classab|stab --corner ff_hot`).

## Array span on the extracted core

The model bench fits the array from drive_n into A at every code on the extracted core. At tt
code 0 read 3.84 pF and code 63 6.98 pF, against 3.6 and 6.5 pF drawn, because the wiring and
the units' fringe add about 0.25 pF to the fixed part and the effective LSB is 49.7 fF. The
transistor trim search then failed at C0 = 3.75 pF with code 0 out of range, and trim_range
could not be met (`signoff sim signoff/soarelle.toml cancel --corner tt --at c0=3.75p`).

- Six fixed units were taken out (72 in place of 78) and the B dummy lost the same six, so it
  still copies A's load. Their twelve places in the grid are spare units tied to VSS like the
  ring, so the grid and its common centroid are unchanged.
- Code 0 now reads 3.54 pF and code 63 6.67 pF at tt (model bench fits). The transistor search
  picks code 5 at 3.75 pF (40.3 dB), 31 at 5 pF (43.1 dB) and 56 at 6.25 pF (39.8 dB), and
  cancel at C0 = 5 pF reads 39.2 to 43.1 dB over the five corners (`signoff sim`, cancel bench,
  extracted core). trim_range reads 36.8 dB on the model at tt.

## Crossings

Each block's shortest benches were run once at the crossings of the specification's ranges, with
all four leaves extracted and folded, with `signoff sim signoff/crossings/soarelle_crossings.toml
zin tz noise wake swing zout pd --corner NAME --samples 0` on commit 41138a2. The file adds three
corners to the sign-off configuration and stays out of `make test`.

| Figure | ff, 85 °C, 1.62 V | ss, −40 °C, low passives | ff, 85 °C, high passives | Limit |
|---|---|---|---|---|
| zin | 47.0 ohm | 28.0 ohm | 39.7 ohm | ≤ 60 ohm |
| tz | 1725 ohm | 1655 ohm | 2374 ohm | 1600 to 2400 ohm |
| noise | 9.71 pA/√Hz | 7.65 pA/√Hz | 8.59 pA/√Hz | ≤ 10 pA/√Hz |
| wake_cm, wake_amp | 0.49, 1.36 µs | 0.73, 0.87 µs | 0.86, 1.75 µs | ≤ 2 µs |
| idc (own row) | 14.3 µA | 40.4 µA | 44.7 µA | ≤ 35 µA |
| swing_b (own row) | 1.48 % | 1.18 % | 0.95 % | ≤ 2 % |
| zout (own row) | 34.2 ohm | 18.5 ohm | 31.4 ohm | ≤ 30 ohm |
| pd | 0.091 µA | 0.008 µA | 0.096 µA | ≤ 1 µA |
| noise_in_300 (own row) | 29.5 pA/√Hz | 21.8 pA/√Hz | 27.7 pA/√Hz | ≤ 22 pA/√Hz |

- tz read 1598.5 ohm at ss_cold with low passives, with Rf at 2.14 kohm. Rf was then made 0.9 %
  longer.
- idc misses at two crossings for the cause given under the DC current in the 300 ohm above, and
  stays in the pending list.
- The zout row was run again on commit c769b01, after the bench's follower nodes were renamed
  (see the driver's output impedance read through the TIA's outputs, below). It misses at the two
  hot crossings and is in the pending list.
- noise_in_300 misses at the hot crossings as it does at ff_hot.
- The first cut read zin 127 ohm at ff, 85 °C and 1.62 V, and tz 1572 ohm at ss_cold with low
  passives, both from the spread of VQ.

## Trim at the bench's own excitation

The trim tester wrote EXC_N at 50 mV into every deck, and the pretrim deck set it back to 50 mV
for its second run, whatever amplitude the bench gave. With EXC_N 1 % low the array must supply
1 % more capacitance, so a tester that assumes 50 mV lands one code short and reports a figure for
an excitation that the bench does not have. The tester now reads SIGNOFF_AMP_P and SIGNOFF_AMP_N
like the sensor's values, and every deck turns EXC_N off with `drive_n=0`, so the amplitudes stay
the bench's own. A unit test runs the tester's decks on an ideal array and picks code 30 at 50 mV
and code 32 at 49.5 mV. On the transistors, with the core extracted, the own row cancel_exc_n_low
reads code 32 and 46.3 dB at tt (`signoff sim signoff/soarelle.toml cancel --corner tt --at
amp_n=49.5m`).

## Conveyor tail and load filters for the noise with the sensor in place

A contribution run of the sensor-in-place noise at ff_hot (the noise deck with the 300 ohm run
first and its contributions written, `signoff sim` on the schematic) read 29.4 pA/√Hz, with the
conveyor's share at 22.3: the tail and load filter resistors XRPF and XRLF at 7.1 and 6.8, the
load replica's XNRC at 4.2, each load degeneration resistor at 3.9, each load device at 3.7, the A
sink at 3.7 and the tail mirror XNBP at 3.7. Every variant below was run the same way, and the
wake bench at ss_cold on the schematic (wake_amp 1.71 µs before any change).

| Variant | XRPF, pbf | XRLF, ldf | in_300 at ff_hot | wake_amp at ss_cold |
|---|---|---|---|---|
| before | 0.35 × 160, 2.1 pF | 0.35 × 80, 2.1 pF | 29.38 pA/√Hz | 1.71 µs |
| 1, filters sized by their noise | 0.35 × 17.5, 38 pF | 0.35 × 32, 21 pF | 29.14 | 3.56 µs |
| 2, the tail line alone | 0.35 × 17.5, 38 pF | as before | 28.88 | not run |
| 3, half the capacitance | 0.35 × 55, 12.6 pF | 0.35 × 66, 8.4 pF | 29.22 | not run |
| 4, longer resistors | 0.35 × 200 | 0.35 × 170 | 28.17 | 2.11 µs |
| 5, longer still | 0.35 × 300 | 0.35 × 300 | 27.49 | 2.15 µs |
| 6, the load line alone | as before | 0.35 × 170 | 28.47 | 1.91 µs |

- A large capacitor removes the filter resistor's own term but grounds the load and tail gates
  at 10 MHz. The load degeneration resistors then rose from 3.9 to 4.9 pA/√Hz each, and the
  vq terms rose with them, so the total moved by 0.2 to 0.5 pA/√Hz.
- A longer resistor on the same capacitor lowers both its own term and what the line brings from
  upstream, at no cost in area, but it adds its time constant to a wake-up that has no room for
  it. At ss_cold the tail line pbf leaves VDD only 0.4 µs after enable and settles near 0.6 µs,
  the load line ld starts only once the tail has settled, and the bypass opens at 0.78 µs while
  ldf is still 50 mV short (variant 6, lines probed in a copy of the wake deck).
- None was taken. Lowering the conveyor's line noise first needs a faster tail line at enable,
  for example a pull-down on pbf that is several times stronger while the bypass runs, which
  changes the conveyor and needs its own review. The row stays listed in `signoff/pending`.

## Drawing the bias tree and the TIA

Both leaves are drawn with the row and channel procedures that the core's script used, now shared
in `layout/draw.tcl`. The move left the core's GDS unchanged (a KLayout XOR over every layer found
no difference).

- The first MIM wiring broke two rules: metal3 that is not the bottom plate must keep 1.34 µm from
  the MIM layer (capm.11), and the bottom plate's own stub must keep 0.4 µm from the wide plate
  (met3.3d). The top plate now drops to metal3 1.4 µm out, in a 1 µm margin left of each unit,
  and the bottom-plate stub sits 0.6 µm out. The top plate cannot leave on the right, where the
  generator puts the bottom plate's metal4 strip.
- The bias bench's read currents alternated between 9.51 and 10.26 µA from one time step to the
  next at ss_cold under the trapezoidal rule, around the right mean. The deck uses Gear.
- The pg mirror's units with two fingers made the widest row. One finger a unit gives a leaf of
  127 × 89 µm, 11 % smaller. On its extracted layout each output reads within 1.16 % of IBIAS at
  every corner (own row bias_currents, `signoff run signoff/blocks.toml`).
- The MOS wiring assumed a finger pitch of l + 0.33 µm for interleaved fingers, but the generator
  keeps 0.48 µm up to l = 0.19 µm. With the TIA's 0.18 µm input pair the vias sat off the
  stripes (16 KLayout and 224 Magic m1.2 errors). The pitch is now max(l, 0.19) + 0.29 µm.
- In the first TIA layout each row's track order followed the first appearance of its nets, so
  OUT_P and OUT_N had other neighbours and lengths (99.7 against 104.6 fF). Each pair now sits
  between matching neighbours and its tracks run the full row length. The outputs match within
  1.3 % and in_p and in_n within 0.3 %.
- A floating 1 A test source read 4038 ohm, twice Rf, because each side took the whole current.
  The TIA bench drives 0.5 A, the ±i/2 that the conveyor hands over.
- The TIA alone read 1712 ohm at ff_cold on its extracted layout against its own row's 1720
  ohm, because Rf is low there and nothing of the conveyor's loss is present. Rf at 3.56 µm gave
  1756 ohm there but 2339 ohm for the whole macro at ss_hot against 2400. At 3.51 µm the TIA
  alone reads 1736 ohm at ff_cold and the macro 2313 ohm at ss_hot (`signoff sim`, core, bias tree
  and TIA extracted).

## Filtered and drawn driver, not taken

The driver's bias lines were filtered for the noise with the sensor in place, and the result was
drawn. Neither is in the macro yet, because the drawn driver misses the wake-up at ss_cold.

- The source gate lines pbp and pbn got 100 kohm into three 31 µm units (near 210 kHz), the
  replica's line 200 kohm into one unit, each with an NMOS bypass on pre. The pbd mirror went to
  100 µA so it slews the larger capacitors. vq's XRFV went from 110 to 80 kohm with a third
  capacitor at the same time constant, and a new 1.5 MHz filter keeps the reference mirror's
  noise off vq. The gate-bias resistors were halved with ten coupling units a side.
- A filter on the level-shifter sinks' gate took the bias tree's kick, so ib_drv and everything
  after it started 0.5 µs late (wake_amp 4.4 µs at ss_cold). Removed.
- A filtered class-AB line (160 kohm, 3.9 pF) took the charge that fp_i pushes onto the class-AB
  gates at enable, and wake_amp read 3.6 µs at ff_hot. The class-AB gates rest on pba as before.
- Twice the coupling charge on the line pull-up's 120 µA left the line 146 mV high at release and
  wake_amp at 2.26 µs at ss_cold. At 180 µA, held constant, it read 1.71 to 1.86 µs.
- In the drawn driver the alphabetical spine order put gap beside gn, which gave a 0.72 %
  systematic P/N gain error; an order with each pair between quiet nets gives 0.096 % and 0.084°
  over 10 samples. The drawn wiring cost the N follower loop 9° (43.4°), and a second lead
  capacitor a follower brought it to 61.7°.
- With that driver the noise with the sensor in place read 24.8 pA/√Hz at ff_hot on its
  schematic and 24.5 with the driver extracted (19.5 at tt), the driver's share falling from 15.0
  to 10.3. The rest comes from the conveyor (20.8), the TIA (6.7) and the bias tree (4.5).
- Extracted, wake_amp read 2.11 to 2.20 µs at ss_cold at all four tone phases (1.71 to 1.86 on its
  schematic), and 1.56 µs at ff_cold. The precharge ends about 0.2 µs later (2.27 against 2.03
  µs), and vq, the line and the servo then settle with a tail of about 0.7 µs. Why the timer runs
  long was not established; its MIM units are drawn as two halves each, since the generator
  stops at 30 µm, which adds edge capacitance. A shorter timer (150 µm in place of 180)
  read 2.21 µs, and a longer one 2.11 to 2.18 µs, so the release time is not the cause. Not
  taken. The macro keeps the schematic driver with its estimated wire loads, and the noise row
  and the drawn driver stay in `signoff/pending`.

## First clean-clone run with the drawn bias tree and TIA

The first `.ci/run` in a clean clone with the bias tree and the TIA extracted (commit 38683d2,
1124 s, 125.6 core-minutes) failed two items, both new with the drawn leaves:

- The model bench stopped at ff_cold with a poor wake-up fit (2.61 % rms against 2 %). The
  output showed a burst of 12 % of its final amplitude at 0.35 µs after enable, one period long,
  then went quiet again before it woke at 0.5 µs, and a delay with one time constant cannot hold
  that. The fit now starts at the last quiet period (below 10 % of the final amplitude) before the
  rise, and reads 0.57 % rms at ff_cold on the same run. A unit test plants such a burst.
- The planted divider fault no longer failed pd, because it patched the bias tree's schematic and
  the macro now simulates the bias tree from its layout. The same slip is now planted in the
  layout script, and pd reads 23.6 µA at ff_hot with it.
- Start-up after a 1 µs supply ramp at ss_cold reads 1.985 µs against 2 µs with the bias tree
  extracted, against 1.30 µs with it as a schematic and 1.32 µs with only the TIA extracted
  (`signoff sim signoff/soarelle.toml startup --corner ss_cold --at ramp=1u`, each variant in a
  copy). The supply current reaches its final value with a tail of about a microsecond, 1.2 %
  short at 1.8 µs after the ramp, where the schematic has settled by 1.5 µs. KLU, the shorter run
  and noopiter were each taken out and changed nothing. The row was met with 15 ns to spare. The
  cause was found later (start-up held back by the boost copies, below).

## Run time

CI had used 240 core-minutes with only the core extracted, about CI's 120 minutes on a 2-core
machine. Most of it was not simulation: loading the extracted macro with the PDK's models costs
ngspice 10 to 25 s a run, against about 10 s for a 1.5 µs transient, and every operating point
needed gmin stepping after a failed direct attempt. The cuts, each checked against the figures it
touches:

- pretrim and the check at the picked code are AC runs at the operating point. At tt pretrim read
  35.918 dB by transient and 35.919 dB by AC (`signoff sim signoff/soarelle.toml pretrim --corner
  tt`, core extracted). EXC_N is switched by its AC magnitude, so the netlist loads once.
- The trim search runs its transients in one ngspice session in pipe mode, which alters the trim
  and EXC_N sources between steps. It picks the same codes with the same figures as separate
  runs (code 31, 43.104 dB, and code 32, 46.296 dB with EXC_N 1 % low, at tt).
- The noise and stability decks alter C0, Rm and the trim sources in place of a reset. Their
  figures are unchanged (in_300 28.432 against 28.433 pA/√Hz at ff_hot; the stability sweeps at
  ss_cold identical to the last digit).
- `.options noopiter` sends every operating point straight to gmin stepping, which every one of
  them needed. In a cut-down copy of the stability deck at ss_cold the sweeps moved by 2e-7 and
  ran 20 % faster.
- KLU in the transient decks, and a maximum step of 2 ns in wake, readout and swing, 0.5 ns in
  classab and 4 ns in pd and power. At the binding corners wake_amp moved by 0.002 µs (ss_cold,
  ff_cold), classab_gain by 0.00001 % at tt, and swing, pd and power not in their printed digits.
  readout's tz_res_ohm moved by 8 ohm against a margin near 400 ohm; its printed motional current
  moved by 13 %, because a coarse step damps the high-Q ring-up, and it has no row.
- The start-up run ends 22 µs after the ramp, which its figure needs, in place of 125 µs.
- The model bench simulates the array at code 0 and at each single bit and sums the branch
  admittances for the other codes, since drive_n and A are both held. Against all 64 simulated
  codes at tt the sum differs by at most 0.043 % in admittance and 0.016 % in fitted
  capacitance. Its block deck had spent 160 of its 200 s in 69 operating points.
- The fault and the configurations of the drawn leaves aim at short rows: the layout faults fail
  LVS, and the leaves' own rows are AC runs or one short transient.

The table gives each bench's CPU time (user plus system) for one run at tt, before the cuts
(commit c1291b8, only the core extracted) and after them (commit 55aed92 and later, the core,
the TIA and the bias tree extracted), each timed around `signoff sim signoff/soarelle.toml BENCH
--corner tt --samples 0` while four such streams shared the machine, and multiplied by the runs
that CI makes. A run of cancel is one trim search with its check. The before figures of cancel
and model come from an earlier timing of the same commit, under the same kind of load. The shared machine makes every
figure read high: the whole clean-clone `.ci/run` of commit 55aed92, with the three
configurations, their DRC, LVS and extraction and the faults, used 135.3 core-minutes, and the
same run before the model's wake fit was mended 125.6. Two benches got slower: stab, from 160 to
258 s a run, and the AC decks tz, zin, zout and noise by a few seconds, since the TIA and the
bias tree are extracted; stab's cause was not looked into.

| Bench | Runs in CI | Before, s a run | After, s a run | Before, core-minutes in CI | After, core-minutes in CI |
|---|---|---|---|---|---|
| cancel | 16 | 211 | 160 | 52.8 | 42.7 |
| wake | 21 | 144 | 75 | 50.4 | 26.3 |
| model | 6 | 263 | 156 | 26.3 | 15.6 |
| pretrim | 35 | 51 | 23 | 29.5 | 13.4 |
| startup | 10 | 81 | 46 | 13.5 | 7.6 |
| classab | 5 | 177 | 112 | 14.8 | 9.4 |
| stab | 5 | 160 | 258 | 13.3 | 21.5 |
| readout | 2 | 291 | 127 | 9.7 | 4.2 |
| swing | 5 | 108 | 56 | 9.0 | 4.6 |
| pd | 10 | 50 | 38 | 8.3 | 6.3 |
| noise | 5 | 25 | 33 | 2.1 | 2.8 |
| zin | 5 | 20 | 26 | 1.7 | 2.2 |
| tz | 5 | 22 | 24 | 1.9 | 2.0 |
| zout | 5 | 20 | 25 | 1.7 | 2.1 |
| power | 1 | 36 | 33 | 0.6 | 0.5 |
| all benches | | | | 236 | 161 |

The assembled macro's configuration joined CI later. In the clean-clone run of commit d68a7a5 its
report gives 29 s for the flat extraction, 30 s for LVS, 54 s for DRC, 45 s for macro_tz at the
five corners and 62 s for the planted fault, as wall times with eight cores. A separate `signoff
run signoff/macro.toml -j 2` with its fault used 3.6 core-minutes. That CI run used 40.7
core-minutes in all, against 31.4 for commit 41138a2, the rest of the rise being the model
bench's search on the transistors.

## The main job on a fresh clone

On a fresh clone `make` drew no layout, so every row read "not measured" and it still exited 0.
`make`, `make trim` and `make plots` now build the leaves' GDS and the model first, and `make`
fails when a row is not measured while it still goes on past a missed row. In a fresh clone with an
empty HOME, `make JOBS=4` ran every bench at tt with every row measured and exited 0, in 342 s
and 20 core-minutes (commit 10b373b, before the driver's current ports).

## CI over its CPU budget

CI failed on commit 009ddd3 at 186.7 core-minutes against its budget of 160, in 1629 s. The
136.3 core-minutes that we had measured came from a clean-clone run on a lightly loaded machine.
The same configuration, run again here while other work kept two cores busy, used 183.6
core-minutes for `signoff run signoff/soarelle.toml` alone. CPU time per run grows when every core
is busy, and CI keeps every core busy, so the budget has to hold under load. Most of the second
round of cuts removes work that a run repeats, and each was checked against every corner of the
previous full run:

- stab, tz, zin, zout, pretrim and the trim check use KLU. Every figure is identical. An
  operating point of the macro took 6.1 s with KLU against 12.3 s with the default solver, and
  stab solves 36 of them.
- classab, swing and zout alter their sources in place of `alterparam` and `reset`, which loaded
  the netlist again. The figures are identical.
- classab steps at up to 1 ns in place of 0.5 ns. classab_gain moved by at most 0.004 % (ff_hot,
  margin 0.20 %) and classab_peak by at most 0.0004 (margin 0.095).
- The trim search's transients step at up to 2 ns in place of 1 ns. Every one of the 16 searches
  picked the same code, so cancel is unchanged at every corner and sample. At tt the tones moved
  by at most 0.04 per mille of the reference, against 2.4 per mille between the best code and its
  nearest neighbour at the tightest corner.
- wake takes its final values 4 to 6 µs after enable in place of 6 to 8 µs, and ends at 7.2 µs in
  place of 9.2 µs. wake_phase_amp moved by 0.011 µs at ss_cold (margin 0.205 µs) and idc by at
  most 0.05 µA. A window at 3 to 5 µs moved wake_phase_amp by 0.10 µs, because the amplitude at
  ss_cold still drifts by a fraction of a percent there, so it was not taken.
- readout fits 7 to 12 µs in place of 20 to 25 µs and ends at 12 µs. function_tt moved by 2.4 ohm
  (margin 389 ohm). The motional current is still ringing up there, but the in-phase ratio is not.
- The model's transistor reference steps at up to 2 ns. model moved by at most 0.0003 dB.
- startup steps at up to a two-thousandth of the ramp, 50 ns for the 100 µs ramp. Unchanged.

A shorter trim transient (1.2 µs, fitted from 0.6 µs) was tried and not taken. The transistor
search picked the same codes at tt and ss_hot, but the model's trim_range moved from 36.85 to
47.46 dB. The fit window sets how much of the motional branch's own ring at 10 MHz leaks into the
13 MHz tone, which is a property of the tester and not a step size.

After the cuts the soarelle configuration used 105.8 plus 2.1 core-minutes in 18.8 minutes, under
the same load. The table sums the wall-clock time of each bench's runs in the two full runs
(commits 009ddd3 and b527c97), which stands close to their CPU time with every core busy. The
model bench runs its two simulations side by side, so its CPU time is nearer twice its wall time.

| Bench | Runs | Before, minutes | After, minutes |
|---|---|---|---|
| cancel | 16 | 54.7 | 31.3 |
| wake | 21 | 39.1 | 21.3 |
| stab | 5 | 34.2 | 24.7 |
| classab | 5 | 22.6 | 10.2 |
| model | 5 | 14.3 | 12.8 |
| startup | 10 | 11.2 | 6.1 |
| pretrim | 35 | 8.3 | 4.9 |
| swing | 5 | 6.6 | 6.2 |
| readout | 2 | 5.9 | 3.7 |
| pd | 5 | 4.0 | 4.6 |
| noise | 5 | 2.8 | 2.9 |
| zin | 5 | 1.8 | 0.9 |
| tz | 5 | 1.3 | 0.8 |
| zout | 5 | 1.2 | 1.1 |
| power | 1 | 0.4 | 0.5 |

The model's own run at resonance wrote its table under the name of the transistor reference's,
in the same folder. No figure read it afterwards, but a look at the folder showed the model's
waveform as the transistors'; the model's run is now named model_reference.

## Start-up held back by the boost copies

The change below was first reverted: with it, the clean-clone CI run failed the model bench's
wake-up fit (13 % rms at 3 of 5 corners). The output now wakes within 0.35 µs at ff_cold, and
the output offset then kicks by 1.9 final amplitudes for two periods. The kicked periods were
already left out, but the calm periods beside them read 1.08 and 1.17 of the final amplitude,
because the offset's jump falls inside their one-period tone fits; the rise of one time constant
cannot pass 1, so those periods gave a 16.5 % worst error. The fit now takes any period above the
final amplitude at the final amplitude (`model/characterize.py`, with a unit test of a fast wake
beside a kick, which failed before). With that the change is taken again: the model bench is met
at the five corners (worst tz_err 0.041 dB) and trim_range reads 38.28 dB, in the signoff run of
the sensor-side configuration with the four leaves extracted and folded.


The slow start-up with the bias tree extracted came from pg. The three boost copies were w 48
l 2 each, so pg carried about 2.6 pF of their gates beside the 0.9 pF of the real copies, and
pg moves on the 10 uA of its diode. After a fast supply ramp with EN high, and at enable, pg
reached its level late, and the extracted wiring added to it. We compared the supply current and
the bias, driver and core nodes of the extracted bias tree against its schematic at ss_cold
(`startup --at ramp=1u`, both in one folder with saved nodes): the bias lines and the driver's
gates arrived later, and the supply current came within 1 % only 2 µs after the ramp. With the
boost copies shrunk in the extracted netlist alone, start-up read 1.42 µs.

The boost copies are now w 7 l 0.5 (about 30 uA at tt, 23 at ss_cold, 29 at ff_hot), since their
current need not match the reference. With the bias tree drawn again and extracted:

| Figure | Before | After |
|---|---|---|
| startup, ss_cold, 1 µs ramp | 1.985 µs | 1.452 µs |
| wake_amp, ff_cold | 1.858 µs | 1.266 µs |
| wake_amp, ss_cold | 1.619 µs | 1.066 µs |
| wake_amp, tt | 1.564 µs | 1.159 µs |
| noise (sensor removed), ff_hot | 9.570 pA/√Hz | 9.672 pA/√Hz |
| noise with the sensor at 300 ohm, ff_hot | 28.43 pA/√Hz | 30.57 pA/√Hz |

The large gates had also filtered pg, by accident, near 2 MHz. Without them the bias tree's
share of the noise at ff_hot rose from 1.11 to 1.79 pA/√Hz with the sensor removed, and more with
the sensor in place. Three ways to get the filtering back were tried on the bias tree's schematic,
and each cost start-up more than it gained:

- 2.6 pF from pg to VDD: start-up 4.76 µs, because the capacitor drags pg up with the ramp.
- The three copies on their own gate line pgf behind 100 kohm, with 1 pF to VDD: noise 9.54 and
  27.66 pA/√Hz, start-up 4.85 µs. With the 1 pF to VSS, start-up 3.24 µs. With 200 kohm and no
  capacitor, noise 9.56 and 27.96 pA/√Hz and start-up 3.56 µs.

A filter on the bias lines delays every block's bias past the precharge, so it would need a
bypass while the precharge runs, and the bias tree has no precharge signal. The shorter boost
copies are kept, because they give every wake and start-up row 0.4 to 0.6 µs of margin, while
noise stays met at 9.67 against 10 pA/√Hz. The noise with the sensor in place was not met
before either, and the wake margin now leaves room for the filters that had been turned down for
their wake-up cost.

## Drawing the driver

`layout/soarelle_driver.tcl` draws the driver as it stands, with the procedures of
`layout/draw.tcl`. The P and N inputs, sources, class-AB sources and level shifters alternate
ABBA in shared rows between end dummies. The ten coupling capacitors are drawn as half units in
a checkerboard, so P and N share one centroid (five whole units a side cannot). The gate-bias and
precharge resistors are mirrored between dummies, and DRIVE and drive_n leave on neighbouring
tracks of equal length. DRC is clean, LVS matches 188 devices and 24 ports, and the leaf is
451 × 486 µm, mostly empty because of the long timer resistors. Alone (`signoff/blocks.toml`) it
reads 0.064 % and 0.074° of P/N mismatch at worst over 10 samples, and the planted coupling unit
on the N gate fails LVS.

- With the tracks in order of first use, sn_o ran between pbp and pbn and put 18 fF on pbp alone,
  a 0.16 % systematic gain error. A mirrored track order gives each P net the neighbours of its N
  twin.
- pgn's trunk ran beside fq_i and carried 10 fF more than pgp (0.13 %). The precharge switches
  now sit beside their resistors, so neither net needs a trunk.
- The N follower loop read 44.8° at ff_hot, because the class-AB gate's wiring (gan, 478 fF)
  weakens its divider from fn_i. With the class-AB gate network moved into the class-AB row it
  reads 46.3°. A second lead capacitor a follower gives 63.7° at ff_hot and 64.2° at ss_cold, with
  classab, zout, wake at ff_cold and noise at ff_hot met, but it was tried too late to take.

With the driver extracted and the old boost copies, wake_amp read 2.11 µs at ss_cold. The
wiring spread over the timer chain (294 fF on tmr moves the end of the precharge by 115 ns), the
servo and reference chain and the bias lines lengthened a tail of about 1 µs; removing any one
group of wiring in the netlist did not restore it, removing all did. After the boost copies were
shortened the same layout reads 1.14 to 1.16 µs at ss_cold at all four tone phases, and start-up
1.62 µs.

The full sensor-side run with the driver extracted (commit 18badf6) failed in two places:

- The model bench's trim search on the model failed at 21 of 33 points at tt (code 10 is no
  strict minimum at C0 4 pF and 9.7 MHz), and the bench gave no value at 3 of 5 corners. That run
  also carried the short boost copies, which failed the model bench in CI with the driver's
  schematic too, so the drawn driver's share of this failure is not known.
- The extracted driver has 710 instances, since every finger is extracted as a device, and the
  macro's equations rise from 6169 to 8621. Its operating points failed dynamic gmin stepping
  and took 3059 iterations of true gmin stepping. Source stepping (`gminsteps=0`) gave the same
  stability margins in a quarter of the time, but the zout operating point at ss_cold then did
  not converge, and the configuration used 155 core-minutes under load.

Both are mended since (sections "Fingers folded for the macro's simulation" and "Start-up held
back by the boost copies"): the macro now simulates the four leaves extracted, with their fingers
folded, and the model bench is met at the five corners.

## Fingers folded for the macro's simulation

Magic writes one instance a finger, so the extracted leaves held 1,338 (core), 710 (driver),
194 (TIA) and 50 (bias tree) instances, where their schematics use nf. With the driver extracted
the macro's configuration used 155 core-minutes under load, and its operating points needed true
gmin stepping (signoff run of commit 18badf6).

With capacitance alone extracted, the fingers of one device join the same four nets, so they are
parallel. `layout/fold.py` folds each such group into one device with W = N·w, nf = N and the
fingers' summed AD, AS, PD and PS (a finger drawn the other way round gives its drain area to the
group's source), and keeps every parasitic capacitor, resistor and capacitor as Magic wrote them.
`make folded` takes each leaf's netlist from `signoff extract` of the configuration that signs it
off alone, and `signoff/soarelle.toml` names the folded files as the leaves' `extracted`
netlists; signoff matches each to its schematic and to Magic's capacitance before a bench runs.
The leaves fold from 1,660 transistor fingers to 282 devices (the MIM units and resistors stay
as drawn). The whole signoff run of the sensor-side configuration (the tree that became commit 94909f9)
then took 5 min 9 s on 8 cores
and 27.0 core-minutes (user plus system), against 107.9 core-minutes under load before with the
driver's schematic. The clean-clone `.ci/run` of commit 94909f9 then took 485 s and
32.6 core-minutes in all, with `signoff/blocks.toml` and `signoff/core.toml` at SIGNOFF PASS and
`signoff/soarelle.toml` at SIGNOFF OPEN on the pending noise row alone.

| bench at tt (`signoff sim`, one run each, 8 cores shared, the short boost copies not yet taken) | Magic's netlists | folded |
|---|---|---|
| tz: tz_ohm | 2020.046 | 2020.05 |
| tz: CPU (user) | 35.4 s | 24.3 s |
| wake: t_cm at t_en 1.025, 1.05, 1.075 µs | 0.905, 0.916, 0.941 µs | the same |
| wake: amp_final_mv | 234.21 | 234.21 |
| wake: wake_amp (row) | 1.219 µs | 1.220 µs |

The first signoff run of the sensor-side configuration on the folded leaves, still with the
bias tree's long boost copies, met the model bench but missed wake_amp at ss_cold (2.106 µs) and
wake_phase_amp (2.083 µs at t_en = 1.025 µs), as the extracted driver had before; noise_in_300
read 27.65 pA/√Hz at ff_hot. With the short boost copies taken again (section "Start-up held back by the boost copies") the same run
met every wake row (wake_amp 1.564 µs at worst, at ss_hot) and noise_in_300 read 29.58.

The wake phase at t_en = 1.05 µs read t_amp 1.403 µs on Magic's netlist and 1.173 µs folded: the
envelope there stays near the row's settling bound for about two periods, so a small change in
the netlist moves the crossing by two periods. The row's worst phase reads 1.40 and 1.24 µs.

The two planted circuit faults of the macro (`divider_switch_phase`, `msb_switch_on_bit4`) had
patched only the drawing, which LVS refuses, and `signoff extract` then writes no netlist. They
now patch the schematic and the drawing alike, a slip made in the design and drawn as designed,
so LVS matches and the macro's rows (pd, trim_range) must catch them.

## Trim one code below the best

At 13 MHz the motional branch looks like a capacitance of −Cm/((f/f0)² − 1), −29 fF at the nominal
f0 and −25 to −34 fF over f0 ±3 %, which is 0.55 to 0.73 LSB. The search took it for C0, so it
landed one code below the best 10 MHz code at the process corners: 17 at ss_cold and ss_hot (39.3
and 39.2 dB) and 47 at ff_cold and ff_hot (41.2 and 40.7 dB), where 18 and 48 give 44.8 to 48.3
dB.

- The search now adds the nominal apparent capacitance, from the specification's Cm and f0, to
  every residual in phase with the reference, as a fraction −Ca/(C0 + Ca) of the reference's
  amplitude. The reference and the motional current take the same path from DRIVE, so the gain
  drops out. The step over one code would need the unit's value, which moves by about 15 % over
  the cap corners.
- The first cut took C0 from the bench's parameters, which a production tester does not have.
  The fraction now uses the nominal 5 pF, which leaves the shift 7 fF (0.15 LSB) off at C0 3.75
  or 6.25 pF. A resonance at 9.7 or 10.3 MHz leaves 3.9 fF too much or 4.7 fF too little, about
  0.1 LSB, so the worst case is near 0.26 LSB (worked out, not run). A C0 under ten times the
  branch's capacitance stops the search with an error. At C0 5 pF the two cuts decide alike.
- Unit tests run the search on an ideal array with a motional branch at 9.7, 10 and 10.3 MHz. The
  uncorrected decision lands one code low at C0 of 17.7 and 40.75 LSB, the corrected one picks the
  best code, and at 18.3 and 45.3 LSB both agree. The tests fail with the correction set to zero,
  doubled or of the wrong sign (mutants run on a copy).
- The unit-test stand-ins modelled C0 alone at 13 MHz, so the corrected search overshot on them
  and three tests failed. They now carry the motional branch.

Cancel bench at C0 5 pF on all four leaves extracted and folded (`signoff sim
signoff/soarelle.toml cancel --corner NAME --samples 0`), and the checks beside the pick from
`signoff sim signoff/studies/trim_neighbours.toml cancel_neighbours --corner NAME --samples 0`.
The before column is commit 41138a2 and the after columns branch wt-trim at ef48f4a (merged as
50d3fa3); the CI runs of d68a7a5 and 9d492b8 read the same cancel figures:

| Corner | Before: code, dB | After: code, dB | Code −1, code +1 after, dB |
|---|---|---|---|
| tt | 31, 42.76 | 31, 42.76 | 36.03, 42.04 |
| ss_cold | 17, 39.27 | 18, 48.25 | 39.27, 38.24 |
| ss_hot | 17, 39.15 | 18, 45.59 | 39.15, 37.61 |
| ff_cold | 47, 41.24 | 48, 47.54 | 41.24, 40.23 |
| ff_hot | 47, 40.70 | 48, 44.77 | 40.70, 39.24 |

The own row on this figure (at least 42 dB at every corner) has 0.76 dB of margin at tt, and
the pick there sits on a near tie. Codes 31 and 32 read 42.76 and 42.04 dB, which puts C0 about
22 fF above code 31's compensation (0.45 LSB, so 0.05 LSB from the boundary) with about 29 fF in
quadrature. The quadrature alone limits the cancellation to about 44.6 dB. A pick of 32 would
still meet the row, by 0.04 dB, and the model already picks 32 at f0 9.7 MHz. The row is set by
the rounding and the quadrature at tt, not by the search.

Picked and best codes at tt with the bench's default sensor (lm 12.7 mH, f0 9.99 MHz), `--at
c0=3.75p,5p,6.25p` and `--at lm=13.4607m,11.9381m` (f0 9.7 and 10.3 MHz at C0 5 pF) on the two
configurations above. The best code is the deepest 10 MHz check of the pick and its neighbours.
The table was made with the bench's C0 in the correction. With the nominal 5 pF, C0 3.75 and
6.25 pF give the same picks and figures (`--at c0=3.75p,6.25p`, commit 5c4cbd8 and later).

| Case | Before: code, dB | After: pick | Code −1, pick, code +1, dB | Best |
|---|---|---|---|---|
| C0 3.75 pF | 5, 40.13 | 6 | 40.13, 47.50, 35.94 | 6 |
| C0 5 pF | 31, 42.76 | 31 | 36.03, 42.76, 42.04 | 31 |
| C0 6.25 pF | 56, 39.89 | 57 | 39.89, 45.37, 41.59 | 57 |
| f0 9.7 MHz | 31, 42.76 | 31 | 36.03, 42.76, 42.04 | 31 |
| f0 10.3 MHz | 31, 42.76 | 31 | 36.03, 42.76, 42.04 | 31 |

Where C0 falls outside a corner's span the search stops on the code: `--corner ss_hot --at
c0=3.75p` ends with "code 0 is out of range: C0 lies outside the array's span", and `--corner
ff_hot --at c0=6.25p` with code 63. The model's trim_range rose from 38.28 to 48.29 dB at tt
(model bench), and its tz_err_db is unchanged at 0.0069 dB.

## Assembling the macro

- The leaves reuse the names of generated device cells for different devices. For example
  `sky130_fd_pr__nfet_01v8_lvt_JAD5SX` is one device in the driver and another in the bias tree
  and the core. Read into one session, the last definition would replace the others. The macro
  script reads the four GDS with `gds unique yes`, which renames the duplicates, and LVS then
  matched.
- The first via4 cuts at the ring corners and stripe ends were as large as the 3 µm straps, so
  the cuts had no metal5 enclosure. KLayout found 180 m5.3 errors and Magic 90 met5.3 and via4.4
  errors. These vias are now 2.2 µm inside the 3 µm straps.
- A via4 inside the VSS pin's label box made Magic's LEF give the pin only 0.91 µm of width. The
  label boxes are now 1 µm tall at the edge, with the VSS via above its label, and the pin is 3 µm
  wide.
- The metal4 pad of a via4 is 1.18 µm wide and the leaves' spine trunks are 1 µm apart, and a
  lone metal5 pad fails met5.4 (minimum area). Each via4 therefore sits on a metal5 strap, with
  one neighbour column left free at its height, and is moved 0.1 µm towards it.

## Model trimmed one or two codes low

The model picked codes one or two below the transistors at C0 5 pF (30 against 31 at tt, 16
against 17 at ss, 45 against 47 at ff) and left up to 12.5 dB more cancellation. AC runs of the
whole extracted circuit at tt and code 30, with the sensor's C0 alone, put an in-phase residual
of 1.52 % of the C0 current at the output, against 0.17 % on the model, which is the 1.4 LSB gap.

- The bias nodes are not the path. With vq, ib_drv, ib_cnv, ib_tia, vocm, en and en_b each held
  for AC, the in-phase residual moved by 0.003 % at most.
- The dummy input B is. Its extracted wiring picks up drive_n (38.3 fF) and the set bits' bottom
  plates (2.4 to 21.8 fF), and the conveyor hands on A's current less B's. Taking those seven
  capacitors out of a copy of the netlist cut the in-phase residual from 1.52 % to 0.29 %.
- The bottom plates and their wiring also load drive_n with 0.9 to 1.6 pF through 300 to 450 ohm,
  which turns drive_n by about 0.1° against DRIVE and gives half of the 0.43 % quadrature
  residual.
- The excitations reach the conveyor through vq, which A and B follow with unequal loads: 0.5 µA/V
  from EXC_P and 0.3 µA/V from EXC_N, about 0.2 % of the C0 current and nearly in quadrature.

The model bench now fits all three at every corner: B's share of the array current at every code
from the array runs with A free, the bottom branch on drive_n, and the excitation paths from runs
with the motional branch open. The model carries them as a dummy input at the conveyor, a series
RC beside the array on drive_n, and a coupling into the conveyor's input from each excitation.

Failures met on the way:

- The bits' bottom plates couple to each other (34 fF for bits 0 and 1, 64 fF for 3 and 4, 170 fF
  for 4 and 5), and that capacitance loads drive_n only while one of its two bits is set. Summing
  the single bits overstated the load by 320 fF at code 30 and 820 fF at code 63. A run at all 64
  codes took 2.6 minutes of block simulation. The fit instead takes out twice the extracted pair
  capacitance for every pair that the code sets, which agrees with direct runs within 0.4 %.
- With A held, vq moves B but not A, so the held output gave B as 87 + 34j fF in place of
  72 + 8j fF. B is taken from runs with A free, divided by the conveyor's own transfer.
- B referred to A's current was 9 % high, because the block deck's 300 ohm takes 8 % of a current
  into A but none of B's. B is referred to the conveyor's input.
- With the 300 ohm in place, DRIVE moves by 0.5 % when A is free, which swamped the 0.5 µA/V path
  (the first fit read −155 fF and −10 µS). Those runs open the motional branch and take DRIVE's
  and drive_n's own transfers from runs that drive each node.
- `ac dec 40` from 10 kHz and from 1 MHz give different points in ngspice, so runs compared point
  by point use the conveyor run's sweep.
- Once the search took the motional branch out of its decision, three model tests failed. Their
  best code was the least residual at 13 MHz with the motional branch, which the search no longer
  aims at. It is now the deepest 10 MHz cancellation of C0 alone.

The bench prints the code that the same search picks at C0 5 pF on the model and on the
transistors (`signoff sim signoff/soarelle.toml model --corner NAME --samples 0`, commit cf111df,
all four leaves extracted and folded, with the search's motional correction):

| Corner | Model code, dB | Transistor code, dB | tz_err_db |
|---|---|---|---|
| tt | 31, 42.28 | 31, 42.76 | 0.003 |
| ss_cold | 18, 49.05 | 18, 48.25 | 0.037 |
| ss_hot | 18, 46.37 | 18, 45.59 | 0.037 |
| ff_cold | 48, 48.40 | 48, 47.54 | 0.006 |
| ff_hot | 48, 46.29 | 48, 44.77 | 0.005 |

trim_range reads 42.28 dB at tt. Two own rows now hold the codes equal and the cancellations
within 3 dB at every corner. The model bench costs about 30 s more CPU a corner: eleven more AC
runs in the block deck (seven with A free and four for the excitation paths), and the
transistors' search of 7 or 8 transients and the check, run beside the model's.

## Filtered driver on the short boost copies, the fourth noise attempt

The filtered and drawn driver of branch wt-driver (commit 530ad78) had missed wake_amp at ss_cold
with the long boost copies. It was run again on the short boost copies (branch wt-n4, commit
ee1c5c3, the driver's netlist, drawing and coupling fault from 530ad78 on main of ec9b1e7, all
four leaves extracted and folded, `signoff sim signoff/soarelle.toml BENCH --corner NAME
--samples 0`).

| Corner | noise_in_300, main | noise_in_300, filtered driver | noise, main | noise, filtered driver |
|---|---|---|---|---|
| ff_hot | 29.58 | 25.10 | 9.62 | 9.39 |
| ss_hot | 26.74 | 21.82 | 8.52 | 8.33 |
| tt | 24.97 | 19.96 | 8.10 | 7.86 |
| ff_cold | 22.34 | 17.45 | 7.66 | 7.37 |
| ss_cold | 20.03 | 15.14 | 6.72 | 6.51 |

- Every wake row met at ss_cold, ss_hot and ff_cold: wake_amp 1.17, 1.46 and 1.01 µs (main 1.16,
  1.56 and 1.26). The short boost copies removed the late settling that had stopped it.
- startup read 1.70 µs at ss_cold (main 1.62), stab_drv 59.3° at ff_hot (main 46.1°), and the
  class-AB, idle-current, output-impedance and swing rows were met at ss_cold and ff_hot (the
  output impedance on the zout deck that read it through the TIA's outputs, see below). The
  driver's P/N match read 0.097 % and 0.084° over 10 samples at tt, and blocks.toml passed DRC
  and LVS with the coupling fault caught.
- tz, zin, pd, power, readout, pretrim, cancel and model were not run with it.
- The row still misses at ff_hot by 3.1 pA/√Hz, because the core and the TIA are left at about
  21 pA/√Hz there.
- The drawn driver is 7.6 % larger, so the macro's script no longer fits it: `signoff run
  signoff/macro.toml` on that branch failed DRC (metal3 minimum area) and LVS. It is not taken in
  this change. It is the better driver (noise and the driver loop's margin), and the macro's
  script is to be redrawn around it.

## Review of the macro, the trim correction and the model's paths

A reading of the three changes, with the unit tests and one mutation run, found fourteen faults.
Each is listed with what was done.

| # | Fault | Done |
|---|---|---|
| 1 | The trim correction took C0 from the bench, which a tester does not know, and had no guard on a C0 near the motional branch's capacitance | Nominal 5 pF and a guard, with a test; picks at C0 3.75 and 6.25 pF re-run, unchanged |
| 2 | The fit checks on B's share and on the excitation paths judged them inside much larger responses, so a share fitted as zero passed | Each small term is also judged alone (10 %, 6°); two tests fail without it |
| 3 | No test had the check beside the pick name a better code | A test with the correction off, pick 17 and best 18 |
| 4 | DRIVE and drive_n ran through 0.3 µm joins and single via3s, about 16 and 13 Ω of unextracted strap, beside a driver output impedance of 21 to 25 Ω | Wide straps and via arrays, about 0.9, 0.7 and 0.8 Ω on DRIVE, drive_n and SENSE by hand count |
| 5 | The GDS origin was not at the macro's lower-left corner | Moved to (0, 0), LEF ORIGIN 0 0 |
| 6 | The generated device cells kept the generators' names, which other blocks repeat | Every subcell but the leaves carries a soarelle_ prefix |
| 7 | The LEF pins had no direction or use | Direction on every pin, USE ANALOG on the analog pins |
| 8 | The Macro section said DRC was clean without saying that antenna and density rules are not run | Said |
| 9 | The dummy input B's pick-up is a core layout fault, shown as a model feature, and the diagram said the dummy matched A | Diagram label and a Not met entry in the datasheet; the shielded B route is not drawn |
| 10 | The pick at tt sits 0.05 LSB from the 31/32 boundary | Recorded under the trim one code below the best |
| 11 | The datasheet said the bias nodes carry no path right after naming vq | Reworded |
| 12 | The model bench's log timed the transistors' search from the model's runs, and the notes miscounted the added runs | Timed alone; counts corrected |
| 13 | The run-time notes left out the macro's configuration | Added |
| 14 | SENSE sat 5.35 µm from TRIM0 (4.0 fF) | VSS and VDD shield pins beside SENSE (0.002 fF); TRIM is held static during a reading |

The wider straps raised the extracted capacitance of SENSE from 1234 to 1374 fF and of DRIVE from
421 to 763 fF, mostly to the supplies, and macro_tz moved by at most 0.25 ohm.

Two faults met while mending the macro:

- `move by DX DY` in Magic moved only in y, with the message "Coordinate value cannot be parsed:
  assuming 0", so the LEF's ORIGIN read 476.585 0. The script now selects the top cell, which
  sets the box to its bounding box, and runs `move to 0 0`.
- A via3 cut is 3.41 ohm in the kit's extraction table (via4 0.38 ohm), so a single via3 at each
  layer change cost as much as the metal. The sensor straps change layer through contact areas
  that Magic fills with cut arrays, and the leaves' short trunk stubs are widened on metal3 first.

## Driver output impedance read through the TIA's outputs

The zout bench named the driver's outputs out_p and out_n. ngspice reads node names without case,
so these were the TIA's OUT_P and OUT_N, and each follower was joined through its 0 V meter to a
TIA output. The meter read the follower's current together with the TIA output stage's, and at
10 MHz the closed-loop TIA output is about as stiff as a follower, so the bench read roughly half
the follower's impedance. The deck was written that way in commit 90171cb, so every zout figure
in the earlier sections of these notes was read through the TIA's outputs. The block deck of the
model had met the same trap earlier and names its followers follower_p and follower_n.

- `tests/test_bench_nodes.py` fails on any bench deck, or deck written by the model or the trim
  code, with a top-level node that differs from a port of the macro only in case. Its case file
  `tests/cases/zout_followers_on_tia.sp` keeps the old zout top level, and the test reads out_p
  and out_n in it. The check also found en in the driver's and the TIA's block decks and en and
  drive in the core's zin deck. Those decks hold a leaf alone, so no port of the macro was joined
  there, and the nodes were renamed enable and DRIVE, which changes no connection.
- The zout bench's followers now have nodes of their own (follower_p and follower_n).

| Corner | Followers on the TIA's outputs (a6c9bf3) | Followers on their own nodes (c769b01) |
|---|---|---|
| tt | 11.65 ohm | 22.8 ohm |
| ss_cold | 25.4 ohm | 17.9 ohm |
| ss_hot | 21.6 ohm | 24.4 ohm |
| ff_cold | 10.3 ohm | 24.1 ohm |
| ff_hot | 15.5 ohm | 32.9 ohm |
| ff, 85 °C, 1.62 V | 18.9 ohm | 34.2 ohm |
| ss, −40 °C, low passives | 31.1 ohm | 18.5 ohm |
| ff, 85 °C, high passives | 15.0 ohm | 31.4 ohm |

Both columns are `signoff sim signoff/soarelle.toml zout --corner NAME --samples 0` at the five
corners and the same with `signoff/crossings/soarelle_crossings.toml` at the crossings, with all
four leaves extracted and folded, on the zout deck of each commit. The left-hand column gives the
datasheet's old 10.3, 11.7 and 25.4 ohm and the crossings table's old figures again. The worst corner moved from
ss_cold to ff_hot, where the own row of 30 ohm is now missed, and the P and N halves now agree
within 0.03 ohm where they differed by up to 1.9 ohm. No row of the specification sets this
impedance, and the circuit is left as it is.
