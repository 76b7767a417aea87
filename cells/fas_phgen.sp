* ==========================================================================
* fas_phgen.sp : non-overlapping transfer, reset and CMFB phases
* ==========================================================================

.subckt fas_phgen XFA XFB RCFW XA XB RCF P1 P2 VDDD VSS

* ---- three-phase non-overlap: XA, XB, RCF ------------------------------------
* a phase rises only after both others have fallen and their RC (5 kohm, 30 fF)
* has followed: FB* is the delayed complement of each output. Falls are immediate

* XA: 120 um of transfer-switch gate plus the line
XMGAN0 XAB XFA NGA0 VSS sg13_lv_nmos w=2u l=0.13u
XMGAN1 NGA0 FBB NGA1 VSS sg13_lv_nmos w=2u l=0.13u
XMGAN2 NGA1 FBR VSS VSS sg13_lv_nmos w=2u l=0.13u
XMGAP0 XAB XFA VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XMGAP1 XAB FBB VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XMGAP2 XAB FBR VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XMOAN XA XAB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMOAP XA XAB VDDD VDDD sg13_lv_pmos w=16u l=0.13u ng=4
XRFA XA FAD VSS rppd w=0.5u l=10u
XCFA FAD VSS cap_cmim w=4.4u l=4.4u
XMFAN FBA FAD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMFAP FBA FAD VDDD VDDD sg13_lv_pmos w=1u l=0.13u

* XB: 120 um of transfer-switch gate plus the line
XMGBN0 XBB XFB NGB0 VSS sg13_lv_nmos w=2u l=0.13u
XMGBN1 NGB0 FBA NGB1 VSS sg13_lv_nmos w=2u l=0.13u
XMGBN2 NGB1 FBR VSS VSS sg13_lv_nmos w=2u l=0.13u
XMGBP0 XBB XFB VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XMGBP1 XBB FBA VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XMGBP2 XBB FBR VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XMOBN XB XBB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMOBP XB XBB VDDD VDDD sg13_lv_pmos w=16u l=0.13u ng=4
XRFB XB FBD VSS rppd w=0.5u l=10u
XCFB FBD VSS cap_cmim w=4.4u l=4.4u
XMFBN FBB FBD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMFBP FBB FBD VDDD VDDD sg13_lv_pmos w=1u l=0.13u

* RCF: SUM reset gates and the output-short enable
XMGRN0 RCFB RCFW NGR0 VSS sg13_lv_nmos w=2u l=0.13u
XMGRN1 NGR0 FBA NGR1 VSS sg13_lv_nmos w=2u l=0.13u
XMGRN2 NGR1 FBB VSS VSS sg13_lv_nmos w=2u l=0.13u
XMGRP0 RCFB RCFW VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XMGRP1 RCFB FBA VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XMGRP2 RCFB FBB VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XMORN RCF RCFB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMORP RCF RCFB VDDD VDDD sg13_lv_pmos w=12u l=0.13u ng=2
XRFR RCF FRD VSS rppd w=0.5u l=10u
XCFR FRD VSS cap_cmim w=4.4u l=4.4u
XMFRN FBR FRD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMFRP FBR FRD VDDD VDDD sg13_lv_pmos w=1u l=0.13u

* ---- CMFB phases -------------------------------------------------------------
* P2 is the reset phase itself and P1 either transfer: the three are already
* mutually non-overlapping and fill the frame, so P1 and P2 never overlap
XMQ1N P1B XA VSS VSS sg13_lv_nmos w=1u l=0.13u
XMQ2N P1B XB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMQ1P P1B XA NQ1 VDDD sg13_lv_pmos w=2u l=0.13u
XMQ2P NQ1 XB VDDD VDDD sg13_lv_pmos w=2u l=0.13u
XMO1N P1 P1B VSS VSS sg13_lv_nmos w=2u l=0.13u
XMO1P P1 P1B VDDD VDDD sg13_lv_pmos w=4u l=0.13u
XMO2N P2 RCFB2 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMO2P P2 RCFB2 VDDD VDDD sg13_lv_pmos w=4u l=0.13u
XMQ3N RCFB2 RCF VSS VSS sg13_lv_nmos w=1u l=0.13u
XMQ3P RCFB2 RCF VDDD VDDD sg13_lv_pmos w=2u l=0.13u

.ends fas_phgen
