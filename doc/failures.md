# Design failures

Each entry gives what failed, its cause and its fix. Figures come from ngspice runs of the
schematic; the run is named where it matters.

## 1. Whole-circuit record at 13 CPU-minutes

The first conv run took 13 minutes for one 1.4 us record. An operating point with the
sequencer's latches took minutes of gmin stepping, and the XSPICE devices made ngspice cut
trtol from 7 to 1 for the whole circuit, which tripled the time points. Fix: every whole-circuit
deck powers up from 0 V with `uic` (the supplies ramp in 5 ns and RST_N is low), and
`set xtrtol=7` restores the ordinary truncation tolerance. A record still costs about 14
CPU-minutes (see the README's CPU section), so alias and abtest run outside CI.

## 2. Sample noise from trapezoidal integration

conv gave 32 dB SNDR with sample-to-sample errors of up to 12 mV; the same circuit under gear
integration gave a smooth sine. Trapezoidal integration rang on the floating plates and SUM
nodes. Fix: `method=gear` for every bench, with reltol = 1e-3.

## 3. Held charge lost through the bottom-plate switch

The held output was 8 to 16 % low and distorted. After the input switch opened, the left plate
floated on a few tens of fF and IN's fall kicked it, and the right plate with it, 0.3 to 0.4 V
below ground; the bottom-plate and common-mode switches, gates at 0 V, then conducted. Fix: each
unit has hold switches that tie both left plates to VCMI whenever it is not tracking (HOLD is
the complement of IN from a high-threshold inverter), in place of the P-to-N left-plate short
of the transfer. The held right plate now stays above -0.1 V.

## 4. Bottom-plate switch reopening late at ss

tests/udrv at ss, -40 C: BP rose 0.80 ns after TRK against a 0.8 ns limit. Fix: the late-rise
RC went from 9.8 to 8.3 kohm; BP now rises 0.70 ns after TRK at ss and 0.47 ns at tt.

## 5. Slow reset short

The first output short (1.5 kohm) left 2 % of the previous output on Cf at the end of the
5 ns reset. Fix: fas_bsw at w = 8 um, 140 to 180 ohm at ss.

## 6. SFDR 49.7 dB at ss, -40 C

conv at ss gave 44.8 dB SNDR and 49.7 dB SFDR, with a smooth residue in bins 2 to 11. The record
began at the third output, while the output common mode was still settling from power-up: the
CMFB starts from VCTRL = 0 V, and at ss, -40 C its plain switches (tens of kohm) take about
300 ns. Fix: the whole-circuit benches skip sixteen outputs (400 ns) before their records. conv
then gave 56.5 dB SNDR and 57.3 dB SFDR at ss.

## 7. Control level off its replica by 57 mV

The CMFB balanced with VCTRL 57 mV below VBREF at typical, which would have put the output
common mode 57 mV below VCMO. The bias diodes had other finger widths than the OTA devices
they set, and the folding sinks and PMOS sources sat at other drain voltages than the diodes.
Fix: every mirror uses the finger of the device it biases, and VBREF comes from a half-circuit
replica of the OTA (tail, input device at VCMI, source, both cascodes, fixed and controlled
sinks) at the OTA's own current densities and drain voltages. The offset is now 1 to 4 mV.

## 8. PMOS sources in the linear region

At typical the sources had Vds - Vdsat = -50 mV. The cascode bias diode had no body effect,
while the cascodes sit with their sources 0.25 V below their n-well, and the sources ran at a
high current density. Fix: the diode sits below its resistor with its n-well at VDDA, and the
sources are wider.

## 9. PMOS cascode out of saturation at ss, -40 C, 1.08 V

At full-scale output the PMOS cascode on the high side had -10 mV of margin. A fixed 0.27 V
across the sources leaves 0.16 V to the cascode at the low supply. Fix: the drop across the
sources comes from a VDDA divider (0.24 V at 1.08 V, 0.28 V at 1.32 V).

## 10. Open-loop gain below 60 dB (open)

The first cut (input pair l = 0.13 um, sinks 0.5 um, cascodes 0.2 um) had 40 dB. The kit's
thin-oxide NMOS has an intrinsic gain of only 15 to 30 even at l = 1 to 2 um, and the fold
node sees the sinks, the input pair and the cascode in parallel (about 2.4 kohm). Longer
channels raised it to 41 to 49 dB over the corners. A common-source booster on the NMOS
cascodes would set the fold node at a long-channel Vgs, 0.25 to 0.42 V over the corners, which
the output swing cannot spare at ss, -40 C. Not fixed: 60 dB needs a gain-boosted NMOS cascode
with a level-shifted booster, or another topology.

## 11. Noise over 60 nV/rtHz

With the source current equal to the input current the noise bench gave 62 to 63.5 nV/rtHz.
The sinks and sources gave 55 % of the OTA's noise power. Fix: the sources carry two thirds of
the input current and the sinks run at twice the current density. Typical is now 59.7 nV/rtHz.

## 12. CMFB output common mode 130 to 280 mV above VCMO

Over 30 periods the output common mode settled far above VCMO. Two causes in the bootstrapped
switch. At turn-off the bottom plate was grounded while XMIN still conducted, which pulled
port A down by 2.2 fC each period. Fix: a weak, slow bottom-plate pull-down, so the gate falls
first (0.37 fC left). At every turn-on the bootstrap capacitor's bottom plate also draws about
4 fC from port A, which goes to ground at turn-off. Between the refresh capacitor's right plate
and VCTRL both ports hold only charge, so the CMFB settled with that charge as an offset, and on
VCMO (34 kohm) it is a DC load of 15 mV. Fix: the switches on VCMO, VBREF and VCTRL are plain
NMOS at l = 0.5 um, whose low threshold conducts there with the gate at VDDD (at most 70 kohm at
0.55 V, ss, -40 C); only the output side stays bootstrapped. The output common mode now
settles 3 to 6 mV above VCMO at every corner, and VCMO moves by under 2 mV.

## 13. Operating point lost at ss, -40 C

In ota_ac, gmin and source stepping failed at ss, -40 C. The refresh capacitors, the idle units
and the bootstrap nodes of a switch that is on have no DC solution. Fix: the benches hold every
bootstrapped switch off at DC and give it a rising edge in the transient, tie the charge-only
nodes with rshunt = 1e12, and hold the SUM nodes and VCTRL with chokes in the AC benches.

## 14. Worst saturation margin picked wrongly

margin_min_mv read 90 mV while one device had -10 mV: ngspice's `compose ... values` dropped
the negative entry. Fix: the benches take the minimum by explicit comparisons.

## 15. OTA noise dominated by a bench artefact at ff, 125 C

Integrating the .noise output from 1 kHz gave 176 nV/rtHz at ff, 125 C. Below the resonance of
the bias chokes with the SUM capacitance (~3 kHz) the loop opens and the noise rises, and the
integral picked it up. Fix: the bench sums the output density only at the aliases of 1 MHz at
50 MS/s (1, 49, 51, 99, 101 MHz and up to 10 GHz), which is the folded density the sampled
output sees; typical is 57.7 nV/rtHz, ff at 125 C 73.5 nV/rtHz.

## 16. Input coupled to the held left plates by the input switches' strips

The first extracted core gave 32.0 dB of core rejection at tt against 35.5 dB for the
schematic (bench core, nominal). Each input switch had 30 fF between INP and its left plate:
the Metal1 and Metal2 source and drain strips of its four 25 um fingers run side by side at
0.25 um. During a transfer the left plates are held on VCMI only through the hold switches
(up to 450 ohm), so the running input moved them, and through Cu the SUM node: with the tone
stopped after the sample, each unit's gain at 250.78 MHz moved by about 0.003, 1.2 % of itself.
Fix: the input switches carry Metal1 strips alone, over half of each finger, joined by Metal2
straps; the coupling fell to 7.6 fF and the extracted core gave 34.5 dB.

## 17. Whole circuit slowed by the core's gate fingers

With the extracted core in place of its schematic, the whole circuit grew from 362 to 468
transistors, and a whole-circuit run slowed with them. Magic extracts every gate finger as its
own device: the core's 74 transistors became 180 (four fingers in each input and bottom-plate
switch, two in each hold, transfer and reset switch). Fix: every switch is drawn as one finger
and each input switch as two of 50 um, at the same total widths, so the extracted core holds 90
transistors. The input-to-left-plate coupling stayed at 7.5 fF a switch, since the source and
drain strips still face each other over the same total width, and the extracted core gave 34.5
to 34.8 dB of core rejection at tt (bench core, three samples). A single finger shares no
source or drain strip, so each right plate now carries 10.5 um2 of junction against 6.0 and 7.5
um2 (P and N) before. With VCMI at 0.15 V the held right plates fall below ground at ff, 125 C,
and the core read 17.7 dB there against 20.0 dB before (bench core, nominal).
## 18. VCMI off its level, and held right plates below ground at 0.15 V

conv at tt and at ss, -40 C showed VCMI at 0.25 to 0.28 V against the planned 0.15 V: the left
plates held on VCMI and the SUM reset return their common-mode charge there, more than the
10 uA that VCMI took from its own source into 15 kohm. A buffer then held VCMI at 0.15 V, and
conv at ff, 125 C fell to 31.0 dB SNDR with -2.2 dB of gain. Taking the left plates from the
input's 0.25 V common mode down to VCMI drives each floating right plate to 2 VCMI - Vin, down
to -70 mV, and the bottom-plate and common-mode switches, gates at ground, leaked about 20 %
of the held charge in 16 ns. The old 0.27 V had hidden this, while ota_tran at ff, 125 C, with
VCMI at 0.15 V, had already given 160 mV for a 200 mV transfer. At 0.15 V the sampler also
returned 44 uA into VCMI. Fix: VCMI at the input common mode, 0.25 V, from a 5/11 tap of the
VCMO divider through an NMOS sink in a two-stage loop. The right plates stay at 0.15 V and
above, the sampler returns about 11 uA, ota_tran gives 187 mV at ff, 125 C, and conv gives
74.6, 64.1 and 63.7 dB SNDR at tt, ss and ff. The drawn core's own bench had shown the same
leak: at ff it gave 19.4 to 20.2 dB of rejection with VCMI at 0.15 V and 34.3 dB with it at
0.25 V (extracted, nominal).

## 19. Bias settling in 330 to 660 ns

From power-up, a deck of fas_bias with the OTA's gates reached 0.1 % of every bias level only
330 to 660 ns later at tt. The PMOS gates ride up with VDDA, and VBP (4.5 pF of gate) and VBPC
(0.7 pF) were pulled back by 10 uA and 1 uA; the VBPC and VBNC diodes at 1 and 3.3 uA behind
20 kohm dividers had time constants of 15 to 60 ns, and VCMO's 34 kohm and 1 pF another 34 ns.
Fix: the VBP diode at 40 uA, VBPC at 5 uA, both dividers decoupled, VCMO's capacitor 0.25 pF,
and a start-up sense that pulls VBP and VBPC down until VBP is within about 25 mV of its
level. A PMOS pull-down on VBPC stopped a threshold above ground, 0.57 V at ss, -40 C, above
VBPC's 0.29 V, so both pull-downs are NMOS. Every bias node is now within 0.1 % by 123 ns at
tt, 146 ns at ss and 113 ns at ff in that deck, with a 10 uA VCMI load applied at 60 ns.

## 20. Common-mode preset 48 mV below VCMO at ff, 125 C

The first preset transconductor was a five-transistor stage whose VCMO-side device drained into
VCTRL. At ff, 125 C VCTRL sits 0.4 V and the pair's sources 0.35 V, so that device was in its
linear region and the preset settled with the output common mode 48 mV below VCMO; the outputs
of conv at ff then differed by up to 0.6 mV from those 64 later until 160 ns after the release. Fix: a symmetric stage whose
pair drains into PMOS diodes and drives VCTRL through mirrors; it settles 2 to 4 mV above VCMO
at every corner.

## 21. Operating point lost again at ss, -40 C

With the VCMI buffer and the replica loop in fas_bias, ota_ac's operating point failed at ss,
-40 C after gmin and source stepping. Fix: the OTA benches give VCMI, the buffer's gate node and
VBREF their levels with .nodeset.

## 22. Whole circuit three times too costly to simulate (open)

conv at tt cost 45 M device evaluations (Newton iterations times MOS instances) per simulated
microsecond against a budget of 15 M, so alias, abtest and conv at every corner with mismatch
would take CI past 120 minutes. About 40 % of the iterations went to the clock path alone: the
pulse source's two breakpoints per edge each cut the time step to a tenth. Three attempts, each
on conv at tt against a reltol 1e-4 run of the same circuit (62.9 dB SNDR, 64.2 dB SFDR,
-0.185 dB gain at the time):
1. A tanh clock source with the same 50 ps edges and no breakpoints. The clock path alone fell
   from 2,186 to 808 iterations a frame, but the solver stepped across whole clock edges in
   0.5 ns steps, and SNDR fell to 49 dB at truncation tolerance 14 and 39 dB at 28, even with
   a breakpoint 60 ps ahead of each edge. Dropped.
2. The truncation tolerance per bench (ngspice's trtol, which XSPICE sets to 7). At 14 the
   iterations fell by 24 % with SNDR 59.7 dB and the error in the A/B spur bin at -79 dBc; at
   28 by 36 % with SNDR 55.7 dB and the gain within 0.02 dB. Kept for alias at 28, whose
   rejection is a ratio of gains. conv keeps 7: on the final circuit at tt it gives 59.55 dB
   SNDR, 59.73 dB SFDR and -0.229 dB gain against 59.60 dB, 59.73 dB and -0.232 dB at reltol
   1e-4 (`make tolerance BENCH=conv CORNER=tt`, recorded in runs/); at 14, on the same
   drawn core a few commits earlier, it gave 58.67 dB, so 14 would cost it about 0.9 dB for a
   quarter of its iterations, in a bench that is not CI's longest. abtest, whose spurs reach
   -80 dBc, keeps 7.
3. Fewer events and devices, each on a two-frame deck at tt: no next-stage switching -4 %, the
   sequencer's outputs with no added delay -4 %, the phase generator's and the drivers' RC
   delays removed -3 % and -4 %, device bypass and a larger iteration limit 0 %, a 0.25 ns or
   1 ns step limit -2 % and +7 %. None reached 5 %, and the RC delays set the non-overlap and
   the late track start that the F1 tests require.

The drawn core then raised the MOS count from 362 to 468 (entry 17); drawn again, it gives
403 with the start-up preset. The budget stays unmet: the README's cost section gives each
bench's figures, and abtest runs outside CI.

## 23. Sequencer cosimulation out of step

A whole-circuit run at truncation tolerance 14 printed 'time reversal in Icarus Shim VPI'
before every transfer and stopped at 1.02 us. The 150 ps output delay sat in the Verilog
wrapper, so Icarus ran ahead of ngspice to each output event, and when ngspice then rejected a
step it asked for a time Icarus had passed. Fix: the wrapper has no delay, and d_cosim's own
delay parameter, which XSPICE can roll back, carries the 150 ps.

## 24. abtest's set-A record ran past the change to set B

All eight seeds of `make abtest CORNERS=tt` on the drawn core were refused by the post script:
"the record runs past the next mode change". The set-A record starts at the first output 60 ns
after TM changes to 01 (one set life and the TM synchroniser); that output came at 1580 ns, so
the 32nd came at 2820 ns, after TM changed to 10 at 2805 ns. The deck's change times had been
set when the outputs of set A lay 20 ns earlier against the pins. Fix: TM changes to 10 at
2825 ns, between two vld pulses, and the run lasts 4.2 us, so set B's record (2920 to 4160 ns)
fits. The guard stays: a record that crosses a mode change is still refused.

## 25. A/B spur of the normal mode that the test modes did not predict

With the drawn core, abtest's eight seeds at tt (`make abtest CORNERS=tt`, commit 606829a)
measured A/B spurs of -64.6 to -57.1 dBc in normal mode, and the test modes predicted -71.8 to
-57.5 dBc: every prediction was low, by 0.39 to 7.18 dB, and two seeds missed the 3 dB of
ab_prediction. The first circuit, with the schematic core, had met the row with 2.07 dB.

Cause. In the extracted core each unit's right plate couples to SUM by 3.1 to 3.6 fF (the
transfer switch's source and drain strips side by side, full length on Metal1 and Metal2) and
to its neighbours' right plates by 0.5 fF. When a unit samples, its left plate goes from the
input to VCMI and its floating right plate moves by the sample. Units 4 to 6 sample during set
A's transfer and units 0 to 2 during set B's, so in normal mode each output takes about 0.9 %
of the other set's concurrent samples. In a test mode the idle set's units kept their charge
through the idle window and gave it back when they started to track again, during the working
set's transfer, which cancelled that share. Differential pulses of 0.1 V in one set's sampling
window (one-off diagnostic runs of the whole circuit at tt, not kept as benches) showed it: the
next output of set B moved by -1.02 mV with set A idle and by -0.08 mV in normal mode.

Fix. An idle set's units now clear their right plates while SUM is held in reset: fas_seq drives
a clear per unit (CLRN) from the set's idle window until the second interval of the unit's next
track, and fas_udrv closes the bottom-plate and common-mode switches on it with the input
switches open. The same pulses then moved set B's next output by +0.001 mV with set A idle. A
first version cleared each set only during its window, so BP fell again at the clear's end and
the records' frame check refused the test-mode records; the clear now holds into the track, so
BP falls only at a sample. Result: the eight seeds at tt (runs/abtest_tt.txt, commit 628238d)
measured -59.3 to -55.9 dBc and predicted -58.9 to -55.5 dBc, an error of 0.011 to 0.586 dB.
The normal mode's spur itself stays near -60 dBc nominal: the sum of those couplings differs
between the sets by about 1 fF (units 2 and 3 sit beside Cf, whose right plate is SUM), which
is 0.1 % of the output. sfdr is met with it.

## 26. Input buses on TopMetal1: rejection barely moved, and alias stopped

With the wires' resistance extracted (`make core_rc`), the core bench gave 28.6 dB of rejection
at tt and sampling instants 39 ps apart: INP and INN are 0.3 um of Metal3 fed from one end, 34
to 98 ohm from the port to the units. A trial on commit d783e3a ran both buses also on 4 um of
TopMetal1, tapped at every input switch: the instants came within 9 ps (46 to 55 ps late), but
the rejection only rose to 29.0 dB, so most of the loss is elsewhere (each plate net carries 37
to 50 ohm; not traced further). In CI on that commit three of the nine alias runs (tt sample 1,
ss sample 3, ff sample 3) stopped with "timestep too small" at node iref at truncation
tolerance 28, where the same bench had run all nine on the layout before. The trial was taken
back; the case stays listed in signoff/pending (core_rc) with the figure of the kept layout.


## 27. The sequencer's clock edges vanished from the flow's SDC

The first SDC gave fas_clkin's CLKD and CLKI edges as source latencies (set_clock_latency
-source) of the sequencer's clock and of a virtual CLKI clock. OpenSTA's write_sdc leaves source
latencies out, and ORFS hands each step the SDC that the step before wrote, so from synthesis on
the flow timed both clocks from the CLK pin with no latency, and the final report showed 0.00 ns
of source latency on the window against CLKI. Fix: the SDC has one clock, CLKD at the block's
pin, and gives the CLKI edges as output delays against CLKD's falling edge, each corner's CLKI
against its own CLKD. write_sdc keeps output delays, and the final SDC carries them.

## 28. Density markers on the bare sequencer

The flow's DRC deck as `make drc` runs it (sg13g2_minimal.lydrc) found 15 markers on the routed
sequencer, every one a global density rule over the 145 um die: Activ and GatPoly density, the
density of Metal1 to Metal5, TopMetal1 and TopMetal2, and the 800 um window rules. The block
carries no fill, and these rules are written for a whole chip. ORFS's metal fill (USE_FILL)
cleared the TopMetal rules but left those of Metal1 to Metal5 broken, and the flow has no Activ
or GatPoly fill. Fix: the flow script runs the fuller deck sg13g2_maximal.lydrc without its
density rules (densityRules=false), as signoff's drc of a block does unless density is asked
for, and it finds nothing. Density is left to the chip's own fill and DRC, at a top level that
is not drawn yet.

## 29. Tracking time constants from two tones came out imaginary

The model's first parameter set took each unit's tracking time constant from the ratio of its
held gains at 200.78125 and 250.78125 MHz in the core bench, as a first-order RC would give
them. At tt every unit held 0.1 to 0.6 % more at the higher tone, and the instants from the two
tones differed by -1.1 to +2.9 ps in a pattern that repeats from set A to set B with the unit's
place in its set. The tone keeps running through the hold and the transfer in that bench, and a
little of it reaches the held output there, with a phase that depends on how long the unit
holds. That share is no part of the track. Fix: benches/track.sp steps the input of one unit
at a time with the bottom-plate switch closed, and the dip of INP - INN decays with the track's
own time constant (28.9 ps at tt, the same within 0.1 ps from 50 % to 1 % of the dip and from
90 % to 10 %). The weight and the instant then come from the passband tone alone.

## 30. A model record at 73 s

The first cut of the real-number model took 73 s of CPU for one 1.5 us record in Icarus, 49 us
for every 1 ps update of the input. Every update ran an automatic task over all eight units'
arrays, and Icarus builds a frame for each automatic call and reads indexed real arrays slowly;
the testbench alone took 4 us a step. Fix: each unit keeps its own scalar state in a generate
block and waits on the input only while it tracks, a full step takes the three-term recurrence
of the exact RC response, and the input step went from 1 to 5 ps. The sampling instants and
odd steps still take the exact formula. A 64-output record now takes about 2.3 s, and the
model's tests hold its error floor far under the figures it serves (tests/tcl/model.test).

## 31. Whole circuit stopped at the synthesised sequencer's clock edges

The power bench first took the sequencer as the flow's synthesised netlist (`1_2_yosys.v`, 187
cells, 2,326 transistors). At tt it stopped at 83.24 ns with "timestep too small", 0.7 ns after
the falling clock edge at 82.5 ns, and ngspice named no cause. At that point the clock net of
all 49 flops, which synthesis leaves on one sg13g2_inv_1, was halfway through its rise at
0.67 V, and the internal clock inverters of every flop were switching together. A 1 Tohm shunt
on every node (rshunt) carried the run past that edge, but it stopped the same way at
238.30 ns, 0.8 ns after the edge at 237.5 ns. reltol 1e-4 passed the first edge in a 90 ns run
at twice the iterations (21,819 against 11,011 with the shunt), which would make the bench
close to two CPU-hours. The simulator's trouble was not traced further. The synthesised netlist
is not the drawn block either: the flow builds a clock tree (a root and eight leaf
sg13g2_buf_4), gives each flop its own clock inverter, and adds repair and hold buffers. Fix:
`make seq_cells` runs ORFS to the final netlist (`6_final.v`, 2,640 transistors, the tree's
seven dummy leaf inverters left open as drawn). It ran through the whole 620 ns with the shunt
and without it, with the same figures, and the bench keeps no shunt.

## 32. Input switches farther than 20 um from a substrate tie

Rule LU.b of the kit allows at most 20 um from each part of N+Activ outside NWell to a substrate
tie. Each input switch is one 50 um finger pair between the edge tie and the outer tie, so the
middle 13 um of each finger lay up to 27 um from both: 16 parts, one for each input switch, at
x = -90 to 86 um and y = ±(86.77 to 99.73) um. signoff's drc runs the kit's deck, whose LU.b
flags an N+Activ shape only when no part of it comes within 20 um of a tie, and it passed the
core. Fix: a 0.4 um substrate tie beside each input switch, its Activ 2.07 um off the switch's,
from the edge tie to the outer tie; the check `make latchup` (`layout/latchup.drc`,
`scripts/latchup.tcl`) reads the rule for each part of N+Activ and runs in `make test`. On the
core with the ties it finds no part; the extraction then holds 6 fF more of wiring capacitance,
0.56 fF of it on each input switch's gate and 0.02 fF on each left plate.

## 33. A whole-circuit run stopped on IREF at truncation tolerance 28

With the input switches' substrate ties (design failure 32), alias at ss, mismatch sample 2,
stopped at 1.024 us with 'Timestep too small ... trouble with node "iref"' in the CI run of
commit 1e7dac9; the same run had gone through on the core without the ties. The rig fed IREF
from an ideal 10 uA source straight into the bias block's diode node, which carries only its
mirrors' gate capacitance, and alias runs at XSPICE truncation tolerance 28, where a small
change such as the ties' 6 fF on the core's nets can void a run (design review R25). Fix: the rig feeds IREF as from a mirror on the chip,
10 uA with 10 Mohm of output resistance to VDDA and 300 fF of wire and pin. alias at ss with
its three samples then ran through (rejection_250 34.164 to 34.291 dB, rejection_300 36.86 to
42.131 dB; `signoff sim signoff/sampler.toml alias --corner ss --samples 3`), and conv at tt
starts up one output later than before, at 80.002 ns against 60.002 ns, as IREF's node now
charges through its 300 fF.
