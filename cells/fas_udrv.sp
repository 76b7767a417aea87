* ==========================================================================
* fas_udrv.sp : unit driver with latched sampling edge
* ==========================================================================

.subckt fas_udrv CLKI TRK SMP BP IN VDDD VSS

* ---- set term: SMP and CLKI ------------------------------------------------
* CLKI on the device next to the output, so the sampling edge sees the least delay
XMS1 SETB CLKI NS1 VSS sg13_lv_nmos w=2u l=0.13u
XMS2 NS1 SMP VSS VSS sg13_lv_nmos w=2u l=0.13u
XMS3 SETB CLKI VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u
XMS4 SETB SMP VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u

* ---- sampling latch S ------------------------------------------------------
* S = NAND(SETB, SB); SB = NAND(TRK, S). Set once per frame by the rising CLKI
* edge inside SMP; cleared only while TRK is low, so a CLKI fall before TRK
* falls can not reopen the switches
XML1 S SETB NL1 VSS sg13_lv_nmos w=2u l=0.13u
XML2 NL1 SB VSS VSS sg13_lv_nmos w=2u l=0.13u
XML3 S SETB VDDD VDDD sg13_lv_pmos w=3u l=0.13u
XML4 S SB VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XML5 SB TRK NL2 VSS sg13_lv_nmos w=1u l=0.13u
XML6 NL2 S VSS VSS sg13_lv_nmos w=1u l=0.13u
XML7 SB TRK VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XML8 SB S VDDD VDDD sg13_lv_pmos w=1u l=0.13u

* ---- late track start ------------------------------------------------------
* TRK through an RC of ~0.3 ns (rppd 9.8 kohm, 30 fF MIM); TRKLB = NAND(TRK, TRKD)
* rises with TRK's fall at once but falls only ~0.5 ns after TRK rises
XRD1 TRK TRKD VSS rppd w=0.5u l=19u
XCD1 TRKD VSS cap_cmim w=4.4u l=4.4u
XMT1 TRKLB TRK NT1 VSS sg13_lv_nmos w=1u l=0.13u
XMT2 NT1 TRKD VSS VSS sg13_lv_nmos w=1u l=0.13u
XMT3 TRKLB TRK VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XMT4 TRKLB TRKD VDDD VDDD sg13_lv_pmos w=1u l=0.13u

* ---- bottom-plate gate: BP = NOR(TRKLB, S) -----------------------------------
* drives 22 um of switch gate plus the line; the S pull-down sets the sampling edge
XMB1 BP S VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMB2 BP TRKLB VSS VSS sg13_lv_nmos w=2u l=0.13u
XMB3 BP TRKLB NB1 VDDD sg13_lv_pmos w=8u l=0.13u ng=2
XMB4 NB1 S VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=2

* ---- input-switch gate: IN = BP or BP through a ~0.1 ns RC ------------------
* the input switches open after the bottom plate, so their charge lands on the
* left plates, which are shorted P to N in the transfer
XRD2 BP BPD VSS rppd w=0.5u l=5u
XCD2 BPD VSS cap_cmim w=4.4u l=4.4u
XMN1 INB BP VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMN2 INB BPD VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMN3 INB BP NN1 VDDD sg13_lv_pmos w=4u l=0.13u
XMN4 NN1 BPD VDDD VDDD sg13_lv_pmos w=4u l=0.13u
* output stage for 200 um of input-switch gate (~250 fF)
XMO1 IN INB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMO2 IN INB VDDD VDDD sg13_lv_pmos w=16u l=0.13u ng=4

.ends fas_udrv
