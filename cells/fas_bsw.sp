* ==========================================================================
* fas_bsw.sp : bootstrapped NMOS switch for mid-rail nodes
* ==========================================================================

* w is the switch width, boot the side of the square bootstrap capacitor;
* the defaults size the reset short between OUTP and OUTN (~100 ohm)
.subckt fas_bsw A B EN VDDD VSS w=8u boot=10u

* ---- switch ---------------------------------------------------------------
XMSW A GATE B VSS sg13_lv_nmos w={w} l=0.13u

* ---- enable inverter ----------------------------------------------------------
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMEP ENB EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u

* ---- bootstrap capacitor ----------------------------------------------------------
* charged to VDDD while off, then stacked on node A while on
XCB TOP BOT cap_cmim w={boot} l={boot}
* precharge: its n-well and gate ride with TOP, so it is off while TOP > VDDD
XMCH VDDD GATE TOP TOP sg13_lv_pmos w=0.5u l=0.13u
* weak and slow on purpose: at turn-off GATE must fall before BOT does, or
* XMIN pulls node A to ground for a moment
XMBT BOT ENB VSS VSS sg13_lv_nmos w=0.15u l=1u

* ---- turn-on ------------------------------------------------------------------------
* XMTP joins TOP to GATE once its gate X is pulled to BOT; XMIN then lifts BOT to A
XMTP GATE X TOP TOP sg13_lv_pmos w=1u l=0.13u
XMXN X EN BOT VSS sg13_lv_nmos w=0.5u l=0.13u
XMXP X EN VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
XMIN BOT GATE A VSS sg13_lv_nmos w=0.5u l=0.13u

* ---- turn-off ------------------------------------------------------------------------
* GATE reaches A + VDDD: XMGC (gate at VDDD) keeps XMGD's drain below the oxide limit
XMGC GATE VDDD MID VSS sg13_lv_nmos w=1u l=0.13u
XMGD MID ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends fas_bsw
