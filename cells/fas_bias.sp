* ==========================================================================
* fas_bias.sp : OTA, CMFB and common-mode bias from IREF
* ==========================================================================

.subckt fas_bias IREF VBP VBPC VBNC VBN VBREF VBREF_FB VCMI VCMI_FB VCMO VDDA VSS

* ---- reference -------------------------------------------------------------
* 10 uA in; VBP takes four units, VBPC half a unit, the start-up sense a quarter
XMR0 IREF IREF VSS VSS sg13_lv_nmos w=4u l=2u
XMR1 VBP IREF VSS VSS sg13_lv_nmos w=16u l=2u ng=4
XMR2 VBPC IREF VSS VSS sg13_lv_nmos w=2u l=2u
XMR3 NSTART IREF VSS VSS sg13_lv_nmos w=1u l=2u

* ---- PMOS biases ---------------------------------------------------------------
* VBP: four 10 uA fingers of the OTA's tail and sources. The node carries about
* 4.5 pF of gate, so the diode runs at 40 uA for a time constant near 9 ns
XMBP VBP VBP VDDA VDDA sg13_lv_pmos w=36u l=0.7u ng=4
* VBPC: a PMOS cascode finger's Vsg at 5 uA below the drop of a 14k/72k
* divider from VDDA, so the OTA's sources get 0.24 V at 1.08 V and 0.28 V at
* 1.32 V and the cascodes keep what the low supply leaves; the diode's n-well
* is at VDDA, so it carries the cascode's body effect. XCPC holds SPC while
* the 0.7 pF of cascode gates settles, and starts it near its level
XRPC VDDA SPC VSS rppd w=0.5u l=27.7u
XRPD SPC VSS VSS rppd w=0.5u l=138.5u
XCPC VDDA SPC cap_cmim w=18u l=18u
XMBPC VBPC VBPC SPC VDDA sg13_lv_pmos w=4u l=0.4u

* ---- start-up --------------------------------------------------------------------
* At power-up the PMOS gates ride up with VDDA, and their 10 uA and 5 uA
* sinks alone would take hundreds of ns to pull them back. Until VBP has come
* within about 25 mV of its level, the sense (half the diode's density against
* 2.5 uA) leaves NSTART low and XMSP and XMSC pull VBP and VBPC down; the
* diodes then bring both up from below, where they conduct hard. In operation
* NSTART sits at VDDA and START at ground
XMSS NSTART VBP VDDA VDDA sg13_lv_pmos w=4.5u l=0.7u
XMSN START NSTART VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSI START NSTART VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMSP VBP START VSS VSS sg13_lv_nmos w=2u l=0.13u
XMSC VBPC START VSS VSS sg13_lv_nmos w=1u l=0.13u

* ---- NMOS biases from VBP -------------------------------------------------------
XMP1 VBN VBP VDDA VDDA sg13_lv_pmos w=9u l=0.7u
XMP3 VBNC VBP VDDA VDDA sg13_lv_pmos w=3u l=0.7u
* VBN: one finger of the OTA's fixed folding sinks at 10 uA
XMBN VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u
* VBNC: one NMOS cascode finger's Vgs (with its body effect) on a 130k/26k
* divider from VDDA: the fold nodes sit at 0.25 V at 1.08 V and 0.29 V at
* 1.32 V, which the sinks need hot and fast and the cascodes can give cold.
* XCNC holds SNC while the cascode gates settle
XMBNC VBNC VBNC SNC VSS sg13_lv_nmos w=2.67u l=0.4u
XRNA VDDA SNC VSS rppd w=0.5u l=252u
XRNB SNC VSS VSS rppd w=0.5u l=50.4u
XCNC SNC VSS cap_cmim w=14u l=14u

* ---- VCMO and the VCMI reference --------------------------------------------------
* 0.2 V from a 205k/41k VDDA divider, 0.34 V from 10 uA into its 34 kohm
* Thevenin resistance: the parts move opposite ways over the corners (rppd
* +/-10 %, supply -/+10 %), so VCMO stays within 30 mV of 0.55 V. The tap
* at 5/11 of VCMO is the VCMI reference, 0.25 V
XMO1 NCMO VBP VDDA VDDA sg13_lv_pmos w=9u l=0.7u
XMO2 VCMO VBPC NCMO VDDA sg13_lv_pmos w=2u l=0.2u
XROA VDDA VCMO VSS rppd w=0.5u l=399u
XROB VCMO REFI VSS rppd w=0.5u l=43.6u
XROC REFI VSS VSS rppd w=0.5u l=36.4u
XCO VCMO VSS cap_cmim w=12u l=12u

* ---- VCMI buffer --------------------------------------------------------------------
* VCMI sits at the input common mode, so the left plates held on it move no
* common-mode charge and the floating right plates stay above ground; at
* 0.15 V they fell to -70 mV and leaked 20 % of the held charge at ff, 125 C.
* The sampler still returns about 10 uA into VCMI, so VCMI is held by an NMOS
* sink in a two-stage loop: a PMOS pair compares it with REFI, and XMOUT
* sinks the 20 uA pull-up and the load.
* XCCI and XRZI split the poles; XMOUT is wide, so the output pole on the
* 4 pF stays near 20 MHz. VCMI_FB is the pair's input, joined to VCMI above
XMAT ATAIL VBP VDDA VDDA sg13_lv_pmos w=4.5u l=0.7u
XMAR AG REFI ATAIL ATAIL sg13_lv_pmos w=8u l=0.5u ng=2
XMAC AD VCMI_FB ATAIL ATAIL sg13_lv_pmos w=8u l=0.5u ng=2
XMAD AD AD VSS VSS sg13_lv_nmos w=3u l=0.5u ng=3
XMAG AG AD VSS VSS sg13_lv_nmos w=3u l=0.5u ng=3
XMOUT VCMI AG VSS VSS sg13_lv_nmos w=32u l=0.5u ng=32
XRZI AG NCC VSS rppd w=0.5u l=38.5u
XCCI NCC VCMI cap_cmim w=14u l=14u
XMI1 NCMI VBP VDDA VDDA sg13_lv_pmos w=18u l=0.7u ng=2
XMI2 VCMI VBPC NCMI VDDA sg13_lv_pmos w=8u l=0.4u ng=2
* 4 pF takes the sampler's reset and transfer kicks, 15 mV at most
XCI VCMI VSS cap_cmim w=51u l=51u

* ---- VBREF: half-circuit replica of the OTA -------------------------------------
* three tail units and two source units (50 uA) into two fixed and three
* controlled sink fingers; the controlled fingers close a loop through the
* cascode, so VBREF is the control level at which the folding sinks take the
* tail half plus the source current, every device at the OTA's own densities
* and drain voltages. VBREF_FB is their gate, joined to VBREF above
XMRT RTAIL VBP VDDA VDDA sg13_lv_pmos w=27u l=0.7u ng=3
XMRI RFOLD VCMI RTAIL RTAIL sg13_lv_pmos w=18u l=0.2u ng=3
XMRP RTOP VBP VDDA VDDA sg13_lv_pmos w=18u l=0.7u ng=2
XMRQ VBREF VBPC RTOP VDDA sg13_lv_pmos w=16u l=0.4u ng=4
XMRN VBREF VBNC RFOLD VSS sg13_lv_nmos w=16u l=0.4u ng=6
XMRS RFOLD VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMRC RFOLD VBREF_FB VSS VSS sg13_lv_nmos w=3u l=0.5u ng=3
XCR VBREF VSS cap_cmim w=26u l=26u

.ends fas_bias
