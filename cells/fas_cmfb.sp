* ==========================================================================
* fas_cmfb.sp : switched-capacitor common-mode feedback
* ==========================================================================

.subckt fas_cmfb OUTP OUTN VCMO VBREF VCTRL P1 P2 PRESET VBN VDDA VDDD VSS

* ---- sense capacitors -------------------------------------------------------
* 50 fF each: with the refresh capacitors under 10 % of the OTA load
XCSP OUTP VCTRL cap_cmim w=5.7u l=5.7u
XCSN OUTN VCTRL cap_cmim w=5.7u l=5.7u

* ---- refresh capacitors ------------------------------------------------------
* 30 fF each: VCMO - VBREF on P1, shared with the sense capacitors on P2
XCRP LEFTP RIGHTP cap_cmim w=4.4u l=4.4u
XCRN LEFTN RIGHTN cap_cmim w=4.4u l=4.4u

* ---- switches ------------------------------------------------------------------
* A bootstrapped switch draws its bottom-plate charge (~4 fC) from port A at
* every turn-on and dumps it to ground at turn-off. On VCMO (34 kohm) that is a
* DC load of ~15 mV, and between the right plate and VCTRL, two charge-only
* nodes, it offset the output common mode by +130 mV. So every switch on VCMO,
* VBREF or VCTRL is a plain NMOS at l = 0.5 um, whose threshold is low enough
* to conduct there with the gate at VDDD (<= 70 kohm at 0.55 V, ss, -40 C).
* Only the output side, up to 0.65 V and driven by the OTA, is bootstrapped

* ---- P1: refresh from VCMO and VBREF ---------------------------------------------
XS1P LEFTP P1 VCMO VSS sg13_lv_nmos w=0.3u l=0.5u
XS2P RIGHTP P1 VBREF VSS sg13_lv_nmos w=0.3u l=0.5u
XS1N LEFTN P1 VCMO VSS sg13_lv_nmos w=0.3u l=0.5u
XS2N RIGHTN P1 VBREF VSS sg13_lv_nmos w=0.3u l=0.5u

* ---- P2: in parallel with the sense capacitors -------------------------------------
* minimum-width bootstrapped switches: each opening leaves about half its
* channel charge on the left plate, which the next P1 restores
XS3P OUTP LEFTP P2 VDDD VSS fas_bsw w=0.15u boot=4u
XS4P RIGHTP P2 VCTRL VSS sg13_lv_nmos w=0.3u l=0.5u
XS3N OUTN LEFTN P2 VDDD VSS fas_bsw w=0.15u boot=4u
XS4N RIGHTN P2 VCTRL VSS sg13_lv_nmos w=0.3u l=0.5u

* ---- preset: continuous-time sense on gates -----------------------------------
* While PRESET is high a transconductor drives VCTRL from the output common mode
* against VCMO; the sense capacitors act as its Miller capacitance around the
* OTA, so the loop settles at its own balance and the capacitors keep it when
* PRESET falls. The pair's drains sit on PMOS diodes rather than on VCTRL:
* at ff, 125 C VCTRL is only 0.05 V above the pair's sources, and a VCMO-side
* device draining into VCTRL left the preset 48 mV below VCMO
* 2.5 uA tail, a quarter of a VBN finger: about 35 uS against the 100 fF of
* sense capacitance, a crossing near 60 MHz
XMPT NTAIL VBN VSS VSS sg13_lv_nmos w=0.5u l=1u
XMPE NSRC PRESET NTAIL VSS sg13_lv_nmos w=1u l=0.13u
XMPP DSENSE OUTP NSRC VSS sg13_lv_nmos w=1u l=0.5u
XMPN DSENSE OUTN NSRC VSS sg13_lv_nmos w=1u l=0.5u
XMPR DREF VCMO NSRC VSS sg13_lv_nmos w=2u l=0.5u ng=2

* sense side sources into VCTRL, reference side sinks through the NMOS mirror
XMPDS DSENSE DSENSE VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u
XMPOS VCTRL DSENSE VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u
XMPDR DREF DREF VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u
XMPOR DSINK DREF VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u
XMPDK DSINK DSINK VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMPOK VCTRL DSINK VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* off: with the tail open and both PMOS mirrors held at VDDA, only leakage
* reaches VCTRL
XMPUS DSENSE PRESET VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMPUR DREF PRESET VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

.ends fas_cmfb
