# falsealias_sampler

falsealias_sampler is a fully differential switched-capacitor decimation subsampler, a hard IP
for the IF strip of a narrowband receiver on IHP SG13G2. It samples a 200.78125 MHz IF at
200 MS/s and delivers the 0.78125 MHz low IF at 50 MS/s. Eight bottom-plate unit samplers form
two sets; while one set samples four consecutive inputs, the other dumps its charge into a
four-unit feedback capacitor around a folded-cascode OTA. The four equal taps form a boxcar
with zeros 50, 100 and 150 MHz from every multiple of 200 MHz, so the tones that fold onto the
low IF (250.78125 and 300.78125 MHz) are rejected. The specification's corners are 1.08 to
1.32 V and -40 to 125 C.

## 1. Block diagram

```
 INP,INN ----------------------------+  fas_core (drawn): 8 units   | SUMP,SUMN  fas_ota      OUTP,OUTN
 (CM 0.25 V, 0.4 Vpp differential)   |  x (P,N), Cu 250 fF, input,  |---------> folded -----+--> next stage
                                     |  bottom-plate, hold and      |<--------- cascode     |
 CLK -> fas_clkin --CLKI--+          |  transfer switches; Cf = 4 Cu|    Cf       ^ VCTRL   +-- fas_bsw: OUTP-OUTN
            |             |          |  SUM reset to VCMI           |             |              short in reset
            CLKD          v          +------------------------------+        fas_cmfb (P1, P2, PRESET)
            v        fas_udrv x 8 (latched sampling edge) -> BP, IN, HOLD
 RST_N, TM[1:0] -> fas_seq (SystemVerilog) -> TRK, SMP, CLRN (per unit); XFA, XFB, RCFW -> fas_phgen -> XA, XB, RCF, P1, P2
                                           -> PRESET (common-mode preset while RST_N is low and one frame after)
 IREF 10 uA -> fas_bias -> VBP, VBPC, VBNC, VBN (OTA), VBREF (CMFB), VCMI 0.25 V (buffered), VCMO 0.55 V
```

Each analog block is one hand-written SPICE subcircuit in `cells/`, with the reasons for its
sizes beside its devices. `cells/fas_top.sp` connects them, holds the reset short and the
estimated loads of the wires between the blocks, and takes the sequencer as the subcircuit
`fas_seq`, which the benches define as the RTL in ngspice's d_cosim (`benches/fas_seq_rtl.sp`).
The power bench takes it as the kit's standard cells instead: the flow's final netlist of the
same RTL, with its clock tree and buffers, written as SPICE (`make seq_cells`).
The sampler core is also drawn: `layout/fas_core.tcl` places the kit's device generators in
Magic, and every whole-circuit bench simulates the core extracted from that layout.

| block | function |
|---|---|
| fas_core | eight units (Cu = 250 fF cap_cmim per side), each with input, bottom-plate, common-mode, left-plate hold and transfer switches; Cf = 4 Cu per side; SUM reset to VCMI |
| fas_udrv | a unit's driver: a sampling latch set by the rising CLKI edge inside SMP and cleared only while TRK is low; BP and IN rise 0.5 ns late; IN falls 0.3 ns after BP; HOLD is IN's complement; CLRN low closes BP alone (an idle set's clear) |
| fas_clkin | CLK receiver, CLKI driver for the eight drivers, CLKD to the sequencer taken from the CLKI net |
| fas_phgen | non-overlapping XA, XB and RCF; P1 (either transfer) and P2 (reset) for the CMFB |
| fas_ota | folded cascode, PMOS input at VCMI with its n-well at the pair's source, NMOS sinks under VCTRL |
| fas_cmfb | switched-capacitor CMFB (50 fF sense, 30 fF refresh capacitors) and a continuous-time preset transconductor that holds the common-mode loop closed while PRESET is high |
| fas_bias | mirrors from IREF with a start-up that brings the PMOS gates down fast; VCMI from a buffer at the input common mode (0.25 V); VCMO from a mirrored current into rppd; VBREF from a half-circuit replica of the OTA |
| fas_bsw | bootstrapped NMOS switch for nodes above 0.4 V |
| fas_seq | phase sequencer (`rtl/fas_seq.sv`): per-unit TRK and SMP, XFA, XFB, RCFW, VLD, PRESET and per-unit clears CLRN, all registered on the falling CLK edge |

The core's ports differ from the plan in one point: HOLD0 to HOLD7 replace the left-plate short
of the transfer, because a floating left plate was kicked below ground when IN fell (design
failure 3 in `doc/failures.md`). fas_phgen has no CLKI port, since every phase edge comes from
the sequencer's falling-edge registers. VCMI is 0.25 V, the input common mode, not the plan's
0.15 V: at ff, 125 C the held right plates sat at 2 VCMI - Vin, down to -0.12 V, and their off
switches drained the samples (design failure 18).

### 1.1 The drawn core

![fas_core layout](doc/fas_core_layout.png)

`make layout` runs `layout/fas_core.tcl` in Magic and writes `build/layout/fas_core.gds`; the
picture (`make doc/fas_core_layout.png`) is plotted from it by Magic. The 24
capacitors of each side (8 Cu and 4 Cf units) stand in one common-centroid array with the sets A
and B interleaved and Cf in the centre, P and N mirrored, inside a ring of dummy capacitors tied
to VSS; each unit's switches sit beside its capacitors in one orientation, with equal wires to
SUM and from the drivers. Substrate ties run along each zone of switches and beside each input
switch's 50 um finger, so that no part of N+Activ lies more than 20 um from one, as rule LU.b
reads; `make latchup` checks that for each part, which signoff's drc does not (section 5.2, design
failure 32). `signoff run signoff/fas_core.toml` checks DRC, LVS and the extraction
and measures core_rejection on the extracted core at tt, ss and ff with three mismatch
samples each, as the locked row names; its figures are in the datasheet. The core bench sums
each single-unit run's gain whole, so the set's common input-to-SUM feedthrough is counted
four times, where the row takes it out of each unit's gain and counts it once; the row's own
figure is not built yet and stands in `signoff/pending` (core_feedthrough). `make crossings`
ran the same bench, nominal, at the three crossing corners on commit 5ac9d81, before the input
switches' ties (33.77 to 34.19 dB, `runs/crossings.txt`). The core bench gives every unit's gain
and sampling instant: at tt the units' gains lie within 0.27 % of each other and their
instants within 0.7 ps, with set B's four units 0.04 to 0.12 % above set A's. The extraction
is of capacitance only, signoff's default, and every row is judged on it. With the wires'
resistance extracted too (`make core_rc`, `runs/core_rc_tt_s0.txt`) the core bench gives
28.6 dB at tt, under the row's 30 dB: the units sample 48 to 87 ps late instead of 18 ps, and
39 ps apart, since the input buses are 0.3 um of Metal3 fed from one end and each plate net
carries tens of ohms. A trial with the input buses on 4 um of TopMetal1 as well brought the
instants within 9 ps but the rejection only to 29.0 dB, and three of the nine alias runs then
stopped on a time step too small, so it was not kept (design failure 26). The case is listed in
`signoff/pending`.

### 1.2 The sequencer's layout

![fas_seq layout](doc/fas_seq_layout.png)

`make flow` takes `rtl/fas_seq.sv` through the kit's stock OpenROAD flow (ORFS under
`$FLOW_HOME`) at 200 MHz with the design files in `flow/`, working in `build/flow/`, and then
runs the flow's KLayout deck `sg13g2_maximal.lydrc` on the GDS. The flow repairs and times the
kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in one run, with a 5 %
derate on cells and nets, early and late. `scripts/flow.tcl` reads the figures of the rows
logic_route, logic_setup_slack and logic_hold_slack from the flow's own reports: the detailed
router's violations, the antenna check after routing, the KLayout markers, and the worst slack
of each path group at each corner after extraction. A missing or unreadable report stops it
with no figure. The same script is the command bench flow of `signoff/sampler.toml`. The
picture (`make doc/fas_seq_layout.png`) is drawn by OpenROAD from the final database that the
GDS is streamed from.

The deck's global density rules are left out, as signoff leaves them out of a block's drc,
because they hold for the whole chip after its fill. The bare 145 um block breaks them (design
failure 28).

The SDC (`flow/fas_seq.sdc`) holds every output to the window that the unit drivers need
(review R1). Its clock is CLKD at the block's pin, which fas_clkin takes from the CLKI net
through two inverters. Every output must settle before CLKI rises at the drivers, and TRK, SMP
and CLRN may change only once CLKI has fallen there, so the drivers' latch can not be set
before its sampling edge. CLKI counts as fallen or rising at 10 % of VDDD, where the latch's
CLKI device is off. `make clkin` simulates fas_clkin driving the CLKI star and eight idle
drivers at ss and ff, -40 and 125 C (`runs/clkin_ss_ff.txt`), and each corner's CLKI is taken
against its own CLKD. The SDC uses the bounds in the following table.

| CLKI edge at the drivers, against CLKD's fall | ss | ff | in the SDC |
|---|---|---|---|
| falls to 10 %, before CLKD falls | 0.085 to 0.088 ns | 0.035 to 0.036 ns | 0.0348 ns, the least |
| rises to 10 %, before half a period after CLKD's fall | 0.150 to 0.151 ns | 0.065 to 0.070 ns | 0.1513 ns, the most |

The figures below come from `signoff run signoff/sampler.toml --only spec --items 'logic_*'` on
commit 9c34f9a, and the same run on commit 6147e95 gave them again. The flow bench took 356 and
298 s on one core.

| figure | slow | fast | row, limit | status |
|---|---|---|---|---|
| worst setup slack | 1.3117 ns | 1.9165 ns | logic_setup_slack, at least 0 ns | met |
| worst hold slack | 0.2808 ns | 0.1190 ns | logic_hold_slack, at least 0 ns | met |
| routing, antenna and DRC violations | 0, 0, 0 | | logic_route, at most 0 | met |

The worst setup path ends at clr_n[5] at the slow corner, and the worst hold path is the
reset synchroniser's second stage at the fast corner. The outputs to the drivers change at
least 0.36 ns after the bound set by CLKI's fall (fast corner). At the slow corner TRK and SMP
change up to 0.91 ns and CLRN up to 1.04 ns after CLKD falls, which is 1.02 and 1.15 ns after
CLKI falls through half of VDDD at ss. The unit driver's own tests place TRK and SMP up to
1.1 ns late (`tests/udrv`). The die is 145 um square, with 49 flip-flops and 4,384 um2 of cells
(38 % of the core).

## 2. Results

The table gives each row of the specification with its worst figure over the corners and
mismatch samples that the row names, from the sign-off run of `.ci/run` on a clean clone of
commit 28a98d5 (2026-12-24), printed by `tclsh scripts/results.tcl` from that run. Every
whole-circuit row (main_typical, main_corners,
startup, rejection_250, rejection_300, sfdr) simulates the core extracted from its layout with
the other blocks from their schematics and the estimated wire loads between them; signoff's
status column calls this "on the schematic" because seven of the eight blocks are. The OTA rows
and noise simulate the OTA, CMFB and bias from their schematics with the core extracted.
model_agreement compares the real-number model, on the parameters of the model bench's own
block runs at each corner, with the passband gain of conv's record of the transistors made in
the same bench (section 4). Rows marked pending stand in `signoff/pending` with their reasons.

| row | limit | worst | corner | status |
|---|---|---|---|---|
| main_typical | at least 40 dB | 59.597 dB | tt | met on the schematic |
| main_corners | at least 40 dB | 57.438 dB | ff | met on the schematic |
| startup | at most 200 ns | 80.002 ns | tt | met on the schematic |
| rejection_250 | at least 30 dB | 34.095 dB | tt sample 1 | met on the schematic |
| rejection_300 | at least 30 dB | 36.806 dB | ff sample 3 | met on the schematic |
| sfdr | at least 50 dB | 58.337 dB | ff | met on the schematic |
| ota_settling | at most 8 ns | 7.1942 ns | ss temp=125 | met on the schematic |
| ota_phase_margin | at least 60 deg | 85.213 deg | ff temp=-40 | met on the schematic |
| cm_phase_margin | at least 60 deg | 108.19 deg | ss temp=-40 | met on the schematic |
| replica_phase_margin | at least 60 deg | 88.932 deg | ff temp=-40 | met on the schematic |
| vcmi_phase_margin | at least 60 deg | 54.948 deg | ff temp=125 | pending: missed on the schematic |
| preset_phase_margin | at least 60 deg | 64.847 deg | ff temp=-40 | met on the schematic |
| noise | at most 60 nV/rtHz | 57.078 nV/rtHz | tt | met on the schematic |
| power | at most 3.2 mW | 2.2267 mW | tt | met on the schematic (section 2.2) |
| ab_prediction | at most 3 dB | 0.586 dB | tt seed 6 | met on the schematic, outside CI (`runs/abtest_tt.txt`) |
| model_agreement | at most 0.2 dB | 0.1219 dB | ff | met on the schematic |
| logic_bench | at most 0 | 0 | tt | met |
| logic_reset | at most 0 | 0 | tt | met |
| logic_route | at most 0 | 0 | tt | met |
| logic_setup_slack | at least 0 ns | 1.3117 ns | tt | met |
| logic_hold_slack | at least 0 ns | 0.119 ns | tt | met |
| rejection_250_stretch | at least 33 dB | 34.095 dB | tt sample 1 | met on the schematic (stretch) |
| rejection_300_stretch | at least 33 dB | 36.806 dB | ff sample 3 | met on the schematic (stretch) |
| ab_spur_model | at least 60 dB | 64.542 dB | ff | met on the schematic (stretch) |

At typical the whole circuit converts with 59.6 dB SNDR, 59.7 dB SFDR and -0.23 dB passband
gain; at ss, -40 C, 1.08 V with 59.4 and 60.7 dB; at ff, 125 C, 1.32 V with 57.4 and 58.3 dB
(conv, the same run). The largest spur at every corner is the A/B spur at 24.22 MHz (bin 31 of
64), -59.7 dBc at tt, -60.7 dBc at ss and -58.3 dBc at ff (read from that run's records with the
project's DFT): the two sets' complex gains differ by about 0.2 %. A reltol 1e-4 run before the
drivers' clear gave the same spur (`runs/tolerance_conv_tt.txt`), so it is the circuit's. The core bench
puts 0.04 to 0.12 % of gain difference between the sets in the drawn core (section 1.1). The
rest comes from the other set's samples: each right plate couples to SUM by 3.1 to 3.6 fF and to
its neighbours' by 0.5 fF in the extraction, units 4 to 6 sample during set A's transfer and
units 0 to 2 during set B's, and the sum of those couplings differs between the sets by about
1 fF, or 0.1 % of the output. The test modes see the same coupling, so the tester's prediction
holds (design failure 25). The first circuit, with the schematic core and
VCMI at 0.15 V, gave 65.9 dB SFDR. Output settles from power-up within 80 ns of the reset
release at tt and ss and 60 ns at ff (startup; records start 200 ns after the release); IREF's
node charges through the rig's 300 fF first (design failure 33). The means over the
record are VCMI 250.8 mV and VCMO 551.2 mV at tt (240.7 and 527.8 mV at ss, 256.9 and 566.1 mV
at ff). Rejection of the folding tones, three mismatch samples at each corner: 34.1 to 34.9 dB
at 250.78125 MHz and 36.8 to 42.1 dB at 300.78125 MHz. vcmi_phase_margin is not met and is
listed in `signoff/pending` with its reason; its figures are in the datasheet. The unit drivers' two added transistors
change every device's mismatch draw for a given seed, so these samples are not those of earlier
runs.

Outside CI, with the commands of section 5, each recorded in `runs/` (schematic blocks with
the extracted core, at tt unless named). These records, but abtest's, were made before the unit
drivers got their clear input; in normal operation the clear stays off, and the drivers differ
only by two transistors on the bottom-plate gate's TRK paths, none on its sampling edge.
- RST_N asserted again mid-frame at 610 ns: the outputs settle 80 ns after its release
  (`make reset`).
- ota_tran with ten mismatch samples at 27 C: settling 5.33 to 5.53 ns, every device at least
  45 mV inside saturation, output common-mode error 5.5 to 8.8 mV (`make mismatch`).
- The crossing corners (ff, 125 C, 1.08 V; ss, -40 C with bcs passives; ff, 125 C, 1.32 V with
  wcs passives): every row met, worst conv 54.5 dB SNDR and 57.5 dB SFDR at ff, 125 C, 1.08 V,
  ota_settling 6.72 ns, startup 80 ns (`make crossings`). Two findings stay listed in
  `signoff/pending`: the OTA's VCTRL sinks leave saturation by 3.0 mV at ss with bcs passives,
  125 C, and the CMFB's switches miss their Ron budgets there as at ss.
- conv and alias against reltol 1e-4 runs (`make tolerance`), section 2.1.

ab_prediction runs outside CI (section 2.1) and is met on the drawn core: with the row's eight
mismatch seeds at tt (`make abtest CORNERS=tt`, `runs/abtest_tt.txt`, commit 628238d, whose
circuit is the final one) the normal mode's A/B spur measured -59.3 to -55.9 dBc, the test modes
predicted -58.9 to -55.5 dBc, and the prediction erred by 0.011 to 0.586 dB against 3 dB. Before
the idle set's units were cleared in test mode (design failure 25) it erred by up to 7.2 dB.

### 2.1 Simulation cost

Every whole-circuit bench prints its Newton iterations, time points, MOS instances, CPU seconds
and device evaluations (iterations times MOS instances) per simulated microsecond. conv, alias
and power are from the sign-off run above (commit 28a98d5), the others from their records in
`runs/`; one ngspice thread a run, with more runs than the 8 cores:

| bench | in CI | simulated | truncation tolerance | Newton iterations | time points | CPU s a run | M evaluations / us |
|---|---|---|---|---|---|---|---|
| conv, first circuit (362 MOS, schematic core) | yes | 1.67 us | 7 | 209,724 | 55,951 | 800 | 45.6 |
| conv, tt, ss, ff | yes | 1.67 us | 7 | 188,546 to 201,661 | 50,245 to 51,740 | 604 to 639 | 47.3 to 50.6 |
| alias, 3 corners x 3 samples | yes | 4.05 us | 28 | 276,798 to 294,857 | 63,273 to 67,669 | 861 to 903 | 28.6 to 30.5 |
| abtest, tt x 8 seeds | no | 4.2 us | 7 | 468,050 to 493,560 | 123,540 to 130,230 | 2,353 to 2,484 | 46.7 to 49.2 |
| reset, tt | no | 2.31 us | 7 | 263,210 | 69,678 | 1,444 | 45.9 |
| frame, ss and ff | no | 0.23 us | 7 | 24,165 to 25,791 | 6,573 to 6,741 | 150 to 159 | 42.3 to 45.2 |
| conv at reltol 1e-4, tt | no | 1.67 us | 7 | 432,330 | 124,830 | 2,438 | 104.3 |
| power, tt (3,059 MOS) | yes | 0.62 us | 28 | 55,181 | 10,265 | 1,393 | 272.3 |
| power at XSPICE's tolerance, tt | no | 0.62 us | 7 | 83,759 | 19,913 | 3,919 | 413.3 |

conv, alias and abtest have 419 MOS instances, reset, frame and the reltol 1e-4 run 403, from
before the unit drivers' clear (the drawn core has 90). The CPU seconds are the ngspice
process's own, taken with more runs than cores. The machine of the sign-off run above was about
2.4 times faster than the one that made the records in `runs/` (conv's same 188,472 to 202,119
iterations took 1,077 to 1,178 s there), so CPU seconds compare only within one machine, while
iterations and evaluations do not depend on it. The first row's is from one run alone on the
slower machine.

The two power rows come from the bench of section 2.2, whose 2,640 sequencer transistors make
every iteration about seven times conv's. At XSPICE's tolerance its 135,000 iterations per microsecond
are near conv's 113,000 to 121,000, and its one run took about an hour of one core on the slower
machine. At truncation tolerance 28, which the bench uses, it takes 34 % fewer iterations, and
its four figures move by 0.3 % at most (`runs/tolerance_power_tt.txt`: 2.2176 mW in all against
2.2202 mW), so it runs in CI. signoff starts runs in the order of the rows, and power's row
comes after twelve conv and alias runs and thirteen short ones, so `scripts/test.tcl` gives
signoff twice as many run slots as cores: the power run then starts beside conv and alias rather
than after them.

The first circuit that converted cost 45.6 M device evaluations per microsecond (conv at tt:
209,724 iterations, 55,951 time points, 362 MOS, 1.67 us); the plan's budget is 15 M. conv costs
about the same per microsecond today with 419 MOS instead of 362 (8 % fewer iterations a
microsecond at tt), so the budget is not met; design failure 22 gives the three attempts. What brought alias
into CI is its truncation tolerance: alias runs at 28 against XSPICE's 7, 38 % fewer
evaluations. Its figures against a reltol 1e-4 run at tt (`runs/tolerance_alias_tt.txt`): 34.35
dB at 250.78125 MHz and 39.26 dB at 300.78125 MHz, against 34.69 and 38.27 dB, so 0.34 dB low
and 0.99 dB high, far inside the rows' margins (worst 34.1 and 36.7 dB against 30). conv keeps
7, and at tt read 59.55 dB SNDR, 59.73 dB SFDR and -0.229 dB gain against 59.60 dB, 59.73 dB
and -0.232 dB at reltol 1e-4 (`runs/tolerance_conv_tt.txt`); both records are from before the
drivers' clear. abtest, whose spurs can lie near -80 dBc, keeps XSPICE's tolerance. Its eight runs,
196 to 207 G device evaluations each, would add about four fifths to the whole-circuit runs of
the sign-off run (conv, alias, power, the model bench's record and the fault's three conv runs,
about 1,980 G), so it stays in `benches/long.toml` with its recorded run.

`.ci/run` on a clean clone of commit 28a98d5, with the lock beside it, passed in 2,936 s of wall
time on 8 cores, its six suites all passing. Its sign-off run of the sampler ends SIGNOFF OPEN
with ab_prediction (met by its run outside CI) and vcmi_phase_margin (not met) open, both listed
in `signoff/pending`, and that of fas_core ends SIGNOFF PASS. The spec check took 2,247 s and the
faults check 466 s. Its whole-circuit runs (conv, alias, power, the model bench's three records
and the fault's three conv runs) took 1,982 G device evaluations. The power run was the last of the rows to end: it started beside conv and alias and ran alone
for its last minutes. The run of ee15452, without the power bench, took 6,181 s on
the slower machine.

### 2.2 Power

The power bench (`benches/power.sp`) runs the whole circuit from power-up at tt, converting the
200.78125 MHz tone at 0.4 Vpp in normal mode, with the sequencer as the kit's standard cells:
the flow's final netlist, written as SPICE by `make seq_cells`, with its own 0 V source on its
supply. It averages each source's power from 220 to 620 ns, ten frames that start 200 ns after
the reset release, where the start-up row has the circuit settled. The post script refuses a
window in which a unit falls other than once a frame or an output comes from units that did not
fully track, so the figure is that of a converting sampler. The rig draws the 10 uA reference
and its 10 Mohm of output resistance from VDDA, and VDDA's figure includes them.

The following table gives the figures of the sign-off run of commit 28a98d5 (19 outputs checked
in the window), beside the plan's budgets. The bench runs at truncation tolerance 28; the same
bench at XSPICE's 7 (commit 56d550d, `runs/power_tt.txt`) gave 1.2580, 0.9622, 0.5287 and
2.2202 mW. `make power` runs it alone and records it in `runs/`.

| supply | power | plan's budget |
|---|---|---|
| VDDA: OTA and bias | 1.2671 mW | 1.25 mW |
| VDDD: clocks, drivers, bootstraps and sequencer | 0.9596 mW | 1.0 mW |
| the sequencer alone (within VDDD) | 0.5276 mW | 0.4 mW |
| total (row power) | 2.2267 mW | 3.2 mW |

The sequencer takes 0.13 mW more than its budget, and the rest of VDDD 0.17 mW less. Its final
netlist holds 2,640 transistors: 49 flops, a clock tree of nine sg13g2_buf_4 with seven dummy
leaf inverters, a clock inverter for each flop, and the flow's repair and hold buffers. The
synthesised netlist, with one inverter on all 49 flop clocks, stopped the simulation at its
clock edges (design failure 31). An ngspice run of the same circuit with a 1 Tohm shunt on every
node gave the same four figures.

## 3. Operation and interfaces

The datasheet (`doc/datasheet.md`) gives the pins, the operating conditions, the frame and
its phases, the next stage's sampling rule, reset and start-up, and the test mode with the
tester's procedure. The benches drive the sampler by those rules, and the next stage of
every whole-circuit bench switches its 0.3 pF load as the datasheet asks
(`benches/next_stage.sp`).

## 4. Real-number model

`model/fas_sampler.sv` models the sampler with real numbers around the sequencer's own RTL, so
its timing and test modes are exactly those of `rtl/fas_seq.sv`. Its ports are clk, rst_n,
tm[1:0], vin (the differential input in volts, a real), vout (the differential output in volts,
a real) and vld. Unit k tracks vin through a first-order RC of time constant tau_k while TRK_k
is high, starting from the reset state that a transfer or an idle set's clear leaves, and holds
its value at t_e + 1 ns + instant_k. Here t_e is the rising CLK edge at which SMP_k is high, the
edge that the unit driver latches, and the 1 ns latency is common to every unit, so it only
turns the output's phase. At the rising edge of XFA (XFB) the set's four held values v_k give

    V_lin = sum of weight_k x v_k
    V     = V_lin x (1 - ota_gain_error x (V_lin / 0.2 V)^2) + offset of the set + noise

with the noise Gaussian, noise_uv rms, from a fixed seed. The output is 0 V while RCF holds the
reset. From there it slews toward V at ota_slew_v_per_ns while |V - vout| exceeds the slew rate
times ota_tau_ns, then settles exponentially with ota_tau_ns, its slope continuous where the two
meet. The next stage takes vout at the rising CLK edge inside VLD.

The testbench `model/fas_sampler_tb.sv` drives CLK at 200 MHz from a rising edge at 0, releases
RST_N at 20 ns, and updates vin every 5 ps, half a step off the CLK edges, with the tone
A cos(2 pi f t + phase). The model integrates each unit's RC exactly over the piecewise-linear
input between updates and up to the sampling instant. With ideal parameters
(`tests/cases/model_ideal.txt`) the tests hold the model's own error floor far below the figures
it serves: a full-scale tone's SNDR above 120 dB, its passband gain within 0.001 dB of
20 log10(weight x |boxcar| x |RC|), and the rejection at 250.78125 MHz within 0.001 dB of the
boxcar's 35.317 dB with the RC's 0.002 dB added. They also check the phase that a later instant
gives, the A/B spur of a set-B unit 5 % small against |GA - GB| / |GA + GB|, the third harmonic
of the gain error, the settling and slewing law, the offsets of each set and the noise.

### 4.1 Parameter file

The model reads its parameters from a text file of `name = value` lines, in which # starts a
comment and blank lines are ignored. Every name of the following table must appear exactly once,
with a plain decimal number (1.5, -18.4, 2e-3); a missing, repeated, unknown or non-numeric name
stops the run with a message that names the file, the line and the parameter.

| name | unit | meaning |
|---|---|---|
| unit0_weight .. unit7_weight | V/V | held output per input volt of the unit, small signal and settled |
| unit0_tau_ps .. unit7_tau_ps | ps | tracking time constant, above 0 |
| unit0_instant_ps .. unit7_instant_ps | ps | the unit's sampling instant after the common 1 ns latency, -1000 to 1000 ps; positive is later |
| offset_a_mv, offset_b_mv | mV | output offset of each set |
| ota_tau_ns | ns | settling time constant of the transfer, above 0 |
| ota_slew_v_per_ns | V/ns | differential slew rate, above 0 |
| ota_gain_error | 1 | static gain error at 0.2 V, V = V_lin (1 - g (V_lin / 0.2 V)^2) |
| noise_uv | uV | rms differential noise of one output, 0 for none |

Note that the tracking RC delays the held value by about tau, so the instant that
`fas_taps::sample_instant` reads from a unit's complex gain at f is
instant_k - atan(2 pi f tau_k) / (2 pi f), plus the 1 ns latency on the model.

### 4.2 Commands and records

`tclsh scripts/model.tcl PARAMETERS ?FOLDER?` runs the model on a full-scale 200.78125 MHz tone in
normal mode and prints, from its 64 outputs from 220 ns, `gain_db` (bin 1, as conv's gain_db),
`ab_suppr_db` (the carrier over the A/B spur in bin 31), `spur_dbc`, `sndr_db`, `sfdr_db` and
`first_sample_ns`; it exits non-zero on any failure, so a command bench can call it. The package
`fas_model` compiles the model once into `build/model/`, runs it (two runs at a time in a batch),
reads its records and measures them with fas_measure's own procedures. A record holds one line
`out TIME SET VALUE` for each taken output (time in ns, set A or B, value in V), a line
`mode TIME TM` at the start and at each change of TM, and a last line `end TIME COUNT`. The reader
refuses a garbled line, a missing file, a record without its end line or shorter than asked,
sets that do not alternate in normal mode, and a mode change inside a record.

The long records on the model are written by `scripts/model_runs.tcl` as tables
(`runs/model_NAME.dat`, one `#` line naming the columns) beside a record of the command, commit,
date, parameter files and figures (`runs/model_NAME.txt`). They take the parameter files of the
block runs at tt that `make model-params` recorded (`runs/model_params_tt_s1.txt` to `s8`, one a
mismatch seed of ab_prediction), seed 1 where one file serves. The rejection and the tester
procedure take the transfer alone, with noise_uv set to 0 in copies of the files, as the alias
and A/B benches and the bench model see it; the linearity and the spectrum keep the noise of
the files (272 to 276 uV rms an output, from the noise bench's estimate). `NOISE=keep` or
`NOISE=off` turns that choice, and the record's name then ends in _noise or _quiet. The runs of
commit 17246ac gave the following figures.

| record | what it runs | figures |
|---|---|---|
| `runs/model_rejection` | 153 coherent tones from 190.625 to 309.375 MHz, 0.78125 MHz apart, seed 1, no noise | passband gain -0.297 dB; rejection 35.276 dB at 250.78125 MHz and 38.136 dB at 300.78125 MHz, 35.150 and 38.314 dB at 249.21875 and 299.21875 MHz, 77.4 and 71.7 dB at the zeros 250 and 300 MHz, 0.000 dB at the image 199.21875 MHz |
| `runs/model_linearity` | -40 to 0 dBFS in 1 dB steps at 200.78125 MHz, 64 outputs each, seed 1 with its noise | SNDR 51.8 dB and SFDR 57.2 dB at 0 dBFS, 46.0 and 51.2 dB at -6 dBFS, 12.0 and 17.2 dB at -40 dBFS |
| `runs/model_spectrum` | 1024 outputs at 200.78125 MHz, 0 dBFS, seed 1 with its noise | gain -0.298 dB, SNDR 50.7 dB, SFDR 54.1 dB; A/B spur -65.5 dBc; the largest spur is the fo/2 tone that the sets' offsets (5.33 and 4.76 mV) leave, -57.1 dBc in amplitude |
| `runs/model_abtest` | the tester procedure on the eight files and 100 drawn sets, no noise | measured spurs -82.3 to -60.4 dBc (-73.2 to -64.3 dBc on the eight files), 106 of 108 above -80 dBc; no miss, worst error 6.8e-9 dB |
| `runs/model_abtest_noise` | the same with the files' noise | 12 misses of 108, worst 5.5 dB; the eight files err by 0.96 to 2.76 dB |

The datasheet's tester procedure (its section 6) runs on the model as the transistor bench runs
it: the A/B bench's schedule (normal, TM = 01 at 1485 ns, TM = 10 at 2825 ns), 64 normal outputs
from 220 ns, 32 of each set alone from 60 ns after its change, GB turned back over the counted
268 cycles. It runs for the eight files and for 100 sets drawn with a fixed seed from their
spread (each parameter's mean and standard deviation over the eight), against the model's own
normal-mode spur, and fails on any prediction more than 3 dB off where that spur exceeds -80
dBc. The model has no coupling between the sets, so without noise the test modes see exactly the
gains of normal operation and the prediction matches to the DFT's rounding. What that run checks
is the procedure's arithmetic (the records, the cycle count and the turn of GB); the coupling is
the transistor bench's (abtest), whose transient has no device noise. With the noise of the
block runs the procedure misses: a 32-output record leaves each set's gain about 5e-4 uncertain,
near the difference it measures, so the predictions err by up to 5.5 dB, 104 of the 108 of them
high. A tester that must predict spurs near -65 dBc within 3 dB would average several records of
each set. That run fails its target and stays listed in `signoff/pending`.

### 4.3 The model bench

The bench model (`scripts/model_bench.tcl`) makes the model's parameters at the corner it is
given, from its own block runs through signoff's header and netlist, and then compares the model
with the transistors. The following table lists the runs and what each gives.

| run | deck | parameters |
|---|---|---|
| track | `benches/track.sp`: each unit's input switches close on a held +0.2 V input, one unit at a time, with its bottom-plate switch closed | unitK_tau_ps, the time constant of the dip of INP - INN, fitted from 50 % to 1 % of it |
| units | `benches/core.sp`: single-unit transfers of the passband tone at 0 and 90 degrees and with no input | unitK_weight and unitK_instant_ps from the complex gain and tau; offset_a_mv and offset_b_mv, the mean held output of each set's runs with no input |
| ota_zero, ota_small, ota_full | `benches/ota_tran.sp` with held steps of 0, 0.05 and 0.2 V | ota_tau_ns (fit from 20 % to 0.5 % of the small step), ota_slew_v_per_ns (the full step's largest slope), ota_gain_error (the full step's gain against the small one's) |
| noise | `benches/noise.sp` | noise_uv, the input-referred density over 25 MHz times the passband gain |
| record | `benches/conv.sp` with `benches/conv_post.tcl` | the transistors' passband gain (transistor_gain_db) |

The model then runs on the parameters with noise_uv set to 0, and the bench prints its gain
(model_gain_db), gain_err_db = |model_gain_db - transistor_gain_db| (row model_agreement) and
ab_suppr_db (stretch row ab_spur_model). A failed simulation, a refused record or a missing
parameter stops the bench with a non-zero exit. `make model-params` runs the same block runs
alone (bench model_blocks of `benches/long.toml`), and `make model-fault` runs them and the model
on a clean and a patched copy of the committed tree.

In the sign-off run of commit 28a98d5 the model's passband gain was -0.2926, -0.2747 and -0.4358
dB at tt, ss and ff against the transistors' -0.2291, -0.2128 and -0.3139 dB, so gain_err_db was
0.0635, 0.0619 and 0.1219 dB against 0.2 dB, and ab_suppr_db was 68.526, 67.404 and 64.542 dB.
The model reads low at every corner. It leaves out the
coupling of the other set's right plates into SUM (design failure 25), which puts about 0.9 % of
the other set's concurrent samples into each normal-mode output; the core bench's single-unit
transfers, from which the weights come, have no other set at work. Those samples are of nearly
the same phase of the tone, so the coupling would raise the transistors' gain by about 0.08 dB,
near the 0.064 dB at tt. That estimate is arithmetic on the diagnostic runs of design failure
25, not a run of its own. With the set-B capacitor fault the model's ab_suppr_db falls from
68.527 to 44.716 dB at tt (`make model-fault`, `runs/model_fault_setb_cap_small_tt.txt`, commit
3c94101, parameters of six digits).

## 5. Commands

Two commands do all set-up on a fresh machine with the tools below:

```
make sim     # the whole circuit from power-up at typical, the sequencer RTL in d_cosim; prints start-up, SNDR, SFDR, gain and cost
make test    # tcltests, own tests, the latch-up check, then `signoff run` on each configuration in signoff/, then signoff/pending
```

Other commands follow. The long runs outside CI, `make clkin` and `make settling` are recorded in
`runs/` with the commit and the command that made them. `make abtest`, `make frame`, `make
reset`, `make core_rc`, `make power` and `make mismatch` run `tclsh scripts/long.tcl BENCH ?CORNERS? ?SAMPLES?`,
which runs a bench of `benches/long.toml` (core_rc: the core bench of `benches/core_rc.toml`) at
the given corners and mismatch samples, by default those its rows name, and writes what signoff
printed, failures too, to `runs/BENCH_CORNERS_sSAMPLES.txt`. SAMPLES=0 runs the nominal circuit.
`make model-params` runs the model's block runs the same way (bench model_blocks) and keeps each
run's parameter file as `runs/model_params_CORNER_sN.txt`.

| command | what it runs |
|---|---|
| `make abtest CORNERS=tt` | the A/B test with the row's eight mismatch seeds (`benches/long.toml`) |
| `make reset` | RST_N asserted again mid-frame at 610 ns, and the start-up after its release |
| `make frame` | five frames from power-up at ss and ff, for the cost of the whole circuit |
| `make mismatch` | ota_tran with ten mismatch samples at tt |
| `make model-params` | the model's block runs at the eight mismatch seeds of ab_prediction at tt (CORNERS and SAMPLES change them), with their parameter files |
| `make model-fault` | the set-B capacitor fault through the model: the block runs and the model on a clean and a patched copy of the committed tree (`runs/model_fault_setb_cap_small_tt.txt`) |
| `make crossings` | each block's shortest bench at ff 125 C 1.08 V, ss with bcs passives and ff with wcs passives |
| `make tolerance BENCH=conv CORNER=tt` | a whole-circuit bench at its own tolerances beside a reltol 1e-4 run |
| `make seq_cells` | the sequencer as the kit's standard cells for the power bench: ORFS to the final netlist in `build/seq/flow`, then yosys' write_spice into `build/seq/fas_seq_cells.sp` |
| `make latchup` | rule LU.b for each part of N+Activ in the drawn core (section 5.2) |
| `make layout`, `make doc/fas_core_layout.png` | the drawn core's GDS, and its picture, plotted by Magic (`layout/fas_core_picture.tcl`) on a virtual X display and converted by netpbm |
| `make settling` | ota_tran once at tt, 27 C, with the OTA, CMFB and bias from their schematics and the core extracted, recorded as the differential output every 0.1 ns from the transfer edge to 14 ns after it (`runs/settling_tt.txt`) |
| `make curves` | the datasheet's curves (`doc/curve_NAME.png`) from the tables in `runs/`, with gnuplot |
| `make power` | the power bench at tt, with the sequencer as the kit's cells (`make seq_cells` first), as CI runs it (`runs/power_tt.txt`) |
| `make flow`, `make doc/fas_seq_layout.png` | the sequencer through ORFS at 200 MHz and its DRC, as the bench flow does in CI, and the layout's picture (section 1.2) |
| `make clkin` | fas_clkin's CLKD and CLKI edges at ss and ff, -40 and 125 C, for the sequencer's SDC |
| `make model PARAMETERS=FILE` | the model's figures for a parameter file (default `tests/cases/model_nominal.txt`) |
| `make model-rejection` | rejection against input frequency on the model, 190.625 to 309.375 MHz, without noise (section 4.2) |
| `make model-linearity` | SNDR and SFDR against input amplitude on the model, -40 to 0 dBFS, with noise |
| `make model-spectrum` | a 1024-output spectrum of the model at 200.78125 MHz, full scale, with noise |
| `make model-abtest` | the tester procedure on the model, eight parameter files and 100 drawn sets, without noise (NOISE=keep keeps it) |

Tools: ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, tclsh 8.6 with tcltest, make,
Magic, netgen and KLayout (the flow's DRC deck), OpenROAD,
Yosys and ORFS under `$FLOW_HOME` (the sequencer's flow), the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which the project needs and does not
carry. signoff judges every row of the specification; only a run whose last line is SIGNOFF PASS
is signed off, and SIGNOFF OPEN means that every failure is listed in `signoff/pending`.
`.ci/run` installs what Debian provides and checks that the rest is there. CI draws no curve
and no picture, so it does not install their tools: gnuplot (Debian gnuplot-nox) for `make
curves`, xvfb and netpbm for `make doc/fas_core_layout.png`. Run as root, those targets install
them with apt-get; otherwise they stop and name the packages. On a fresh machine:

```
apt-get install gnuplot-nox xvfb netpbm
```

### 5.1 Datasheet curves

`tclsh scripts/curves.tcl ?-out FOLDER? ?-table NAME=PATH? ?-record NAME=PATH? ?NAME ...?`
draws the named curves, by default all, into `doc/`. The table and columns of each curve are named
at the top of the script. A table is whitespace-separated, with one '#' line naming its columns
and other '#' lines naming the command, commit and date of the run that made it. When the table
carries only its column line, the run is read from the record named beside it. A missing table,
a line that is not all finite numbers, a row of another length than the column line, a first
column that does not rise, fewer than two rows, or no commit or date fails that curve with a
message, and the script exits 1 after drawing the others. A table that says it holds test
inputs is never drawn into `doc/`; the test tables in `tests/cases/curves_*.txt` are drawn with
`-out build/curves_test -table NAME=PATH`. The curves and their tables are given in the
following table.

| curve | table, record | columns | state |
|---|---|---|---|
| settling | `runs/settling_tt.txt` (`make settling`) | time_ns, vod_mv | drawn, `doc/curve_settling.png` |
| spectrum | `runs/model_spectrum.dat`, `runs/model_spectrum.txt` | frequency_mhz, level_dbc | drawn, `doc/curve_spectrum.png` |
| rejection | `runs/model_rejection.dat`, `runs/model_rejection.txt` | frequency_mhz, rejection_db | drawn, `doc/curve_rejection.png` |
| linearity | `runs/model_linearity.dat`, `runs/model_linearity.txt` | amplitude_dbfs, sfdr_db, sndr_db | drawn, `doc/curve_linearity.png` |

### 5.2 Tests and benches

`make test` runs `scripts/test.tcl`: the tcltests of the measurement libraries (`tclsh
tests/tcl/all.tcl`), the own tests (`tclsh tests/run_own.tcl`), the latch-up check of the
drawn core (`make latchup`), `signoff run` on each
configuration in `signoff/`, and then prints `signoff/pending`. It builds the sequencer's cells
for the power bench (`make seq_cells`) beside the tests that come before the sampler's sign-off
run, which waits for them. In that file a NAME:CHECK:ITEM
row is signoff's open item, a bare word is a part not built yet, and own:CASE is an own test's
listed miss. An own test that fails is a listed miss when its row is there; any other failure,
and a listed case that passes, fails the suite. The tcltests fail on a failed or skipped test or
a test file that stops. The own tests run the unit-driver and switch runners side by side, each
one ngspice at a time, and a runner that stops early, miscounts or prints a line that can not be
parsed fails. Every runner prints one line a case and then 'N passed, N failed'.

signoff runs each bench's post script (`benches/NAME_post.tcl`) after its deck, from the project
root, with SIGNOFF_DIR (and SIGNOFF_VDDD) set, and a refused or missing input exits non-zero.
The post scripts measure with the packages in `tcl/` (`lappend auto_path tcl; package require
fas_measure`), whose times are in seconds as ngspice writes them. Every procedure raises a Tcl
error on an input that is missing, garbled or outside its record, and a record that the design
review's checks refuse raises one that starts with 'record refused:'. The benches and tests are
described in the following table.

| bench or test | command | what it runs and checks |
|---|---|---|
| conv | bench of `signoff/sampler.toml` | the whole circuit from power-up at 200.78125 MHz and 0 dBFS: start-up, then SNDR, SFDR and gain of 64 outputs from the first settled one |
| alias | bench | the whole circuit with three coherent 64-output records at 200.78125, 250.78125 and 300.78125 MHz in one run, from the first output 200 ns after the release |
| abtest | bench of `benches/long.toml` | the whole circuit: 64 outputs in normal mode from 200 ns after the release, then 32 of set A alone and 32 of set B alone, each mode change between VLD pulses, and the tester's prediction |
| power | bench of `signoff/sampler.toml` | the whole circuit from power-up at tt with the sequencer as the kit's cells (`make seq_cells`), average power of each supply and of the sequencer over ten frames from 200 ns after the release; the post script refuses a window that is not converting |
| model | `tclsh scripts/model_bench.tcl` (bench model) | block runs for the model's parameters, conv's record of the transistors, the model on those parameters (section 4.3) |
| ota_tran, ota_ac, noise | benches | set A's full-scale transfer from the reset state, the loop gains of the transfer configuration, and its .noise with kT/C |
| core | bench of `signoff/fas_core.toml` | each unit alone, with the passband and folding tones at 0 and 90 degrees and with no input |
| seq | `tclsh tb/run_seq.tcl` (bench seq) | `tb/fas_seq_tb.sv`: a reference model built from the history of the pins (each falling edge numbered, the pins sampled there, whether the sequencer runs, its frame position and the accepted mode) predicts every output, compared 1 ns after every falling edge and PRESET also 0.1 ns after every fall of RST_N; each VLD is checked against the sequencer's own TRK record (every unit of the set tracked two whole intervals of the set's life under one mode, with no reset), and each idle window must clear exactly its set's units until the second interval of their next track; prints the mismatches, then failures = N |
| seq, reset test | the same | `tb/fas_seq_reset_tb.sv`: every flip-flop powers up unknown, RST_N is unknown for 1 ns and low for eight periods with TM unknown for four of them, and every output bit that is x or z 1 ns after a falling edge, until 100 periods after the release, counts; prints unknowns = N, and a run with no VLD gives no figure |
| unit driver | `tclsh tests/udrv/run_udrv.tcl` | design review F1: TRK and SMP late by 0 to 1 ns after CLKI falls, each order, at tt (1.2 V, 27 C) and ss (1.08 V, -40 C); BP must fall once a frame 0 to 250 ps after the rising CLKI edge inside SMP, stay below 10 % of VDDD until TRK rises again, IN must fall 0.15 to 0.5 ns after BP and BP rise 0.3 to 0.8 ns after TRK; and an idle set's clear at each corner. CLKI's fall at the corner comes from `tests/udrv/clkin_delay.sp`, run by hand as `ngspice -b clkin_delay.sp` beside a copy of the kit's .spiceinit |
| switches | `tclsh tests/ron/run_ron.tcl` | design review F2: each switch's on-resistance at the node voltages it sees, at ss, 1.08 V, -40 and 125 C, with its sizes read from the cells; fas_bsw 2 ns after its enable |
| latch-up | `make latchup` (`tclsh scripts/latchup.tcl GDS CELL`) | rule LU.b of the kit for each part of N+Activ outside NWell, at most 20 um from a substrate tie, by the KLayout deck `layout/latchup.drc` with the kit's layers and its octagon sizing; prints each part farther away and lu_b_parts = N, and exits 1 when N is not 0; a missing layout or cell, or a report database that is cut short, lists another rule or holds an item that is not a polygon, stops it. The kit's deck, which signoff's drc runs, flags an N+Activ shape only when no part of it lies within 20 um of a tie. `tests/tcl/latchup.test` runs the deck on layouts that `tests/cases/latchup_cases.tcl` draws in Magic, and `signoff/fas_core.toml` plants the core without its input switches' ties (`tests/faults/layout_no_input_tie.patch`) |
| d_cosim | `ngspice -b tests/cosim_smoke.sp` from the root, after `tclsh tb/build_cosim.tcl` | the sequencer RTL in d_cosim: the first TRK, VLD, PRESET and CLRN edges after a release at 20 ns; prints cosim_ok |

## 6. Folders

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and fas_top |
| rtl/ | the phase sequencer and its d_cosim wrapper |
| model/ | the real-number model of the sampler and its testbench |
| tb/ | the sequencer's self-checking bench, reset test and runner |
| benches/ | ngspice decks of the rows and their post scripts, the shared whole-circuit fixture and next stage, and the configurations of the runs outside CI (`long.toml`, `crossings.toml`, `crossings_core.toml`) |
| tcl/ | the measurement library fas_measure (coherent DFT, SNDR, SFDR, gain, held values, start-up, settling, A/B prediction, phase margin, noise, run cost), fas_taps (the core bench's unit gains and rejection) and fas_model (runs and records of the model) |
| layout/ | the core's Magic script and the Magic script of its picture |
| flow/ | the sequencer's ORFS settings, SDC, track and routing scripts, its per-corner slack report and picture scripts, and the fas_clkin deck for the SDC's clock edges |
| tests/ | tcltests of the libraries (tests/tcl), own tests of the unit driver (tests/udrv) and of the switches (tests/ron), planted faults (tests/faults), test inputs (tests/cases) |
| signoff/ | the locked limits, the configurations of the sampler and of the drawn core, and the list of open items |
| scripts/ | the make targets |
| doc/ | the datasheet (`doc/datasheet.md`), the review table, the design failures, the layout pictures and the datasheet's curves |
| runs/ | recorded long runs |
