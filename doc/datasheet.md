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
| fas_core | eight units, each with a 250 fF MIM capacitor per side and input, bottom-plate, common-mode, left-plate hold and transfer switches; Cf of four units per side; SUM reset to VCMI |
| fas_udrv | unit driver; a latch set by the rising CLKI edge inside SMP sets the sampling instant |
| fas_clkin | CLK receiver and the CLKI driver of the eight unit drivers |
| fas_seq | phase sequencer, registered on the falling CLK edge |
| fas_phgen | non-overlapping transfer and reset phases, and the CMFB's phases |
| fas_ota | folded-cascode OTA with a PMOS input pair |
| fas_cmfb | switched-capacitor common-mode feedback, with a preset loop for start-up |
| fas_bias | bias currents, VCMI buffer, VCMO and the CMFB's reference |
| fas_bsw | bootstrapped switch of the output short |

## 2. Pins

| pin | direction | description |
|---|---|---|
| VDDA | supply | OTA and bias, 1.08 to 1.32 V |
| VDDD | supply | clock path, drivers, bootstraps and sequencer, 1.08 to 1.32 V |
| VSS | supply | ground |
| INP, INN | input | IF input, common mode 0.25 V set by the driver, 0.4 Vpp differential full scale |
| CLK | input | 200 MHz, 0 to VDDD |
| RST_N | input | reset, asserted asynchronously and released on a falling CLK edge |
| TM1, TM0 | input | test mode: 00 normal, 01 set A alone, 10 set B alone, 11 both sets sample and none transfers |
| IREF | input | 10 uA into the pin |
| OUTP, OUTN | output | differential output, common mode 0.55 V, return-to-reset |
| VLD | output | high for one CLK period around each valid output |

## 3. Operating conditions

| parameter | value |
|---|---|
| supplies VDDA, VDDD | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| input source | 25 ohm a leg |
| input common mode | 0.25 V |
| input full scale | 0.4 Vpp differential |
| clock | 200 MHz, 50 ps edges |
| load | 0.3 pF a side, switched as in section 4 |

## 4. Timing

One frame is eight CLK periods (40 ns, t = 0 at the rising edge where unit 0 samples). Unit k
samples at the rising CLKI edge at k x 5 ns after tracking for 1.5 periods. Set A (units 0 to 3)
transfers from 17.5 to 32.5 ns and set B (units 4 to 7) from 37.5 to 52.5 ns. Each transfer
follows a 5 ns reset in which SUMP and SUMN go to VCMI and OUTP is shorted to OUTN.

VLD is high over the last period of each transfer. The next stage takes the output at the
rising CLK edge inside VLD, must disconnect at that edge and must reconnect when that CLK phase
ends, at the start of the reset, so that it loads the output during the whole transfer.

After RST_N is released the first valid output follows a full frame. Outputs from 200 ns after
the release lie within 0.4 mV of their settled values.

## 5. Test mode

With TM = 01 set A works alone and with TM = 10 set B alone. The idle set keeps sampling, so the
input and the working set see the same switching as in normal operation. From its transfer
window, in which SUM is held in reset, until the second period of their next track, the idle
set's units keep their bottom-plate switches closed with the left plates on VCMI. A mode change
is taken after two equal samples of TM, and VLD is withheld for every set whose life it crosses.

The tester records 32 outputs of set A alone and 32 of set B alone and counts the CLK cycles N
from the first output of A's record to the first of B's. It takes each set's complex gain GA and
GB at the low IF, turns GB back by the low IF's advance over N x 5 ns, and predicts the A/B spur
at 24.21875 MHz as |GA - GB| / |GA + GB|.

## 6. Characteristics

The following table gives every row of the specification with its worst figure over the corners
and mismatch samples that the row names. Whole-circuit figures simulate the core extracted from
its layout (capacitance only) with the other blocks from their schematics. Unless named, each
figure comes from the sign-off run of `.ci/run` on commit b2c7c12.

| row | limit | worst | corner | source |
|---|---|---|---|---|
| main_typical (SNDR) | at least 40 dB | 59.634 dB | tt | extracted core |
| main_corners (SNDR) | at least 40 dB | 57.074 dB | ff | extracted core |
| startup | at most 200 ns | 60.002 ns | tt, ss, ff | extracted core |
| rejection_250 | at least 30 dB | 34.104 dB | tt sample 1 | extracted core |
| rejection_300 | at least 30 dB | 36.735 dB | ss sample 3 | extracted core |
| sfdr | at least 50 dB | 58.178 dB | ff | extracted core |
| ota_settling | at most 8 ns | 7.1942 ns | ss, 125 C | schematic |
| ota_phase_margin | at least 60 deg | 85.213 deg | ff, -40 C | schematic |
| cm_phase_margin | at least 60 deg | 108.19 deg | ss, -40 C | schematic |
| replica_phase_margin | at least 60 deg | 88.932 deg | ff, -40 C | schematic |
| noise | at most 60 nV/rtHz | 57.078 nV/rtHz | tt | schematic with the extracted core's capacitances |
| power | at most 3.2 mW | 2.2202 mW | tt | extracted core, sequencer as the final netlist of kit cells, `signoff sim` on commit 56d550d |
| ab_prediction | at most 3 dB | 0.586 dB | tt seed 6 | extracted core, `runs/abtest_tt.txt` (commit 628238d) |
| model_agreement | at most 0.2 dB | not measured | | |
| logic_bench | 0 failures | 0 | | RTL |
| logic_reset | 0 unknowns | 0 | | RTL |
| logic_route | 0 violations | 0 | slow, fast | routed sequencer |
| logic_setup_slack | at least 0 ns | 1.3117 ns | slow | routed sequencer |
| logic_hold_slack | at least 0 ns | 0.119 ns | fast | routed sequencer |
| core_rejection | at least 30 dB | 34.144 dB | tt sample 2 | extracted core (fas_core sign-off) |

At 200.78125 MHz and 0.4 Vpp the output's passband gain is -0.23 dB at tt, and the largest spur
at every corner is the A/B spur at 24.22 MHz, -59.9 dBc at tt.

## 7. Layout

The core is drawn in Magic from the kit's device generators. Its 24 capacitors a side stand in
one common-centroid array with the sets interleaved and Cf in the centre, P and N mirrored,
inside a ring of dummy capacitors.

![fas_core layout](fas_core_layout.png)
