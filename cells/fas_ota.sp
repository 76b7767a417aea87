* ==========================================================================
* fas_ota.sp : folded-cascode charge-transfer OTA
* ==========================================================================

.subckt fas_ota INP INN OUTP OUTN VCTRL VBP VBPC VBNC VBN VDDA VSS

* ---- tail ----------------------------------------------------------------
* 48 units of the VBP diode in fas_bias (10 uA each): 0.48 mA
XMT TAIL VBP VDDA VDDA sg13_lv_pmos w=432u l=0.7u ng=48

* ---- input pair -----------------------------------------------------------
* 0.24 mA each, gm >= 2.6 mS at ss/125 C; weak inversion keeps Vsg low at VCMI
* = 0.15 V. The n-well rides on the common source, so no body effect eats headroom
XMIP FOLDN INP TAIL TAIL sg13_lv_pmos w=144u l=0.2u ng=24
XMIN FOLDP INN TAIL TAIL sg13_lv_pmos w=144u l=0.2u ng=24

* ---- folding sinks ----------------------------------------------------------
* 0.4 mA each, half fixed on VBN, half under the CMFB on VCTRL, 10 uA a
* finger; narrow for a low sink gm (noise), as far as the fold node allows
XMSP FOLDP VBN VSS VSS sg13_lv_nmos w=40u l=1u ng=20
XMSN FOLDN VBN VSS VSS sg13_lv_nmos w=40u l=1u ng=20
XMCP FOLDP VCTRL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=20
XMCN FOLDN VCTRL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=20

* ---- NMOS cascodes ------------------------------------------------------------
* wide for a low Vdsat at the bottom of the swing
XMNP OUTP VBNC FOLDP VSS sg13_lv_nmos w=128u l=0.4u ng=48
XMNN OUTN VBNC FOLDN VSS sg13_lv_nmos w=128u l=0.4u ng=48

* ---- PMOS sources and cascodes ------------------------------------------------
* 16 VBP units each: 0.16 mA per side, two thirds of the input current, which
* keeps their and the sinks' noise down
XMPP TOPP VBP VDDA VDDA sg13_lv_pmos w=144u l=0.7u ng=16
XMPN TOPN VBP VDDA VDDA sg13_lv_pmos w=144u l=0.7u ng=16
XMQP OUTP VBPC TOPP VDDA sg13_lv_pmos w=128u l=0.4u ng=32
XMQN OUTN VBPC TOPN VDDA sg13_lv_pmos w=128u l=0.4u ng=32

.ends fas_ota
