* ==========================================================================
* fas_udrv.sp : unit driver with latched sampling edge
* ==========================================================================

.subckt fas_udrv CLKI TRK SMP CLRN BP IN HOLD VDDD VSS

* ---- sampling latch -------------------------------------------------------
* SB is precharged high while TRK is low and pulled low by the rising CLKI edge
* inside SMP; nothing but TRK's next low phase can raise it again, so a CLKI
* fall before TRK falls can not reopen the switches. CLKI is on the device
* next to SB, so the sampling edge sees the least delay
XMS1 SB CLKI NS1 VSS sg13_lv_nmos w=4u l=0.13u
XMS2 NS1 SMP VSS VSS sg13_lv_nmos w=4u l=0.13u
XMS3 SB TRK VDDD VDDD sg13_lv_pmos w=1u l=0.13u
* keepers: weak high while S is low, low once set
XMS4 SB S VDDD VDDD sg13_lv_pmos w=0.3u l=0.5u
XMS5 SB S VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS6 S SB VSS VSS sg13_lv_nmos w=2u l=0.13u
XMS7 S SB VDDD VDDD sg13_lv_pmos w=6u l=0.13u ng=2

* ---- late track start ------------------------------------------------------
* TRK through an RC of ~0.25 ns (rppd 8.3 kohm, 30 fF MIM); TRKLB = NAND(TRK, TRKD)
* rises with TRK's fall at once but falls only ~0.5 ns after TRK rises
XRD1 TRK TRKD VSS rppd w=0.5u l=16u
XCD1 TRKD VSS cap_cmim w=4.4u l=4.4u
XMT1 TRKLB TRK NT1 VSS sg13_lv_nmos w=3u l=0.13u
XMT2 NT1 TRKD VSS VSS sg13_lv_nmos w=3u l=0.13u
XMT3 TRKLB TRK VDDD VDDD sg13_lv_pmos w=2u l=0.13u
XMT4 TRKLB TRKD VDDD VDDD sg13_lv_pmos w=2u l=0.13u

* ---- bottom-plate gate: BP = NOR(TRKLB AND CLRN, S) ----------------------------
* drives 22 um of switch gate plus the line; the S pull-down sets the sampling edge.
* CLRN low (an idle set in test mode) closes the bottom-plate and common-mode
* switches while the input switches stay open: the right plates go to VCMI with
* the left plates held there, as after a transfer. S is low by then, so a clear
* can not reopen a sample; the clear path takes no part in the sampling edge
XMB1 BP S VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMB2 BP TRKLB NB2 VSS sg13_lv_nmos w=2u l=0.13u
XMB5 NB2 CLRN VSS VSS sg13_lv_nmos w=2u l=0.13u
XMB3 BP TRKLB NB1 VDDD sg13_lv_pmos w=8u l=0.13u ng=2
XMB6 BP CLRN NB1 VDDD sg13_lv_pmos w=2u l=0.13u
XMB4 NB1 S VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=2

* ---- input-switch gate: IN = NOR(TRKLB, S) ---------------------------------------
* falls ~0.3 ns after BP; strong pull-up for 200 um of switch gate (~250 fF)
XMN1 IN S VSS VSS sg13_lv_nmos w=2u l=0.13u
XMN2 IN TRKLB VSS VSS sg13_lv_nmos w=2u l=0.13u
XMN3 IN TRKLB NN1 VDDD sg13_lv_pmos w=24u l=0.13u ng=6
XMN4 NN1 S VDDD VDDD sg13_lv_pmos w=24u l=0.13u ng=6

* ---- left-plate hold gate: HOLD = not IN ------------------------------------------
* High switching threshold (~0.75 V): HOLD rises as the input switches stop
* conducting, so the left plates never float and IN's fall can not kick the
* right plates below ground, where the bottom-plate switch would conduct
XMH1 HOLD IN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMH2 HOLD IN VDDD VDDD sg13_lv_pmos w=4u l=0.13u

.ends fas_udrv
