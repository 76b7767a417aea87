# falsealias_sampler datasheet

falsealias_sampler is a fully differential switched-capacitor decimation subsampler for the IF
strip of a narrowband receiver, a hard IP on IHP SG13G2. It samples a 200.78125 MHz IF at
200 MS/s and delivers the 0.78125 MHz low IF at 50 MS/s. Eight bottom-plate unit samplers form
two sets of four. While one set samples four consecutive inputs, the other transfers its charge
into a feedback capacitor of four units around a folded-cascode OTA, so each output is the sum
of four equal taps. That boxcar has zeros 50, 100 and 150 MHz from every multiple of 200 MHz,
and it rejects the tones that fold onto the low IF (250.78125 and 300.78125 MHz) by at least
30 dB from 1.08 to 1.32 V and -40 to 125 C.

## 1. Block diagram

```
 INP,INN --+--> fas_core (drawn): 8 units x (P,N), Cu 250 fF ---SUMP,SUMN---> fas_ota --+--> OUTP,OUTN
           |    input, bottom-plate, hold and transfer switches      <---Cf----  folded  |
           |    Cf = 4 Cu, SUM reset to VCMI                                     cascode  +-- OUTP-OUTN short
 CLK --> fas_clkin --CLKI--> fas_udrv x 8 --> BP, IN, HOLD                       ^ VCTRL       in reset
 RST_N, TM[1:0] --> fas_seq --> TRK, SMP, CLRN (per unit)                    fas_cmfb (P1, P2, PRESET)
                            --> XFA, XFB, RCFW --> fas_phgen --> XA, XB, RCF, P1, P2
 IREF 10 uA --> fas_bias --> OTA bias, VBREF, VCMI 0.25 V (buffered), VCMO 0.55 V
```

The blocks are described in the following table.

| block | function |
|---|---|
| fas_core | eight units, each with a 250 fF MIM capacitor a side and its input, bottom-plate, common-mode, left-plate hold and transfer switches, Cf of four units a side, and the SUM reset to VCMI |
| fas_udrv | unit driver whose latch, set by the rising CLKI edge inside SMP, fixes the sampling instant (CLRN low closes the bottom-plate switch alone) |
| fas_clkin | CLK receiver, the CLKI driver of the eight unit drivers, and CLKD to the sequencer taken from the CLKI net |
| fas_seq | phase sequencer, registered on the falling CLK edge |
| fas_phgen | non-overlapping transfer and reset phases, and the CMFB's phases |
| fas_ota | folded-cascode OTA with a PMOS input pair |
| fas_cmfb | switched-capacitor common-mode feedback, with a preset loop for start-up |
| fas_bias | bias currents, VCMI buffer, VCMO and the CMFB's reference |
| fas_bsw | bootstrapped switch for nodes above 0.4 V: the output short and the CMFB's output-side switches |

## 2. Pins

The pins of the block are listed in the following table.

| pin | direction | description |
|---|---|---|
| VDDA | supply | OTA and bias |
| VDDD | supply | clock path, drivers, bootstraps and sequencer |
| VSS | supply | ground |
| INP, INN | input | IF input, common mode set by the driver |
| CLK | input | sampling clock |
| RST_N | input | reset, asserted low asynchronously, released synchronously |
| TM1, TM0 | input | test mode: 00 normal, 01 set A alone, 10 set B alone, 11 both sets sample and none transfers |
| IREF | input | bias reference current into the pin |
| OUTP, OUTN | output | differential output, return-to-reset |
| VLD | output | high for the CLK period in which an output is taken |

## 3. Operating conditions

The block is specified and verified over the conditions in the following table.

| parameter | value |
|---|---|
| supplies VDDA, VDDD | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| process | IHP SG13G2 tt, ss and ff, with typical, worst and best passives |
| input source | 50 ohm differential (25 ohm a leg) |
| input common mode | 0.25 V |
| input full scale (0 dBFS) | 0.4 Vpp differential |
| clock | 200 MHz, 0 to VDDD, 50 ps edges through 50 ohm |
| RST_N, TM1, TM0 | 0 to VDDD, with no timing relation to CLK |
| IREF | 10 uA |
| load | 0.3 pF a side, switched as in section 4.2 |
| output common mode | 0.55 V |

## 4. Timing

### 4.1 The frame

One frame is eight CLK periods (40 ns). Times are counted from the rising CLK edge at which
unit 0 samples. The sequencer registers every output on the falling CLK edge. Falling edge f
(f = 0 to 7) lies at 5f + 2.5 ns, and interval f runs from it to the next falling edge. Units 0
to 3 form set A and units 4 to 7 set B. Unit k samples at the rising CLKI edge at 5k ns, which
its driver's latch catches inside SMP. The phases of one frame in normal operation are given in
the following table.

| signal | high in intervals | high from, to |
|---|---|---|
| TRK k (unit k tracks) | k-2 and k-1 (mod 8) | 5k - 7.5 ns, 5k + 2.5 ns |
| SMP k (unit k may sample) | k-1 (mod 8) | 5k - 2.5 ns, 5k + 2.5 ns |
| RCF (SUM reset to VCMI, OUTP shorted to OUTN) | 2 and 6 | 12.5 ns, 17.5 ns and 32.5 ns, 37.5 ns |
| XFA (set A transfers) | 3, 4 and 5 | 17.5 ns, 32.5 ns |
| XFB (set B transfers) | 7, 0 and 1 | 37.5 ns, 52.5 ns |
| VLD | 5 (set A) and 1 (set B) | 27.5 ns, 32.5 ns and 47.5 ns, 52.5 ns |
| CLRN k | low in test modes only (section 6) | |

A unit tracks for 1.5 periods before its sample, so exactly two units load the input at every
sampling edge. The unit driver raises BP and IN about 0.5 ns after TRK rises, and IN falls
about 0.3 ns after BP. HOLD is the complement of IN, so a left plate is held on VCMI whenever its unit
is not tracking. The non-overlap of XA, XB and RCF and the CMFB's phases P1 (either transfer)
and P2 (reset) come from fas_phgen.

### 4.2 Output and next stage

Each output is taken at the rising CLK edge inside VLD: at 30 ns for set A and at 50 ns for set
B, 12.5 ns after its transfer starts. The OTA settles to 0.2 % within 8 ns of the transfer edge
(row ota_settling). The next stage must disconnect at that edge and reconnect when that CLK
phase ends, at the start of the reset, so that it loads the output during the whole transfer.
Its own reset switch must close only after its connect switch has opened and open before it
closes again. The benches switch their 0.3 pF loads this way, with 0.5 ns and 100 ps between the
two.

### 4.3 Reset and start-up

RST_N low sets the sequencer at once: TRK, SMP, XFA, XFB and VLD low, RCF and every CLRN high,
and PRESET high, which holds the common-mode loop closed through the CMFB's preset
transconductor. The release passes two falling-edge flip-flops, and the third falling CLK edge
after RST_N rises is falling edge 0 of the first frame. Both sets start idle, so their first
windows are resets of Cf, and the first VLD is set B's, in interval 1 of the second frame. The
first output is therefore taken 60 ns after the release. PRESET falls at the end of interval 2
of the second frame. In the benches the supplies ramp from 0 V in 5 ns, RST_N rises at 20 ns,
falling edge 0 comes at 32.5 ns, the first output is taken at 80 ns and PRESET falls at
87.5 ns.

The specification's row startup requires every output from 200 ns after the release to lie
within 0.4 mV of the output one low-IF period (64 outputs) later. The outputs settle from the
first one, 60 ns after the release, at tt, ss and ff. With RST_N asserted again mid-frame at
610 ns, the outputs settle 80 ns after its release (`make reset`, `runs/reset_tt.txt`, commit
b253b9e).

### 4.4 Test-mode changes

TM is sampled on falling CLK edges through a two-stage synchroniser, and a new mode is accepted
when two successive synchronised samples agree. It takes effect at the fourth falling CLK edge
after TM changes, and a change from 01 to 10 never passes through 00 or 11. Each set takes the
accepted mode as its tag when its first unit starts tracking (set A at falling edge 6, set B at
falling edge 2), and its life ends with its transfer window. The window obeys the tag. A mode
change during a set's life withholds that set's VLD, so an output flagged by VLD always comes
from four samples taken under one mode. The idle set of a test mode never raises VLD.

## 5. Characteristics

The following table gives every row of the specification with its worst figure over the
corners and mismatch samples that the row names. Whole-circuit, OTA and noise figures simulate
the core extracted from its layout (capacitance only) with the other blocks from their
schematics. Unless named, each figure comes from the sign-off run of `.ci/run` on a clean clone
of commit 28a98d5 (2026-12-24).

| row | limit | worst | corner | source |
|---|---|---|---|---|
| main_typical (SNDR) | at least 40 dB | 59.597 dB | tt | schematic blocks, extracted core |
| main_corners (SNDR) | at least 40 dB | 57.438 dB | ff | schematic blocks, extracted core |
| startup | at most 200 ns | 80.002 ns | tt, ss | schematic blocks, extracted core |
| rejection_250 | at least 30 dB | 34.095 dB | tt sample 1 | schematic blocks, extracted core |
| rejection_300 | at least 30 dB | 36.806 dB | ff sample 3 | schematic blocks, extracted core |
| sfdr | at least 50 dB | 58.337 dB | ff | schematic blocks, extracted core |
| ota_settling | at most 8 ns | 7.1942 ns | ss, 125 C | schematic OTA, CMFB and bias, extracted core |
| ota_phase_margin | at least 60 deg | 85.213 deg | ff, -40 C | schematic OTA, CMFB and bias, extracted core |
| cm_phase_margin | at least 60 deg | 108.19 deg | ss, -40 C | schematic OTA, CMFB and bias, extracted core |
| replica_phase_margin | at least 60 deg | 88.932 deg | ff, -40 C | schematic OTA, CMFB and bias, extracted core |
| vcmi_phase_margin | at least 60 deg | 54.948 deg, not met | ff, 125 C | schematic OTA, CMFB and bias, extracted core, the transfer phase's loading alone (`signoff/pending`) |
| preset_phase_margin | at least 60 deg | 64.847 deg | ff, -40 C | schematic OTA, CMFB and bias, extracted core |
| noise | at most 60 nV/rtHz | 57.078 nV/rtHz | tt | estimate from .noise of the schematic OTA, CMFB and bias with the extracted core, plus kT/C |
| power | at most 3.2 mW | 2.2267 mW | tt | schematic blocks, extracted core, the sequencer as the flow's final netlist in the kit's cells |
| ab_prediction | at most 3 dB | 0.586 dB | tt seed 6 | schematic blocks, extracted core, `runs/abtest_tt.txt` (commit 628238d), outside CI |
| model_agreement | at most 0.2 dB | 0.1219 dB | ff | model on its block runs against the transistors' record, extracted core |
| logic_bench | 0 failures | 0 | | RTL in Icarus |
| logic_reset | 0 unknowns | 0 | | RTL in Icarus |
| logic_route | 0 violations | 0 | slow, fast | routed sequencer |
| logic_setup_slack | at least 0 ns | 1.3117 ns | slow | routed sequencer |
| logic_hold_slack | at least 0 ns | 0.119 ns | fast | routed sequencer |
| core_rejection | at least 30 dB | 33.165 dB | ss sample 2 | extracted core with the schematic OTA, CMFB and bias (fas_core sign-off), the set's feedthrough counted four times (`signoff/pending`) |
| rejection_250_stretch | at least 33 dB | 34.095 dB | tt sample 1 | schematic blocks, extracted core |
| rejection_300_stretch | at least 33 dB | 36.806 dB | ff sample 3 | schematic blocks, extracted core |
| ab_spur_model (stretch) | at least 60 dB | 64.542 dB | ff | model on the block runs of the extracted core |

At 200.78125 MHz and 0 dBFS the passband gain is -0.23 dB at tt. The SNDR and SFDR are 59.6 and
59.7 dB at tt, 59.4 and 60.7 dB at ss (-40 C, 1.08 V) and 57.4 and 58.3 dB at ff (125 C, 1.32
V). The largest spur at every corner is the A/B spur at 24.22 MHz, -59.7 dBc at tt (bin 31 of
conv's records from the same run, read with fas_measure). The means of VCMI and VCMO over the
record are 250.8 and 551.2 mV at tt. The power of 2.2267 mW divides into 1.2671 mW from VDDA and
0.9596 mW from VDDD, of which the sequencer takes 0.5276 mW. The row ab_prediction is met by its
run outside CI and listed in `signoff/pending` for that reason. The model's passband gain lies
0.0635, 0.0619 and 0.1219 dB from the transistors' at tt, ss and ff (model -0.2926, -0.2747 and
-0.4358 dB against -0.2291, -0.2128 and -0.3139 dB), and its A/B spur with the block runs'
nominal parameters is 68.5, 67.4 and 64.5 dB below the carrier. core_rejection ranges from
33.165 to 34.437 dB over tt, ss and ff with three samples each. The VCMI buffer's loop has
54.948 to 64.353 deg over the corners and both temperatures, under 60 deg at ff (both
temperatures) and at tt, 125 C.

## 6. Test mode

The test modes let a tester measure each set's gain and phase and predict the A/B spur of
normal operation. The modes are given in the following table.

| TM1, TM0 | mode | outputs flagged by VLD |
|---|---|---|
| 00 | normal: the sets transfer in turn | both sets |
| 01 | set A alone: set B's window is a reset | set A |
| 10 | set B alone: set A's window is a reset | set B |
| 11 | both sets sample and none transfers (offset and feedthrough) | both sets |

The idle set keeps sampling, so the input and the working set see the same switching as in
normal operation. From its window, in which SUM is held in reset, until the start of the second
interval of their next track, the idle set's units hold CLRN low. Their bottom-plate switches
then stay closed with the left plates on VCMI, so the right plates restart tracking from VCMI
as after a transfer.

The tester predicts the A/B spur as follows.

1. Apply the 200.78125 MHz tone at the input and set TM to 01.
2. Record 32 outputs of set A, taken at the edges flagged by VLD.
3. Set TM to 10 and record 32 outputs of set B in the same way.
4. Count the CLK cycles N from the first output of set A's record to the first of set B's.
5. Take each set's complex gain GA and GB at the low IF from bin 1 of its record.
6. Turn GB back by the low IF's advance over N x 5 ns.
7. Predict the A/B spur at 24.21875 MHz as |GA - GB| / |GA + GB|.

On the extracted core at tt, over the eight mismatch seeds of row ab_prediction, normal
operation gave A/B spurs of -59.3 to -55.9 dBc and the procedure predicted -58.9 to -55.5 dBc,
within 0.011 to 0.586 dB (`make abtest CORNERS=tt`, `runs/abtest_tt.txt`, commit 628238d).

The transistor transients carry no noise. On the real-number model with the noise that the block
runs give each output (272 to 276 uV rms at tt), one pair of 32-output records is not enough:
over the eight seeds and 100 parameter sets drawn from their spreads, the prediction missed
3 dB on 12 of 108 sets, worst 5.5 dB (`make model-abtest NOISE=keep`,
`runs/model_abtest_noise.txt`). A tester must therefore average GA and GB over several record
pairs, whose noise falls with the square root of their number. Without noise, the procedure on
the model predicts every one of the 108 spurs (-82.3 to -60.4 dBc) to within 1e-8 dB
(`make model-abtest`, `runs/model_abtest.txt`).

## 7. Typical performance curves

Each curve is drawn by `make curves` from a table recorded in `runs/`, and its title names the
run and whether it comes from the model, the schematic or the extracted layout.

Figure 1 shows the full-scale transfer of set A at tt, 1.2 V and 27 C, from the transfer edge to
14 ns after it, with the 0.2 % band about the final value and the 8 ns limit of ota_settling.
The OTA, CMFB and bias are simulated from their schematics with the core extracted
(`make settling`, `runs/settling_tt.txt`, commit 8f5d418). The output settles after 5.42 ns.

![Figure 1: full-scale transfer at tt](curve_settling.png)

Figures 2 to 4 come from the real-number model with the parameters of the block runs at tt,
mismatch seed 1 of row ab_prediction (`runs/model_params_tt_s1.txt`, from `make model-params`),
run by `make model-spectrum`, `make model-rejection` and `make model-linearity`. The spectrum and
the linearity keep the noise that the block runs give each output (276 uV rms), while the
rejection takes the transfer alone.

Figure 2 shows the spectrum of 1024 outputs of a 0 dBFS tone at 200.78125 MHz
(`runs/model_spectrum.txt`, commit 17246ac). The SNDR is 50.7 dB. The A/B spur at 24.22 MHz is
-65.5 dBc, and the largest spur is the tone at 25 MHz, -57.1 dBc, that the two sets' offsets
(5.33 and 4.76 mV at this seed) leave.

![Figure 2: output spectrum at tt](curve_spectrum.png)

Figure 3 shows the rejection against input frequency on the 0.78125 MHz grid from 190.625 to
309.375 MHz (`runs/model_rejection.txt`, commit 17246ac): 35.28 dB at 250.78125 MHz and
38.14 dB at 300.78125 MHz.

![Figure 3: rejection against input frequency at tt](curve_rejection.png)

Figure 4 shows SFDR and SNDR of 64-output records against input amplitude
(`runs/model_linearity.txt`, commit 17246ac). At 0 dBFS the SNDR is 51.8 dB and the SFDR
57.2 dB; below that both fall with the amplitude, as noise sets them.

![Figure 4: SFDR and SNDR against input amplitude at tt](curve_linearity.png)

## 8. Simulation views

Each analog block is a SPICE subcircuit, and `cells/fas_top.sp` connects them under the pins of
section 2. fas_top takes the sequencer as the subcircuit fas_seq, which a deck defines either as
the RTL in ngspice's d_cosim (`benches/fas_seq_rtl.sp`) or as the kit's standard cells. In
d_cosim the RTL's outputs carry 150 ps of delay for the flip-flops' clock-to-output, and the
bridges add 80 ps edges.

The d_cosim wrapper `fas_seq_cosim` carries one input and one output vector, mapped as in the
following table. A deck lists the nodes of each vector from the most significant bit, so the
input list is [TM1 TM0 RST_N CLKD].

| vector | bits | signal |
|---|---|---|
| din | 3, 2 | TM1, TM0 |
| din | 1 | RST_N |
| din | 0 | CLKD, the sequencer's clock from fas_clkin |
| dout | 28 to 21 | CLRN 7 to 0 |
| dout | 20 | PRESET |
| dout | 19 | VLD |
| dout | 18 | RCF (RCFW into fas_phgen) |
| dout | 17 | XFB |
| dout | 16 | XFA |
| dout | 15 to 8 | SMP 7 to 0 |
| dout | 7 to 0 | TRK 7 to 0 |

## 9. Layout

The core is drawn in Magic from the kit's device generators and measures 240 by 242 um. Its
24 capacitors a side stand in one common-centroid array with the sets interleaved and Cf in the
centre, P and N mirrored, inside a ring of dummy capacitors tied to VSS. Each unit's switches
sit beside its capacitors in one orientation, with equal wires to SUM and from the drivers.
Substrate ties run along each zone of switches and beside each input switch, so that no part of
N+Activ lies more than 20 um from a tie (rule LU.b of the kit, for each part; `make latchup`).
Figure 2 is plotted by Magic from the core's GDS (`make doc/fas_core_layout.png`, commit
1e7dac9); the tie beside each input switch is the line left of it.

![Figure 2: fas_core layout](fas_core_layout.png)

The sequencer is placed and routed by the kit's stock OpenROAD flow at 200 MHz on a die 145 um
square, with 49 flip-flops. Figure 3 is drawn by OpenROAD from the flow's final database
(`make doc/fas_seq_layout.png`, commit 954e39a).

![Figure 3: fas_seq layout](fas_seq_layout.png)
