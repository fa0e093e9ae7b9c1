Soarelle design review
======================

The plan was broken by working concrete cases through it before any circuit was drawn. Each row
below is a fault that held for the plan, the fix that the design carries, and the bench or test
that shows it. Rows 1 to 10 come from the first review of the plan and row 11 from the second.
Rows 12 to 24 come from the review of the first cut, which ran its benches at the five corners and
at the crossings. Rows 25 to 32 come from a reading of the designed DC level and the class-AB
driver before they were built, worked by hand on single-device sweeps of the PDK's models, with no
run of the macro or its blocks. The figures that the design reaches are in the README.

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
