* ==========================================================================
* fas_seq_rtl.sp : sequencer RTL in d_cosim for the whole-circuit decks
* ==========================================================================

.subckt fas_seq CLKD RST_N TM0 TM1 TRK0 TRK1 TRK2 TRK3 TRK4 TRK5 TRK6 TRK7
+ SMP0 SMP1 SMP2 SMP3 SMP4 SMP5 SMP6 SMP7 XFA XFB RCFW VLD
+ CLRN0 CLRN1 CLRN2 CLRN3 CLRN4 CLRN5 CLRN6 CLRN7 PRESET VDDD VSS

* ---- inputs ---------------------------------------------------------------
AIN [TM1 TM0 RST_N CLKD] [DTM1 DTM0 DRSTN DCLK] seq_in
.model seq_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)

* ---- RTL ---------------------------------------------------------------------
* d_cosim's delay is the flip-flops' clock-to-output, which XSPICE can roll back
ASEQ [DTM1 DTM0 DRSTN DCLK] [DC7 DC6 DC5 DC4 DC3 DC2 DC1 DC0 DPRESET DVLD DRCF DXFB DXFA
+ DS7 DS6 DS5 DS4 DS3 DS2 DS1 DS0 DT7 DT6 DT5 DT4 DT3 DT2 DT1 DT0] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fas_seq_cosim.vvp"] delay=150p

* ---- outputs ---------------------------------------------------------------------
AOUT [DC7 DC6 DC5 DC4 DC3 DC2 DC1 DC0 DPRESET DVLD DRCF DXFB DXFA
+ DS7 DS6 DS5 DS4 DS3 DS2 DS1 DS0 DT7 DT6 DT5 DT4 DT3 DT2 DT1 DT0]
+ [CLRN7 CLRN6 CLRN5 CLRN4 CLRN3 CLRN2 CLRN1 CLRN0 PRESET VLD RCFW XFB XFA
+ SMP7 SMP6 SMP5 SMP4 SMP3 SMP2 SMP1 SMP0 TRK7 TRK6 TRK5 TRK4 TRK3 TRK2 TRK1 TRK0] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=80p t_fall=80p)

.ends fas_seq
