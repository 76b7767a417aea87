* ==========================================================================
* fas_bias.sp : OTA, CMFB and common-mode bias from IREF
* ==========================================================================

.subckt fas_bias IREF VBP VBPC VBNC VBN VBREF VCMI VCMO VDDA VSS

* ---- reference -------------------------------------------------------------
* 10 uA in; VBP takes one unit, the VBPC diode a tenth
XMR0 IREF IREF VSS VSS sg13_lv_nmos w=4u l=2u
XMR1 VBP IREF VSS VSS sg13_lv_nmos w=4u l=2u
XMR2 VBPC IREF VSS VSS sg13_lv_nmos w=0.4u l=2u

* ---- PMOS biases ---------------------------------------------------------------
* VBP: one 10 uA finger of the OTA's tail and sources
XMBP VBP VBP VDDA VDDA sg13_lv_pmos w=9u l=0.7u
* VBPC: a PMOS cascode finger's Vsg at 1 uA below the drop of a 25k/100k
* divider from VDDA, so the OTA's sources get 0.24 V at 1.08 V and 0.28 V at
* 1.32 V and the cascodes keep what the low supply leaves; the diode's n-well
* is at VDDA, so it carries the cascode's body effect
XRPC VDDA SPC VSS rppd w=0.5u l=48.6u
XRPD SPC VSS VSS rppd w=0.5u l=194u
XMBPC VBPC VBPC SPC VDDA sg13_lv_pmos w=0.8u l=0.4u

* ---- NMOS biases from VBP -------------------------------------------------------
XMP1 VBN VBP VDDA VDDA sg13_lv_pmos w=9u l=0.7u
XMP3 VBNC VBP VDDA VDDA sg13_lv_pmos w=3u l=0.7u
* VBN: one finger of the OTA's fixed folding sinks at 10 uA
XMBN VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u
* VBNC: one NMOS cascode finger's Vgs (with its body effect) on a 130k/26k
* divider from VDDA: the fold nodes sit at 0.25 V at 1.08 V and 0.29 V at
* 1.32 V, which the sinks need hot and fast and the cascodes can give cold
XMBNC VBNC VBNC SNC VSS sg13_lv_nmos w=2.67u l=0.4u
XRNA VDDA SNC VSS rppd w=0.5u l=252u
XRNB SNC VSS VSS rppd w=0.5u l=50.4u

* ---- VCMI ------------------------------------------------------------------------
* 10 uA into 15 kohm; the cascode keeps the mirror at the diode's Vsd. Decoupled
* with 4 pF because VCMI takes the sampler's reset and bottom-plate charge kicks
XMI1 NCMI VBP VDDA VDDA sg13_lv_pmos w=9u l=0.7u
XMI2 VCMI VBPC NCMI VDDA sg13_lv_pmos w=4u l=0.4u
XRI VCMI VSS VSS rppd w=1u l=59u
XCI VCMI VSS cap_cmim w=51u l=51u

* ---- VCMO ------------------------------------------------------------------------
* 0.2 V from a 205k/41k VDDA divider, 0.34 V from 10 uA into its 34 kohm
* Thevenin resistance: the parts move opposite ways over the corners (rppd
* +/-10 %, supply -/+10 %), so VCMO stays within 30 mV of 0.55 V
XMO1 NCMO VBP VDDA VDDA sg13_lv_pmos w=9u l=0.7u
XMO2 VCMO VBPC NCMO VDDA sg13_lv_pmos w=2u l=0.2u
XROA VDDA VCMO VSS rppd w=0.5u l=399u
XROB VCMO VSS VSS rppd w=0.5u l=80u
XCO VCMO VSS cap_cmim w=26u l=26u

* ---- VBREF: half-circuit replica of the OTA -------------------------------------
* three tail units and two source units (50 uA) into two fixed and three
* controlled sink fingers; the controlled fingers close a loop through the
* cascode, so VBREF is the control level at which the folding sinks take the
* tail half plus the source current, every device at the OTA's own densities
* and drain voltages
XMRT RTAIL VBP VDDA VDDA sg13_lv_pmos w=27u l=0.7u ng=3
XMRI RFOLD VCMI RTAIL RTAIL sg13_lv_pmos w=18u l=0.2u ng=3
XMRP RTOP VBP VDDA VDDA sg13_lv_pmos w=18u l=0.7u ng=2
XMRQ VBREF VBPC RTOP VDDA sg13_lv_pmos w=16u l=0.4u ng=4
XMRN VBREF VBNC RFOLD VSS sg13_lv_nmos w=16u l=0.4u ng=6
XMRS RFOLD VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMRC RFOLD VBREF VSS VSS sg13_lv_nmos w=3u l=0.5u ng=3
XCR VBREF VSS cap_cmim w=26u l=26u

.ends fas_bias
