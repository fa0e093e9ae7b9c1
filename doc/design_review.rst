Soarelle design review
======================

The plan was broken by working concrete cases through it before any circuit was drawn. Each row
below is a fault that held for the plan, the fix that the design carries, and the bench or test
that shows it. Rows 1 to 10 come from the first review of the plan and row 11 from the second.
Rows 12 to 24 come from the review of the first cut, which ran its benches at the five corners and
at the crossings. Rows 25 to 32 come from a reading of the designed DC level and the class-AB
driver before they were built, worked by hand on single-device sweeps of the PDK's models, with no
run of the macro or its blocks. Rows 33 to 41 come from the review of the drawn core and the
model, which ran CI on a fresh clone, seven cases of its own and the trim over temperature and
supply (rows 25 to 32 and 36 of that review in the plan's design review). Rows 42 to 45 come from
a reading of the bias-line filters for the noise with the sensor in place before they were built,
checked by hand and by single-device runs of the PDK's models, with no run of the macro. Rows 46
to 48 come from the review of the drawn leaves and the model (rows 31, 33 and 34 of that review in
the plan's design review). The figures that the design reaches are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 300 ohm stand-in for the motional branch is a DC path. With DRIVE at VDD/2 and SENSE
       near 0.5 V, 1.0 to 1.6 mA would flow into a 250 uA conveyor input.
     - blocks rows
     - DRIVE, drive_n and both conveyor inputs sit at one level VQ (about 0.4 V) made by a third
       follower fed from the midpoint of EXC_P and EXC_N. The conveyor keeps 70 uA of DC headroom.
     - ``wake`` (prints the DC current in the 300 ohm as ``idc_ua``), ``function``, ``power``
   * - 2
     - At ss_cold, 1.62 V, Rm 300 ohm, a current into one TIA input moves its input common mode by
       i·Rf/2 (±167 mV), which starves the common-gate device and the input pair's tail.
     - blocks rows
     - An input common-mode loop in the conveyor steers both output sources, so the TIA gets ±i/2.
     - ``wake`` prints ``tia_cm_excursion_mv``; ``stab_cmfb`` includes this loop
   * - 3
     - At 85 °C the conveyor's class-A sources alone give 7.3 pA/rtHz, and the driver and bias terms
       were missing, so the noise total reads 10 to 11.5 pA/rtHz.
     - blocks a row
     - Sources at the largest overdrive their headroom allows, quiet regulation amplifiers, clear
       bits and dummy plates on VSS.
     - ``noise`` at every corner; the bench prints each block's share (``share_*_pa``)
   * - 4
     - At ss_hot Rf rises by 16 to 17%, and conveyor peaking adds 2 to 3%, so a 2.05 kohm Rf
       reads up to 2.48 kohm.
     - blocks rows
     - Rf is sized for 1.94 kohm at typical in a narrow res_high_po.
     - ``tz`` and ``function`` at ss_hot and ff_cold
   * - 5
     - At ss_cold, 1.62 V, array plates at 0.81 V leave an NMOS switch 0.02 V above threshold, and a
       switch on the fixed capacitor puts all of C_comp behind an RC that C0 does not have.
     - blocks a row
     - Plates at VQ, NMOS switches gated from VDD, no switch on the fixed capacitor.
     - ``cancel`` at ss_cold, ``pretrim``
   * - 6
     - A MIM unit moves by +16% and −14.5% over the corners, so A carries 9.8 to 14.3 pF, and a
       stability case at code 63 does not change A's load at all.
     - risks rows
     - A is budgeted at 14.5 pF, and stability is taken at C0 3.75 and 6.25 pF.
     - ``zin``, ``stab_rgc``, ``stab_drv``
   * - 7
     - A sweep of 20 points a decade from 1 MHz ends at 11.22 MHz, so a 62 ohm peak at 12 MHz would
       pass as 58 ohm.
     - false pass
     - The zin bench adds a linear sweep that ends exactly at 12 MHz and takes the largest value
       over both sweeps.
     - ``zin`` bench
   * - 8
     - With a dead output the trim search fits noise, reads a random sign and confirms a code.
       Codes 0 and 63 have only one neighbour.
     - fails a required test
     - The EXC_P-only amplitude must stand 100 times above the fit residual. The picked code must be
       strictly lower than both neighbours, and codes 0 and 63 fail as out of range.
     - ``tests/test_search.py`` (dead output, missing and garbled waveforms, out of range,
       minimum from both sides)
   * - 9
     - An FVF needs 11 mS for 3 ohm of output impedance at 13 MHz into 7.6 pF, more than its
       current allows.
     - risks a row
     - Output impedance budget of 30 ohm. The P and N match stays binding, since every readout
       figure is a ratio to the measured motional current.
     - ``stab_drv``, ``cancel``
   * - 10
     - Readout settling from rest takes 400 µs or more, and trim searches of twelve 3 µs transients
       at every corner would take hours of CI.
     - risks CI time
     - Readout fits over 20 to 25 µs, startup runs without the tone, and a trim search is at most
       ten transients of 1.5 µs.
     - CI wall time printed by ``.ci/run``
   * - 11
     - With half B of the conveyor at a quarter of A's current, the −i/2 that the input
       common-mode loop puts through B clips once i passes about 125 µA, and the bias noise no
       longer cancels between unequal halves.
     - blocks a row
     - Half B keeps output source and sink of at least 125 µA with the same steering
       transconductance as A. The noise is budgeted with equal halves.
     - ``function_tt`` at Rm 300 ohm (167 µA peak), ``wake`` (``tz_res_ohm``), ``noise``
   * - 12
     - VQ was a follower's Vgs below VDD/2 and spread from 0.22 V (ss_cold) to 0.57 V (ff_hot)
       against resistor sinks sized for 0.4 V. zin read 105.7 ohm and tz 1553 ohm at ff_hot,
       swing_b 20.4 % at ss_cold, zin 127 ohm at ff, 85 °C and 1.62 V.
     - blocks rows
     - VQ = k·IBIAS·R_rep with AC-coupled followers and a gate-bias servo, so every sink carries
       a fixed multiple of IBIAS.
     - ``zin``, ``tz``, ``function``, ``swing_b`` at every corner; the crossings in the design notes
   * - 13
     - The DC current in the 300 ohm stand-in read −65 µA at ss_cold and +183 µA at ff_hot.
     - blocks rows
     - Same as 12.
     - own rows ``idc`` (every corner) and ``idc_mismatch`` (10 samples)
   * - 14
     - The followers ran class A, where class AB is asked for.
     - misses the specification
     - Quasi-floating-gate PMOS source at the same quiescent current.
     - own rows ``classab_peak`` and ``classab_gain``
   * - 15
     - A loop whose gain never reaches 1 read as 180° of margin, so stab_rgc passed at ff_hot with
       the regulation loop of input A out of range.
     - false pass
     - Such a loop fails its row, and the bench prints every loop's low-frequency gain.
     - ``tests/test_loop.py``; ``stab``
   * - 16
     - The output CMFB had a loop gain of about 2 and left the output common mode 39 mV above
       VDD/2 at ss_hot.
     - degrades the output
     - CMFB loop gain of at least 20.
     - own row ``out_cm``; ``stab`` prints ``lf_gain_cmfb*``
   * - 17
     - Noise read 12.6 pA/rtHz at ff_hot and 10.6 at ss_hot.
     - blocks a row
     - Idle currents held by row 12, budget of 8.5 pA/rtHz at ff_hot.
     - ``noise`` at every corner
   * - 18
     - The noise with the noiseless sensor in place was taken at 10 MHz, where the motional branch
       is 300 + j2190 ohm.
     - false figure
     - Taken at the series resonance, 9.986 MHz.
     - ``noise`` (printed ``in_300_pa``, ``in_1k_pa``)
   * - 19
     - Gate-bias switches that close only during the 0.15 µs boost sample the gates at four times
       the final driver currents, and leave up to 45 µA in the 300 ohm at 2 µs.
     - blocks wake rows
     - Precharge until the bias lines settle, corner at 250 kHz or above.
     - ``wake_cm``, ``wake_amp``, ``idc`` at every corner
   * - 20
     - VQ is highest at the high-resistance corners, which are the 1.62 V corners.
     - blocks rows
     - VQ about 0.40 V at typical, everything sized for 0.47 V at 1.62 V.
     - ``zin`` and ``cancel`` at ss_cold and ss_hot
   * - 21
     - A follower cut to 100 µA raises its noise by 1.67.
     - blocks a row
     - Keep 250 to 280 µA.
     - ``noise`` (``share_driver_pa``)
   * - 22
     - Entering power-down drags a quasi-floating gate low and turns its source fully on, which a
       pd bench that starts in power-down never sees.
     - false pass
     - Clamp the gate to VDD in power-down, and enter power-down from active.
     - ``pd``
   * - 23
     - The trim tester ignored a C0 given with ``--at`` and printed a 5 pF figure.
     - false figure
     - The tester takes C0, Lm, Rm and Cm from signoff's parameters.
     - ``tests/test_tester.py``; ``cancel``
   * - 24
     - The trim guard fitted the fundamental alone, so 1.4 % of distortion read as a missing
       waveform.
     - false failure
     - The guard fits the second and third harmonics with the fundamental.
     - ``tests/test_tester.py`` (3 % distortion passes, a missing waveform fails)
   * - 25
     - Coupling the class-AB gate onto the follower's own current source makes it a diode at the
       internal node. The output impedance becomes 75 ohm at tt and 84 ohm at ss_hot, and the
       loop gain above the coupling corner is about 1.05.
     - blocks a budget
     - A separate quasi-floating-gate PMOS from VDD to each output, with the follower's own source
       kept class A.
     - own row ``zout``; ``stab_drv``
   * - 26
     - At ss_cold and 1.62 V the follower's internal node sits at 1.56 V, so its source PMOS has
       0.06 V against a 0.133 V saturation voltage. The quiescent current falls to 214 µA and
       the output impedance rises to 44 ohm.
     - false figure
     - About 0.1 V taken out of the shunt and level-shifter stack.
     - own row ``zout`` at ss_cold; ``stab_drv``
   * - 27
     - Opening the precharge switches freezes the tone's instant value on the coupling capacitors,
       up to 47.5 mV on each gate and opposite on P and N. With high passives 40 µA are left in
       the 300 ohm at 2 µs, and a fixed EN time samples one arbitrary phase.
     - risks wake rows
     - Precharge through 10 kohm with switches that open over about 40 ns, gate corner near
       750 kHz, and wake rows at three more EN phases.
     - own rows ``wake_phase_cm``, ``wake_phase_amp``, ``idc_phase``
   * - 28
     - The gates are released onto a servo that has just got its reference. A 100 kHz servo lags
       0.24 to 0.33 V at release.
     - blocks wake rows
     - A servo whose tail runs four times harder while the precharge switches are closed. The
       release is a fixed RC delay of 0.75 to 1 µs, not a settled condition.
     - ``wake_cm``, ``wake_amp``, ``idc`` at every corner
   * - 29
     - With EN tied high the boost generator never fires, so no precharge happens at power-up and
       the coupled gates take 2.2 to 3.2 µs to settle.
     - blocks a row
     - Precharge triggered at power-up as well as at the enable edge.
     - ``startup`` at the 1 µs ramp
   * - 30
     - At ss_cold VQ rises to 0.44 V, and the regulation amplifier's stack needs 1.696 V. The
       common-gate gate sits 86 mV above what the gate follower's source allows.
     - risks rows
     - Stacks sized at ss_cold with VQ = 0.44 V.
     - ``zin``, ``stab_rgc`` and ``swing_b`` at ss_cold
   * - 31
     - The conveyor's PMOS reference needs 1.649 V at ss_cold and 1.62 V, and carries 30.5 µA in
       place of 40 µA, so every current mirrored from it is 24 % low.
     - risks rows
     - A wider standard PMOS diode with 0.12 V of degeneration.
     - ``swing_b``, ``zin`` and ``noise`` at ss_cold
   * - 32
     - The array switches have 0.26 V of overdrive at ss_cold, not 0.5 V, and bit 5's time
       constant is 0.179 ns at ss_hot against 0.2 ns.
     - false figure
     - None needed, because the time constant holds. VQ must stay at or below 0.47 V.
     - ``cancel`` and ``pretrim`` at ss_hot
   * - 33
     - With the noiseless sensor at 300 ohm at its series resonance the input noise reads 23.9
       pA/rtHz at tt and 28.5 at ff_hot, against 9.6 with the sensor removed. Bias noise that
       filters at 0.5 to 2.5 MHz let through reaches DRIVE through the followers' sources and A
       through the conveyor's tail and load currents, and the 300 ohm turns it into input current.
     - degrades the figure a user meets
     - Budget 3 nV/rtHz on DRIVE and 5 nV/rtHz on A. The filters that the plan names were built
       and run, and each broke a wake row (rows 42 to 44 and the design notes), so none is
       taken yet.
     - own row ``noise_in_300`` (``noise.in_300_pa``, at most 22 pA/rtHz at every corner), listed
       in ``signoff/pending`` at 28.4 pA/rtHz at ff_hot
   * - 34
     - A limit of 12 pA/rtHz for that figure lies below its floor. With every bias term removed the
       gate-bias resistor, the followers' devices, the bench's 50 ohm and the regulation
       amplifier at A still sum to about 21.3 pA/rtHz at ff_hot.
     - unreachable row
     - Limit 22 pA/rtHz, and the amplifier's noise at A named as the next floor.
     - own row ``noise_in_300``
   * - 35
     - Filtering the follower gate networks at 250 kHz puts their time constant near 0.86 µs at
       ss, and a tone error frozen at the precharge release then decays too slowly
       (wake_phase_amp near 3.1 µs).
     - blocks wake rows
     - The gate networks keep their corner near 750 kHz; only the bias lines upstream are
       filtered lower.
     - ``wake_amp``; own rows ``wake_phase_amp``, ``idc_phase`` at ss_cold and ss_hot
   * - 36
     - The tester and the pretrim deck forced EXC_N to 50 mV. With EXC_N 1 % low the tester picked
       code 31, reported 43.1 dB and left 35.7 dB.
     - false figure
     - The tester and every deck take the amplitudes, C0, Lm, Cm and Rm from the bench's
       parameters; a deck turns EXC_N off with ``drive_n=0``.
     - ``tests/test_tester.py`` (code 30 at 50 mV, 32 at 49.5 mV); own row ``cancel_exc_n_low``
   * - 37
     - CI used 240 core-minutes and 41 minutes on 8 cores, about CI's limit on a 2-core machine,
       and three more extracted leaves slow every transient.
     - CI cannot land
     - Single-frequency ratios by AC (pretrim and the check at the picked code), KLU in the
       transient decks, runs no longer than their figures need, and a budget of 160
       core-minutes. The extracted leaves' fingers are folded into nf devices for the macro's
       simulation (``make folded``).
     - ``.ci/run`` prints its CPU time and fails above 160 core-minutes (32.6 in the clean-clone
       run of commit 94909f9, all four leaves extracted); CPU table in the design notes;
       ``tests/test_fold.py``
   * - 38
     - Extraction renames devices, and the classab bench read the followers' currents by instance
       name, so four own rows would void once the driver is drawn.
     - false failure
     - The source and class-AB currents leave the driver through port pairs that the parent
       joins, and the bench reads them through 0 V sources.
     - own rows ``classab_peak``, ``classab_gain``, ``driver_idle_p``, ``driver_idle_n`` on the
       drawn driver
   * - 39
     - A macro configuration with the top-level netlist alone as its schematic leaves four leaves
       undefined, so its LVS and its row fail.
     - blocks sign-off
     - The macro's schematic is every file under ``cells/``.
     - the assembled macro's LVS, which is not built yet (``signoff/pending``)
   * - 40
     - The README opened with prose where its table of results belongs.
     - misses a document requirement
     - A results table in the opening: row, limit, worst corner and figure, margin, extracted or
       schematic, and the run.
     - README
   * - 41
     - On a fresh clone ``make`` simulated nothing, because no target built the core's GDS. Every
       row read "not measured" and it exited 0. ``make trim`` and ``make plots`` failed the same
       way.
     - the main job does not run
     - ``make``, ``make trim`` and ``make plots`` build the layouts and the model first, and
       ``make`` fails when a row is not measured.
     - ``make`` in a fresh clone with an empty HOME (design notes, the main job on a fresh clone)
   * - 42
     - Setting the conveyor's tail and load filters by their corner does not remove their noise:
       pbf carries 4.15 pF with its gates, so its corner is already near 265 kHz at ff_hot, and
       the 6.0 pA/rtHz are the resistor's own noise above the corner, sqrt(4kT/R)/(2 pi f C).
     - blocks the noise row at ff_hot
     - Size each filter by its noise at 10 MHz. Larger capacitors and longer resistors were run
       and broke the wake rows, because the tail line settles late at ss_cold (design notes).
       The conveyor is unchanged, and the noise row stays listed.
     - ``noise_in_300`` at ff_hot; ``wake_amp`` at ss_cold
   * - 43
     - vq already sees 16.7 kohm of R_rep in series with its filter and 2 pF of gates, so its time
       constant is 0.61 to 0.92 µs. A capacitor sized from the nominal 400 kHz label takes it to
       1.36 µs at ss_hot, and a 3 mV kick at release is still 1.5 mV at 2 µs.
     - risks wake rows
     - vq's capacitors are kept. The filtered driver cut XRFV to 80 kohm with a third capacitor at
       the same time constant.
     - ``wake_amp`` and ``wake_phase_amp`` at ss_hot
   * - 44
     - Doubling the coupling capacitance at the same gate-bias time constant doubles the charge
       that the 60 µA line pull-up moves in the precharge (47 pC at ss_cold), so the slew ends
       near 0.75 µs and the gate error at release grows to an estimated 27 mV.
     - risks wake rows
     - The line pull-up held constant at 180 µA (120 µA still read 1.96 µs). With it the filtered
       driver met the wake rows on its schematic, but not once drawn and extracted (2.11 to 2.20
       µs at ss_cold), so the filtered driver is not taken yet.
     - ``wake_amp`` and ``wake_phase_amp`` at ss_cold
   * - 45
     - The driver's comment said that the precharge timer also fires after a supply ramp with EN
       tied high. After a 100 µs ramp the timer capacitor lags EN by only 25 to 30 mV, so pre
       never rises. No row fails, because every time constant is far below the ramp and the
       start-up bench has no tone.
     - wrong statement
     - The comment is corrected.
     - ``startup`` at the 100 µs ramp
   * - 46
     - A macro configuration with the top subcircuit alone as its schematic leaves the four leaves
       undefined, so its LVS and its row fail.
     - blocks sign-off
     - ``signoff/macro.toml`` takes every file under ``cells/`` as the schematic of the top cell
       ``soarelle``, which is extracted flat with its top-level wiring.
     - LVS of ``signoff/macro.toml``, its row ``macro_tz`` at five corners, and the planted fault
       ``sense_pin_on_drive``
   * - 47
     - At 13 MHz the motional branch looks like −25 to −34 fF (0.55 to 0.73 LSB), so the search
       picks up to one code below the best 10 MHz code: 17 at ss_hot (39.2 dB) where 18 gives
       45.6 dB on the four extracted leaves.
     - misses the 40 dB stretch
     - The search adds the nominal apparent capacitance of the motional branch, from the
       specification's Cm and f0, to each residual as a fraction of the reference with the
       bench's C0.
     - own row ``cancel_best_code`` (at least 42 dB at every corner), ``cancel_stretch`` at
       every corner, and the unit tests in ``tests/test_search.py`` on both sides of a code
       boundary
   * - 48
     - The model picks codes one or two below the transistors (30 against 31 at 5 pF, tt) and
       leaves up to 12.5 dB more cancellation, because it lacks a path by which the excitation
       reaches the conveyor. AC runs of the extracted circuit found it at the dummy input B,
       which picks up drive_n and the set bits' bottom plates through the core's wiring, and not
       at the driver's bias nodes.
     - false figure
     - The model bench fits B's share at every code, the bottom plates' load on drive_n and the
       excitation paths through vq, and the model carries them.
     - own rows ``model_code`` (the model's code equals the transistors' at every corner) and
       ``model_cancel`` (within 3 dB), and the tests in ``tests/test_model.py`` and
       ``tests/test_blockfit.py`` that move the pick with B's share
   * - 49
     - The zout bench named the followers out_p and out_n, which ngspice joins to OUT_P and OUT_N,
       so it read about half the impedance.
     - false figure
     - Followers on nodes of their own.
     - ``tests/test_bench_nodes.py``; own row ``zout``
