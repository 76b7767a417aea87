=====================================
falsealias_sampler: design review
=====================================

1. Findings and their coverage
==============================

The plan was reviewed before design by reviewers who had only the specification and the plan,
the project added its own cases R1 to R3 and R12 to R14, and the first circuit that converted was
reviewed again (R4 to R11); R25 came from a whole-circuit run at a later review. Each row gives the failing case as found, its
severity, the fix, and the test or run that covers it. A run named here is in the README's
table of results or in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - F1
     - BP = TRK and not (SMP and CLKI) reopens the bottom-plate switch when CLKI falls before
       TRK does, so each tap is sampled again at a standard-cell edge (10 to 30 ps of skew).
     - critical
     - fas_udrv holds a sampling latch: its set node is precharged while TRK is low and pulled
       down only by the rising CLKI edge inside SMP. BP and IN rise 0.5 ns late. CLKD is taken
       from the CLKI net, so the sequencer's edges follow CLKI's fall at the drivers.
     - ``tests/udrv`` (TRK and SMP late by 0 to 1 ns, both orders, tt and ss); every
       whole-circuit record is refused unless each BP falls once a frame (conv post script).
   * - F2
     - Switches on nodes at 0.45 to 0.7 V do not conduct at ss, -40 C, 1.08 V; the Cf reset
       leaves 80 % of the last output.
     - critical
     - fas_bsw for the OUTP-OUTN short and the CMFB's output-side switches; the reset no longer
       touches VCMO. The CMFB's switches on VCMO, VBREF and VCTRL are long-channel NMOS, because
       a bootstrapped switch's charge draw offset the common mode. They miss their budget at ss
       (53 to 234 kohm against 17 kohm at -40 C, listed in ``signoff/pending``). Start-up no
       longer waits on them: the common-mode preset drives VCTRL continuously until its
       release (R7).
     - ``tests/ron`` (every switch type at ss, -40 C and 125 C); the ss rows of conv.
   * - F3
     - A fixed 10 uA mirror leaves gm 21 % low at 125 C; settling takes 8.3 to 9.4 ns.
     - major
     - Input devices at 0.26 mA each; gm 3.2 mS at ss, 125 C.
     - ota_settling and ota_phase_margin at -40 and 125 C at every corner.
   * - F4
     - With Cf switched out in reset the OTA is open-loop and rails; with OUT tied to VCMO the
       OTA's common-mode error loads VCMO.
     - major
     - Cf stays wired; reset holds SUMP and SUMN at VCMI and shorts OUTP to OUTN.
     - ota_tran starts from the reset state; the recorded mismatch run of ota_tran (``make
       mismatch``, ten samples at tt, in ``runs/``).
   * - F5
     - vld flags a set whose life crossed a reset release or a mode change.
     - major
     - Per-set mode tag and armed bit; synchronous reset release; TM accepted when two
       synchronised samples agree.
     - logic_bench (every mode change at every frame position), logic_reset; the record check
       of every whole-circuit bench; abtest changes mode mid-run.
   * - F6
     - The CI time was under-counted.
     - major
     - Measured on the first circuit: about 14 CPU-minutes a record of 1.67 us, not 2. alias
       and power run in CI at their own truncation tolerance; abtest runs by a make target.
     - The README's cost section; the CI wall time printed by ``.ci/run``; the power bench
       averages ten frames after start-up.
   * - F7
     - Each rejection allowance alone spent the whole margin.
     - minor
     - Joint allowances of 0.7 % and 4.5 ps (31 dB), 0.35 % and 2 ps (33 dB).
     - rejection_250 and rejection_300 in CI; the core bench prints each unit's weight and
       instant, and so does the model bench from its own block runs at every corner
       (param_unitK_weight, param_unitK_instant_ps).
   * - F8
     - vld ended on the edge at which the reset starts.
     - minor
     - The next stage takes the output at the rising CLK edge inside vld.
     - conv, alias and abtest take their samples from that edge (the next stage's held value,
       R4).
   * - F9
     - The OTA input stack had 10 to 40 mV to spare at ss, -40 C.
     - minor
     - VCMI 0.15 V; the input pair's n-well at its source.
     - ota_tran and ota_ac print every device's saturation margin.
   * - F10
     - A 25 % Ron-flatness target could not be met.
     - minor
     - Target dropped; linearity is judged by the SFDR row.
     - sfdr at every corner.
   * - R1
     - smp_k reaches a driver 0.15 ns after CLK while CLKI falls there 0.30 ns after CLK (ff),
       so the latch sets early; no check holds the routed sequencer to that window.
     - major
     - CLKD is derived from the CLKI net after its driver, so every smp_k edge follows CLKI's
       fall by at least two inverters plus the flop. The sequencer's SDC
       (``flow/fas_seq.sdc``) holds every trk_k, smp_k and clr_n_k output to the window from
       CLKI's fall at the drivers to its next rise, a hold and a setup check against CLKD's
       fall with each corner's CLKI against its own CLKD (fas_clkin at ss and ff, -40 and
       125 C, ``make clkin``).
     - logic_hold_slack and logic_setup_slack (the bench flow, ``make flow``): met with
       0.119 and 1.3117 ns; the outputs to the drivers change at least 0.36 ns after CLKI's
       latest fall and settle at least 1.31 ns before its earliest rise. ``tests/udrv`` (late
       TRK and SMP).
   * - R2
     - The tester procedure removes only 20 ns between the A and B records, right only when B's
       record starts a whole number of 1.28 us periods later.
     - major
     - The tester counts the CLK cycles N between the first outputs of the two records and
       turns GB back by the low IF's advance over N x 5 ns; abtest does the same from its
       record's sample times.
     - abtest (``make abtest``); the measurement library's tests of the offset.
   * - R3
     - A next stage that connects when vld rises has 2.5 ns to settle; the benches kept the
       0.3 pF connected throughout.
     - major
     - The next stage disconnects at the sampling edge and reconnects when that CLK phase
       ends, at the start of the reset, so it loads the output for the whole transfer. The
       benches switch the load that way (``benches/next_stage.sp``).
     - conv, alias and abtest.
   * - R4
     - The bench's next stage shorted the output at the sampling edge: its reset switch closed
       within 10 ps of its connect switch opening, and the figures were right only because the
       output was read at the edge, before the dip.
     - major
     - The next stage breaks before make both ways (HOLD closes 0.5 ns after CONN opens, CONN
       closes 100 ps after HOLD opens), and every whole-circuit bench reads the next stage's
       own capacitors between the two.
     - conv, alias and abtest take their figures from the held value; the measurement library's
       tests hold a record whose held value differs from the edge value, and every refusal.
   * - R5
     - Start-up took 320 to 380 ns, and every record skipped 16 outputs for it.
     - major
     - A closed-loop common-mode preset while RST_N is low and in the first frame after it, VCMI
       from a buffer, and the bias nodes brought up fast. Records start once the circuit has
       settled: conv at its first settled output, alias and abtest 200 ns after the release.
     - Row startup (conv.startup_ns) at every corner.
   * - R6
     - The replica loop that sets VBREF had no stability check.
     - minor
     - Its loop gain is measured with a Tian probe in the replica.
     - Row replica_phase_margin (ota_ac.replica_pm_deg) at -40 and 125 C at every corner.
   * - R7
     - A preset that holds VCTRL at VBREF leaves the output common mode open-loop and 80 mV to
       0.3 V off when it lets go.
     - major
     - The preset keeps the common-mode loop closed through a continuous-time sense of the
       output common mode and releases it in a reset phase.
     - Row startup at every corner; logic_bench's cases of power-up and RST_N asserted
       mid-frame; the restart bench (RST_N asserted mid-run, ``make reset``, recorded in
       ``runs/``).
   * - R8
     - A start-up figure against a fitted sine could not tell distortion from settling.
     - major
     - Each output is compared with the output one low-IF period (64 outputs) later.
     - Row startup; the library's case of an exactly periodic record with HD3 at -50 dBc, which
       reads settled from its first output, and one that settles late.
   * - R9
     - The sampler pushed about 10 uA of common-mode charge into VCMI and lifted it to 0.27 V.
     - major
     - VCMI comes from a buffer, and its level is the input common mode (0.25 V, see R12), so
       the left-plate hold draws no common-mode charge.
     - conv prints VCMI's and VCMO's means over its record; the OTA benches print theirs.
   * - R10
     - The cost budget asked for fewer transistors than the functions need.
     - major
     - The lever is points per edge and tolerances where the figures hold: alias runs at
       truncation tolerance 28 against XSPICE's 7, checked against a reltol 1e-4 run, and power
       at 28, checked against a run at 7; conv and abtest keep 7; the drawn core has one or two
       fingers a device. The 15 M budget is not
       met (design failure 22), and abtest runs outside CI, with ab_prediction pending.
     - Each whole-circuit bench prints its iterations, time points, MOS count, CPU seconds and
       device evaluations per microsecond; the README's cost section; ``make tolerance``
       (conv and alias at tt against reltol 1e-4, recorded in ``runs/``); power at 28 against 7
       (``runs/tolerance_power_tt.txt``).
   * - R11
     - A tap-weight-only core row passes cores that fail rejection.
     - minor
     - core_rejection takes each unit's complex gain at 200.78 and 250.78 MHz with the input
       running through the transfer.
     - Row core_rejection on the extracted core; the layout fault (a unit's transfer switch on
       the other set's phase), caught by lvs.
   * - R12
     - At ff, 125 C the held right plates sat at 2 VCMI - Vin, down to -0.12 V with VCMI at
       0.15 V, and their off switches drained the samples: the drawn core's bench gave 19.4 dB
       of rejection at ff.
     - critical
     - VCMI is the input common mode, 0.25 V, so the held right plates stay at 0.15 to 0.35 V.
     - Bench core at ss and ff (``make crossings`` and the core's record in ``runs/``);
       rejection_250 and rejection_300 at ff; design failure 18.
   * - R13
     - signoff extracts the drawn core's capacitance alone. With the wires' resistance
       extracted too, the core bench gave 28.6 dB of rejection at 250.78125 MHz at tt, and the
       units' sampling instants lay 39 ps apart: the input buses were 0.3 um of Metal3 fed from
       one end.
     - major
     - None kept: INP and INN also on 4 um of TopMetal1 brought the instants within 9 ps but
       the rejection only to 29.0 dB, and alias then stopped on its time step (design failure
       26). The case is listed in ``signoff/pending``.
     - ``make core_rc`` (the core bench on the extraction with resistance, recorded in
       ``runs/``).
   * - R14
     - In a test mode the idle set's units kept their samples on floating right plates and
       returned them, through 3 fF of coupling a unit to SUM, when they started to track during
       the working set's transfer. The test modes then measured each set's gain 0.9 % below
       its gain in normal mode, and the A/B spur predicted from them was low by up to 7.2 dB.
     - critical
     - From an idle set's window, where SUM is held in reset, until the second interval of its
       next track, each unit keeps its bottom-plate and common-mode switches closed with its
       input switches open (fas_seq's per-unit clears, fas_udrv's CLRN), so the right plates
       restart tracking from VCMI as after a transfer (design failure 25).
     - Row ab_prediction (``make abtest CORNERS=tt``, recorded in ``runs/``); the clear's own
       test in ``tests/udrv`` (tt and ss); logic_bench's model of the clears.
   * - R25
     - A whole-circuit run at truncation tolerance 28 stops on a stimulus it was not tuned on:
       IREF is fed by an ideal 10 uA source straight into a diode node with no other
       capacitance. alias at ss, mismatch sample 2, stopped so at 1.024 us ('trouble with node
       "iref"') once the core's input switches had their substrate ties (design failure 33).
     - major
     - The rig feeds IREF as from a mirror on the chip: 10 uA with 10 Mohm of output resistance
       to VDDA and 300 fF of wire and pin (``benches/rig.sp``).
     - Rows rejection_250 and rejection_300 (alias at every corner with its samples, at 28).
       alias at 28 with its tones one bin off at the three corners is not recorded yet and
       stands in ``signoff/pending`` (tolerance_off_bin).
