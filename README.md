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
 INP,INN ----------------------------+  fas_core: 8 units x (P,N)  | SUMP,SUMN  fas_ota      OUTP,OUTN
 (CM 0.25 V, 0.4 Vpp differential)   |  Cu 250 fF, input, bottom-  |---------> folded -----+--> next stage
                                     |  plate, hold and transfer   |<--------- cascode     |
 CLK -> fas_clkin --CLKI--+          |  switches; Cf = 4 Cu; SUM   |    Cf       ^ VCTRL   +-- fas_bsw: OUTP-OUTN
            |             |          |  reset to VCMI              |             |              short in reset
            CLKD          v          +-----------------------------+        fas_cmfb (P1, P2)
            v        fas_udrv x 8 (latched sampling edge) -> BP, IN, HOLD
 RST_N, TM[1:0] -> fas_seq (SystemVerilog) -> TRK, SMP (per unit); XFA, XFB, RCFW -> fas_phgen -> XA, XB, RCF, P1, P2
 IREF 10 uA -> fas_bias -> VBP, VBPC, VBNC, VBN (OTA), VBREF (CMFB), VCMI 0.15 V, VCMO 0.55 V
```

Each analog block is one hand-written SPICE subcircuit in `cells/`, with the reasons for its
sizes beside its devices. `cells/fas_top.sp` connects them, holds the reset short and the
estimated wire loads of every block, and takes the sequencer as the subcircuit `fas_seq`, which
the benches define as the RTL in ngspice's d_cosim (`benches/fas_seq_rtl.sp`).

| block | function |
|---|---|
| fas_core | eight units (Cu = 250 fF cap_cmim per side), each with input, bottom-plate, common-mode, left-plate hold and transfer switches; Cf = 4 Cu per side; SUM reset to VCMI |
| fas_udrv | a unit's driver: a sampling latch set by the rising CLKI edge inside SMP and cleared only while TRK is low; BP and IN rise 0.5 ns late; IN falls 0.3 ns after BP; HOLD is IN's complement |
| fas_clkin | CLK receiver, CLKI driver for the eight drivers, CLKD to the sequencer taken from the CLKI net |
| fas_phgen | non-overlapping XA, XB and RCF; P1 (either transfer) and P2 (reset) for the CMFB |
| fas_ota | folded cascode, PMOS input at VCMI with its n-well at the pair's source, NMOS sinks under VCTRL |
| fas_cmfb | switched-capacitor CMFB: 50 fF sense and 30 fF refresh capacitors |
| fas_bias | mirrors from IREF; VCMI and VCMO from mirrored currents into rppd; VBREF from a half-circuit replica of the OTA |
| fas_bsw | bootstrapped NMOS switch for nodes above 0.4 V |
| fas_seq | phase sequencer (`rtl/fas_seq.sv`): per-unit TRK and SMP, XFA, XFB, RCFW, VLD, all registered on the falling CLK edge |

The core's ports differ from the plan in one point: HOLD0 to HOLD7 replace the left-plate short
of the transfer, because a floating left plate was kicked below ground when IN fell (design
failure 3 in `doc/failures.md`). fas_phgen has no CLKI port, since every phase edge comes from
the sequencer's falling-edge registers.

## 2. Results

The table gives each row of the specification with its worst figure over the corners that the
row names, from `signoff run signoff/sampler.toml` on commit b873a62 (2026-12-20), every figure
from the schematic with estimated wire loads; it is printed by `tclsh scripts/results.tcl` from
that run. Rows marked pending stand in `signoff/pending` with their reasons; alias and
abtest run outside CI (section 2.1), and their recorded figures are in `runs/`.

| row | limit | worst | corner | status |
|---|---|---|---|---|
| main_typical | at least 40 dB | 65.66 dB | tt | met on the schematic |
| main_corners | at least 40 dB | 56.497 dB | ss | met on the schematic |
| rejection_250 | at least 30 dB | - | - | pending: not measured |
| rejection_300 | at least 30 dB | - | - | pending: not measured |
| sfdr | at least 50 dB | 57.313 dB | ss | met on the schematic |
| ota_settling | at most 8 ns | 6.3719 ns | ss temp=125 | met on the schematic |
| ota_phase_margin | at least 60 deg | 84.458 deg | ff temp=-40 | met on the schematic |
| cm_phase_margin | at least 60 deg | 113.76 deg | ss temp=-40 | met on the schematic |
| noise | at most 60 nV/rtHz | 57.664 nV/rtHz | tt | met on the schematic |
| power | at most 3.2 mW | - | - | pending: not measured |
| ab_prediction | at most 3 dB | - | - | pending: not measured |
| model_agreement | at most 0.2 dB | - | - | pending: not measured |
| logic_bench | at most 0 | 0 | tt | met |
| logic_reset | at most 0 | 0 | tt | met |
| logic_route | at most 0 | - | - | pending: not measured |
| logic_setup_slack | at least 0 ns | - | - | pending: not measured |
| logic_hold_slack | at least 0 ns | - | - | pending: not measured |
| rejection_250_stretch | at least 33 dB | - | - | not measured (stretch) |
| rejection_300_stretch | at least 33 dB | - | - | not measured (stretch) |
| ab_spur_model | at least 60 dB | - | - | not measured (stretch) |

At typical the whole circuit converts with 65.7 dB SNDR, 65.9 dB SFDR and -0.18 dB passband
gain; at ss, -40 C, 1.08 V with 56.5 dB and 57.3 dB; at ff, 125 C, 1.32 V with 59.9 dB and
60.0 dB (conv, the same run). The nominal circuit at tt, outside CI, rejects the folding tones
by 35.10 dB at 250.78125 MHz and 38.30 dB at 300.78125 MHz (alias), and its A/B spur is -94.0
dBc measured against -99.5 dBc predicted from the test modes (abtest). With the row's eight
mismatch seeds at tt, abtest measured A/B spurs of -79.2 to -60.8 dBc and predicted each within
2.07 dB (ab_prediction met, outside CI). All from the schematic, recorded in `runs/`; alias has
not run at the other corners or with mismatch yet.

### 2.1 Simulation cost

One whole-circuit record (power-up, 16 settling outputs and 64 recorded ones, 1.67 us) takes
about 14 CPU-minutes of ngspice on the schematic (conv at tt: 56,000 time points, 210,000
Newton iterations). Nearly all of it is device evaluation: each iteration evaluates about 360
PSP transistors at roughly 9 us each, and the clock and driver edges need about 33 time points
per ns. The whole-circuit benches already start from power-up without an operating point, save
only the nodes they measure, and keep XSPICE from tightening the time step (`set xtrtol=7`).
Because of this cost, the three-record benches alias and abtest are not in the CI
configuration; `make alias` and `make abtest` run them and record their output in `runs/`.
With conv at three corners, the OTA benches, the sequencer's benches and the own tests, `.ci/run`
took 1,413 s of wall time on a clean clone on 8 cores.

## 3. Operation and interfaces

One frame is eight CLK periods (40 ns, t = 0 at the rising edge where unit 0 samples). Unit k
tracks for 1.5 periods and samples at the rising CLKI edge at k x 5 ns; set A (units 0 to 3)
transfers from 17.5 to 32.5 ns and set B (units 4 to 7) from 37.5 to 52.5 ns, with a 5 ns
reset before each transfer in which SUMP and SUMN go to VCMI and OUTP is shorted to OUTN.

The pins of fas_top are listed in the following table.

| pin | direction | description |
|---|---|---|
| VDDA, VDDD, VSS | supply | OTA and bias; clocks, drivers, bootstraps and logic; ground |
| INP, INN | input | IF input, CM 0.25 V set by the driver, 0.4 Vpp differential full scale, 50 ohm differential source |
| CLK | input | 200 MHz, 0 to VDDD |
| RST_N | input | asynchronous assert, released synchronously; the first valid output follows a full frame |
| TM1, TM0 | input | 00 normal, 01 set A alone, 10 set B alone, 11 both sets sample and none transfers |
| IREF | input | 10 uA into the pin |
| OUTP, OUTN | output | differential, CM 0.55 V, return-to-reset |
| VLD | output | high for 5 ns around each valid output |

The next stage takes the output at the rising CLK edge inside VLD. It must disconnect at that
edge and reconnect when that CLK phase ends, at the start of the reset, so that it loads the
output during the whole transfer; the benches switch their 0.3 pF loads this way
(`benches/next_stage.sp`).

Test mode: with the IF tone applied, the tester records 32 outputs of set A alone and 32 of set
B alone, counting the CLK cycles N from the first output of A's record to the first of B's, takes
each set's complex gain GA and GB from bin 1, turns GB back by the low IF's advance over
N x 5 ns, and predicts the A/B spur at 24.21875 MHz as |GA - GB| / |GA + GB|.

## 4. Commands

Two commands do all set-up on a fresh machine with the tools below:

```
make sim     # the whole circuit from power-up at typical, the sequencer RTL in d_cosim; prints SNDR, SFDR and gain
make test    # tcltests, own tests, then `signoff run` on each configuration in signoff/, then signoff/pending
```

`make alias` and `make abtest` run the three-record whole-circuit benches of `benches/long.toml`
and record what they print in `runs/`; `CORNERS=tt` narrows them.

Tools: ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, tclsh 8.6 with tcltest, make,
the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. signoff judges every
row of the specification; only a run whose last line is SIGNOFF PASS is signed off. `.ci/run`
installs what Debian provides and checks that the rest is there.

## 5. Folders

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and fas_top |
| rtl/ | the phase sequencer and its d_cosim wrapper |
| tb/ | the sequencer's self-checking bench, reset test and runner |
| benches/ | ngspice decks of the rows, their post scripts, the shared whole-circuit fixture, `long.toml` |
| tcl/ | the measurement library fas_measure (coherent DFT, SNDR, SFDR, gain, settling, A/B prediction, phase margin, noise) |
| tests/ | tcltests of the library (tests/tcl), own tests of the unit driver (tests/udrv) and of the switches (tests/ron), planted faults, test inputs (tests/cases) |
| signoff/ | the locked limits, the configuration and the list of open items |
| scripts/ | the make targets |
| doc/ | the review table and the design failures |
| runs/ | recorded long runs |
