* ==========================================================================
* fas_top.sp : sampler top level with estimated wire loads
* ==========================================================================

.subckt fas_top VDDA VDDD VSS INP INN CLK RST_N TM0 TM1 IREF OUTP OUTN VLD

* ---- clocks and sequencer ---------------------------------------------------
* fas_seq is defined by the deck: the RTL in d_cosim or the kit's standard cells
XCLK CLK CLKI CLKD VDDD VSS fas_clkin
XSEQ CLKD RST_N TM0 TM1 TRK0 TRK1 TRK2 TRK3 TRK4 TRK5 TRK6 TRK7
+ SMP0 SMP1 SMP2 SMP3 SMP4 SMP5 SMP6 SMP7 XFA XFB RCFW VLD
+ CLRN0 CLRN1 CLRN2 CLRN3 CLRN4 CLRN5 CLRN6 CLRN7 PRESET VDDD VSS fas_seq

* ---- unit drivers, one CLKI branch each ----------------------------------------
XU0 CLKI0 TRK0 SMP0 CLRN0 BP0 IN0 HOLD0 VDDD VSS fas_udrv
XU1 CLKI1 TRK1 SMP1 CLRN1 BP1 IN1 HOLD1 VDDD VSS fas_udrv
XU2 CLKI2 TRK2 SMP2 CLRN2 BP2 IN2 HOLD2 VDDD VSS fas_udrv
XU3 CLKI3 TRK3 SMP3 CLRN3 BP3 IN3 HOLD3 VDDD VSS fas_udrv
XU4 CLKI4 TRK4 SMP4 CLRN4 BP4 IN4 HOLD4 VDDD VSS fas_udrv
XU5 CLKI5 TRK5 SMP5 CLRN5 BP5 IN5 HOLD5 VDDD VSS fas_udrv
XU6 CLKI6 TRK6 SMP6 CLRN6 BP6 IN6 HOLD6 VDDD VSS fas_udrv
XU7 CLKI7 TRK7 SMP7 CLRN7 BP7 IN7 HOLD7 VDDD VSS fas_udrv

* ---- phases ------------------------------------------------------------------
XPH XFA XFB RCFW XA XB RCF P1 P2 VDDD VSS fas_phgen

* ---- sampler core -------------------------------------------------------------
XCORE INP INN SUMP SUMN OUTP OUTN VCMI BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7
+ IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 HOLD0 HOLD1 HOLD2 HOLD3 HOLD4 HOLD5 HOLD6 HOLD7
+ XA XB RCF VSS fas_core

* ---- charge-transfer amplifier ----------------------------------------------------
* SUMP on the inverting input: Cf from SUMP to OUTP closes the loop
XOTA SUMN SUMP OUTP OUTN VCTRL VBP VBPC VBNC VBN VDDA VSS fas_ota
XCMFB OUTP OUTN VCMO VBREF VCTRL P1 P2 PRESET VBN VDDA VDDD VSS fas_cmfb
XBIAS IREF VBP VBPC VBNC VBN VBREF VBREF VCMI VCMI VCMO VDDA VSS fas_bias

* ---- output short in reset -------------------------------------------------------
* with SUMP and SUMN at VCMI and OUTP tied to OUTN the differential charge on
* Cf goes to zero while the OTA stays in its loop
XSHORT OUTP OUTN RCF VDDD VSS fas_bsw

* ==========================================================================
* estimated wire loads outside the core
* ==========================================================================
* The drawn core carries its own input tree, SUM and output wiring and the
* gate lines inside it; what remains are the wires between the blocks
* pins to the core's input edge
CWINP INP VSS 20f
CWINN INN VSS 20f
* core edge to the OTA inputs
CWSUMP SUMP VSS 10f
CWSUMN SUMN VSS 10f
* CLKI star: equal branches of ~200 um
RWCK0 CLKI CLKI0 15
RWCK1 CLKI CLKI1 15
RWCK2 CLKI CLKI2 15
RWCK3 CLKI CLKI3 15
RWCK4 CLKI CLKI4 15
RWCK5 CLKI CLKI5 15
RWCK6 CLKI CLKI6 15
RWCK7 CLKI CLKI7 15
CWCK0 CLKI0 VSS 20f
CWCK1 CLKI1 VSS 20f
CWCK2 CLKI2 VSS 20f
CWCK3 CLKI3 VSS 20f
CWCK4 CLKI4 VSS 20f
CWCK5 CLKI5 VSS 20f
CWCK6 CLKI6 VSS 20f
CWCK7 CLKI7 VSS 20f
* switch gate lines: driver to the core's edge
CWBP0 BP0 VSS 5f
CWBP1 BP1 VSS 5f
CWBP2 BP2 VSS 5f
CWBP3 BP3 VSS 5f
CWBP4 BP4 VSS 5f
CWBP5 BP5 VSS 5f
CWBP6 BP6 VSS 5f
CWBP7 BP7 VSS 5f
CWIN0 IN0 VSS 5f
CWIN1 IN1 VSS 5f
CWIN2 IN2 VSS 5f
CWIN3 IN3 VSS 5f
CWIN4 IN4 VSS 5f
CWIN5 IN5 VSS 5f
CWIN6 IN6 VSS 5f
CWIN7 IN7 VSS 5f
CWHOLD0 HOLD0 VSS 5f
CWHOLD1 HOLD1 VSS 5f
CWHOLD2 HOLD2 VSS 5f
CWHOLD3 HOLD3 VSS 5f
CWHOLD4 HOLD4 VSS 5f
CWHOLD5 HOLD5 VSS 5f
CWHOLD6 HOLD6 VSS 5f
CWHOLD7 HOLD7 VSS 5f
CWXA XA VSS 20f
CWXB XB VSS 20f
CWRCF RCF VSS 20f
* outputs: core edge to the OTA, the short and the CMFB
CWOUTP OUTP VSS 30f
CWOUTN OUTN VSS 30f

.ends fas_top
