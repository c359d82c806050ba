..
   ---------------------------------------------------------------------------
   design_review.rst   findings against the plan and their cover
   ---------------------------------------------------------------------------

=======================
lerbio design review
=======================

1 Findings
==========

The plan was reviewed before any circuit existed, by reviewers who had only the
requirements and the plan and who worked concrete cases through it. The table
lists each finding that held, with its severity, the fix and the test or run
that covers it. Rows marked open are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - With INV1A driven from o2p, a rise on sump moved out down while Cf-
       returned out to sumn, so the loop closed as positive feedback and out
       latched at a rail.
     - serious
     - INV1A is driven from o2n and the INV1B/INV2B buffer inverts o2p, so sump
       is the non-inverting input.
     - step bench: the run is voided when out moves against a positive
       differential step.
   * - R2
     - A DC search with one condition (out = sumn) kept sump at VDD/2, so a
       vmid error vanished from the offset.
     - serious
     - A first pass reads the sample's own vmid and starts sump there, then
       sumn = out is searched.
     - mismatch bench; ``benches/amp.py`` starts every search pass from the
       vmid of the first pass.
   * - R3
     - After a supply ramp the summing nodes sit near vss, where the
       C-elements barely switch, and Rf needs tens of seconds to lift them.
     - serious
     - A power-up path in fbnet brings both summing nodes to vmid.
     - startup bench from 0 V with no initial conditions (osc_start_us,
       settle_us) and the fbnet powerup bench. The path returns sumn to
       vmid and out as a 1/21 divider, then to out through a lag alone,
       through thick-oxide switches with pumped gates
       (``doc/notes/powerup-release.rst``, ``doc/notes/powerup-offset.rst``).
   * - R4
     - Swapping the NOR and NAND outputs cannot fail start-up, because both
       gates agree whenever the extractor acts.
     - serious
     - The planted fault leaves out the inverters after NOR and NAND.
     - fault cmx_no_inverters (``tests/faults/``): caught on the schematic at
       all three corners (whole CI run of commit 79f64f6). On the drawing
       signoff can judge no catch, since osc_start_us is missed at
       ss_0v45_0c without the fault (open, ``signoff/pending``).
   * - R5
     - One shortened Rf device raised the high-pass corner by 1.29 times only,
       too little to be caught once margin is added.
     - serious
     - Rf is budgeted at 250 Gohm or more at ff_0v55_70c, and the fault returns
       every Rf gate to vss.
     - hpf bench; fault rf_gates_to_vss, not built yet (open).
   * - R6
     - Bench spans set by the typical oscillation frequency cost up to 40 CPU
       minutes at ff_0v55_70c.
     - serious
     - Spans and search passes are counted in oscillation periods and
       closed-loop time constants of the corner.
     - ``benches/amp.py``; CPU time of every run recorded in the README.
   * - R7
     - Thin-oxide input devices leak gate current into the teraohm summing
       nodes, which a bench on fbnet alone cannot see.
     - serious
     - Gate current budgets per summing node, and hpf carries cpair on the
       summing nodes.
     - hpf bench (leak_offset_mv, fhp_hz) and noise bench.
   * - R8
     - A 2 mV step moves sump minus sumn by about 40 uV, near the resolution of
       reltol 1e-4.
     - minor
     - ol_gain_db uses the period-averaged difference of both summing nodes.
     - step bench and ``make reltol``. The run at reltol 1e-6 gave 58.0 dB
       against 64.4 dB at 1e-4 (tt, schematic, first cut), and with the
       balance device 66.2 dB against 62.4 dB, so the case stays open. The
       step bench waits until sump - sumn is quiet before it steps.
   * - R9
     - A 300 mV electrode step takes about 75 s to recover through Rf.
     - minor
     - The recovery time is to be recorded in the datasheet.
     - open, with the datasheet.
   * - R10
     - The noise budget held only at tt.
     - minor
     - Noise is budgeted at ff_0v55_70c as well.
     - noise bench at every corner.
   * - R11
     - The real load at ss_0v45_0c is about 12.2 pF, so 22 kHz of GBW gave
       only 0.9 kHz of closed-loop bandwidth.
     - minor
     - GBW is budgeted at 24 kHz or more into 12.2 pF.
     - step bench at ss_0v45_0c (tau_us).
   * - R12
     - The CMRR budget counted Cin mismatch only, while the single Cf unit
       dominates the ratio mismatch.
     - minor
     - The budget counts the Cin/Cf ratio.
     - mismatch bench with cap_cmim mismatch.

2 Second review
===============

A second reading of the plan against the specification raised three cases.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - No.
     - Failing case
     - Fix
     - State
   * - S1
     - Gate current moves the real operating point of the summing nodes by up to
       60 mV, while every amplifier bench starts at vmid.
     - Start the DC search from vmid plus the simulated drop of that corner,
       and bound Rf from above.
     - open (D3 below)
   * - S2
     - A power-up path turned off by a timer leaves the summing nodes near vss
       after a slow (10 ms) supply ramp.
     - The turn-off is set by the supply having stopped rising (hold lags
       the ramp through one off PMOS), and the powerup bench runs a 10 us
       and a 10 ms ramp.
     - powerup bench; the release time is printed by no bench yet, which
       is open (D7 below)
   * - S3
     - The output offset leaves out the difference of the leakage drops across
       mismatched Rf+ and Rf-, and hpf without samples cannot see it.
     - Solve the drops across each sample's own Rf+ and Rf- and add their
       difference to offset_mv.
     - open (D3 below)

3 Third review, after the first cut
===================================

The first cut was measured in one whole CI run and its waveforms were read.
A reviewer who had only the requirements, the plan and those results then
raised the cases below. The table gives the state of each after the stages
were rebuilt to track (``doc/notes/stage-tracking.rst``). Rows marked open
are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - D1
     - The stages did not track. The oscillation fell 98 times from tt to
       ss_0v45_0c while the loop kept its crossover, so the step rang with
       54 % overshoot and the open-loop gain read 44 dB with a negative sign.
     - serious
     - Every DigOTA device is a 0.13 um sg13_lv device, the D2S inverters are
       stacks biased at their trip point, and a load on o1 sets the first
       pole.
     - step bench at three corners (fosc_khz, fcl_hz, overshoot_pct,
       o2p_ripple_mv). README compares the corners.
   * - D2
     - The input common-mode window was narrower than what it must hold, and
       a 50 mV common-mode step saturated the vcm duty.
     - serious
     - vmid is a copy of the C-element stack. cmrr_db is taken from a 20 mV
       step, and the 50 mV step is printed as the common-mode range.
     - mismatch bench (duty_pct after each step), step bench (duty_cm_pct).
   * - D3
     - Gate current shifted the summing nodes by 99, 118 and 20 mV while
       every bench started at vmid.
     - serious
     - A PMOS with its terminals at vss on each summing node draws MP1's
       gate current back out (``doc/notes/gate-current-balance.rst``). It
       was taken out once, while a void open-loop reading at tt was traced
       to the step bench, and is back.
     - hpf bench (leak_offset_mv): -2.3, -7.2 and -2.8 mV on the schematic
       with the first-cut power-up path (commit c772193). On the drawn
       blocks with the smaller pumped path, 3.9, -6.2 and 3.2 mV (whole CI
       run of commit 60190a8), met. The DC search still starts at vmid
       (open, leakage_operating_point).
   * - D4
     - The step was read after 1.25 time constants at ff_0v55_70c and before
       the search had settled at ss_0v45_0c, and a negative open-loop gain
       passed on its magnitude.
     - serious
     - Final values after seven time constants with no cap on periods, a
       quiet window before the step, and a negative open-loop gain voids
       the run.
     - step bench; measurement tests of a short span and of a negative
       gain.
   * - D5
     - A mismatch sample took up to 1,190 CPU s and CI about 35 minutes.
     - serious
     - Spans counted in time constants and periods, one load capacitor,
       fewer saved vectors.
     - README CPU table from one whole CI run.
   * - D8
     - o2p and o2n carried unequal gate loads, so a common-mode input turned
       into a differential output.
     - serious
     - The four D2S inverters are equal, so o2p and o2n each carry one
       inverter's gates.
     - step bench (o2p and o2n means and ripple, x_mean_mv).
   * - D6
     - The output carried 4 mV peak to peak at tt at the oscillation
       frequency.
     - minor
     - Tracking stages with small o2 ripple.
     - step bench (ripple_mv) at three corners.
   * - D7
     - The power-up path released only seconds after power-up at tt.
     - minor
     - A slope detector releases the path a few ms after the supply
       stops rising, and now only latches on, so benches that start from
       initial conditions leave it released
       (``doc/notes/powerup-slope-detector.rst``).
     - open: no bench prints the release time (powerup_release)
   * - V1
     - A 48 mV step at the summing nodes saturates the duty even from a
       centred idle.
     - serious
     - cmrr_db from a 20 mV step, the 50 mV step printed.
     - mismatch bench
   * - V2
     - A 15 ms typ run at the first cut's cost per period costs about 50 CPU
       minutes.
     - serious
     - typ runs one 100 Hz cycle after the search.
     - README CPU table
   * - V3
     - One area ratio balances the gate currents at one corner only.
     - serious
     - The balance device of D3 is the same kind of device as MP1, so the
       width that balances them is 0.227 to 0.237 um over the three
       corners.
     - hpf bench at three corners (leak_offset_mv); the mismatch samples
       do not vary the balance yet (leakage_operating_point)
   * - V4
     - hpf held vcm, so it missed the gate-to-drain tunnelling that flows
       while the OTA runs.
     - serious
     - Measure the gate current with the OTA running, from the devices'
       own gate-current terminal over whole periods.
     - hpf bench (ileak_reltol_change_pct, the change for reltol ten times
       tighter)
   * - V5
     - Gate shot noise at ff_0v55_70c, and no bench for o2 ripple or Rf at
       +/-100 mV.
     - minor
     - o2 ripple printed by step, Rf over +/-100 mV of out printed by hpf.
     - step bench, hpf bench (rf_100mv_ratio). The ratio is over its budget
       and listed as rf_swing.

4 Faults found on the drawing
=============================

Cases found by running the drawn core beyond the signed-off corners. Each
has a failure note in ``doc/notes``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - F1
     - Slow devices at 0.55 V and 0 C: 36 % step overshoot and a limit
       cycle after an overload (extracted core, the runs that found it).
     - serious
     - D2S half as wide.
     - step and overload rows at ss_0v55_0c
   * - F2
     - gain_db at ff_0v55_70c 25.391 dB at a converged timestep
       (extracted core, the runs that found it).
     - serious
     - Cf 0.966 of a unit.
     - gain_fine_db at a converged ceiling
   * - F3
     - Power-up stored 21 times the OTA offset on Cf-: -220 to +249 mV
       (make release, commit f2b4638).
     - serious
     - A lag phase: sumn returns to out alone through a tracking
       resistance.
     - make release: -54.3 to +48.0 mV, commit e9020cd.
