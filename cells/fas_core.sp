* ==========================================================================
* fas_core.sp : eight bottom-plate unit samplers, Cf and SUM reset
* ==========================================================================

.subckt fas_core INP INN SUMP SUMN OUTP OUTN VCMI
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7
+ HOLD0 HOLD1 HOLD2 HOLD3 HOLD4 HOLD5 HOLD6 HOLD7 XA XB RCF VSS

* ---- unit 0 (set A) --------------------------------------------------
* input switches: Ron <= 40 ohm at ss/-40 C/1.08 V at the top of the swing (0.35 V);
* two 50 um fingers, as drawn: the extracted core simulates every finger
XMIP0 INP IN0 LP0 VSS sg13_lv_nmos w=100u l=0.13u ng=2
XMIN0 INN IN0 LN0 VSS sg13_lv_nmos w=100u l=0.13u ng=2
* unit capacitors: 250 fF each, 12.86 um square; top plate (PLUS) on the SUM side
XCUP0 RP0 LP0 cap_cmim w=12.86u l=12.86u
XCUN0 RN0 LN0 cap_cmim w=12.86u l=12.86u
* bottom-plate switch: one device across P and N sets the sampling instant,
* so its channel charge splits equally and cancels differentially
XMBP0 RP0 BP0 RN0 VSS sg13_lv_nmos w=20u l=0.13u
* common-mode switches: only hold the plates near VCMI, kept small
XMCP0 RP0 BP0 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMCN0 RN0 BP0 VCMI VSS sg13_lv_nmos w=1u l=0.13u
* hold: left plates on VCMI whenever the unit is not tracking, through the
* transfer too, so they never float; Ron <= 450 ohm
XMHP0 LP0 HOLD0 VCMI VSS sg13_lv_nmos w=10u l=0.13u
XMHN0 LN0 HOLD0 VCMI VSS sg13_lv_nmos w=10u l=0.13u
* transfer: right plates onto SUM; Ron <= 450 ohm
XMTP0 RP0 XA SUMP VSS sg13_lv_nmos w=10u l=0.13u
XMTN0 RN0 XA SUMN VSS sg13_lv_nmos w=10u l=0.13u

* ---- unit 1 (set A) --------------------------------------------------
XMIP1 INP IN1 LP1 VSS sg13_lv_nmos w=100u l=0.13u ng=2
XMIN1 INN IN1 LN1 VSS sg13_lv_nmos w=100u l=0.13u ng=2
XCUP1 RP1 LP1 cap_cmim w=12.86u l=12.86u
XCUN1 RN1 LN1 cap_cmim w=12.86u l=12.86u
XMBP1 RP1 BP1 RN1 VSS sg13_lv_nmos w=20u l=0.13u
XMCP1 RP1 BP1 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMCN1 RN1 BP1 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMHP1 LP1 HOLD1 VCMI VSS sg13_lv_nmos w=10u l=0.13u
XMHN1 LN1 HOLD1 VCMI VSS sg13_lv_nmos w=10u l=0.13u
XMTP1 RP1 XA SUMP VSS sg13_lv_nmos w=10u l=0.13u
XMTN1 RN1 XA SUMN VSS sg13_lv_nmos w=10u l=0.13u

* ---- unit 2 (set A) --------------------------------------------------
XMIP2 INP IN2 LP2 VSS sg13_lv_nmos w=100u l=0.13u ng=2
XMIN2 INN IN2 LN2 VSS sg13_lv_nmos w=100u l=0.13u ng=2
XCUP2 RP2 LP2 cap_cmim w=12.86u l=12.86u
XCUN2 RN2 LN2 cap_cmim w=12.86u l=12.86u
XMBP2 RP2 BP2 RN2 VSS sg13_lv_nmos w=20u l=0.13u
XMCP2 RP2 BP2 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMCN2 RN2 BP2 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMHP2 LP2 HOLD2 VCMI VSS sg13_lv_nmos w=10u l=0.13u
XMHN2 LN2 HOLD2 VCMI VSS sg13_lv_nmos w=10u l=0.13u
XMTP2 RP2 XA SUMP VSS sg13_lv_nmos w=10u l=0.13u
XMTN2 RN2 XA SUMN VSS sg13_lv_nmos w=10u l=0.13u

* ---- unit 3 (set A) --------------------------------------------------
XMIP3 INP IN3 LP3 VSS sg13_lv_nmos w=100u l=0.13u ng=2
XMIN3 INN IN3 LN3 VSS sg13_lv_nmos w=100u l=0.13u ng=2
XCUP3 RP3 LP3 cap_cmim w=12.86u l=12.86u
XCUN3 RN3 LN3 cap_cmim w=12.86u l=12.86u
XMBP3 RP3 BP3 RN3 VSS sg13_lv_nmos w=20u l=0.13u
XMCP3 RP3 BP3 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMCN3 RN3 BP3 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMHP3 LP3 HOLD3 VCMI VSS sg13_lv_nmos w=10u l=0.13u
XMHN3 LN3 HOLD3 VCMI VSS sg13_lv_nmos w=10u l=0.13u
XMTP3 RP3 XA SUMP VSS sg13_lv_nmos w=10u l=0.13u
XMTN3 RN3 XA SUMN VSS sg13_lv_nmos w=10u l=0.13u

* ---- unit 4 (set B) --------------------------------------------------
XMIP4 INP IN4 LP4 VSS sg13_lv_nmos w=100u l=0.13u ng=2
XMIN4 INN IN4 LN4 VSS sg13_lv_nmos w=100u l=0.13u ng=2
XCUP4 RP4 LP4 cap_cmim w=12.86u l=12.86u
XCUN4 RN4 LN4 cap_cmim w=12.86u l=12.86u
XMBP4 RP4 BP4 RN4 VSS sg13_lv_nmos w=20u l=0.13u
XMCP4 RP4 BP4 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMCN4 RN4 BP4 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMHP4 LP4 HOLD4 VCMI VSS sg13_lv_nmos w=10u l=0.13u
XMHN4 LN4 HOLD4 VCMI VSS sg13_lv_nmos w=10u l=0.13u
XMTP4 RP4 XB SUMP VSS sg13_lv_nmos w=10u l=0.13u
XMTN4 RN4 XB SUMN VSS sg13_lv_nmos w=10u l=0.13u

* ---- unit 5 (set B) --------------------------------------------------
XMIP5 INP IN5 LP5 VSS sg13_lv_nmos w=100u l=0.13u ng=2
XMIN5 INN IN5 LN5 VSS sg13_lv_nmos w=100u l=0.13u ng=2
XCUP5 RP5 LP5 cap_cmim w=12.86u l=12.86u
XCUN5 RN5 LN5 cap_cmim w=12.86u l=12.86u
XMBP5 RP5 BP5 RN5 VSS sg13_lv_nmos w=20u l=0.13u
XMCP5 RP5 BP5 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMCN5 RN5 BP5 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMHP5 LP5 HOLD5 VCMI VSS sg13_lv_nmos w=10u l=0.13u
XMHN5 LN5 HOLD5 VCMI VSS sg13_lv_nmos w=10u l=0.13u
XMTP5 RP5 XB SUMP VSS sg13_lv_nmos w=10u l=0.13u
XMTN5 RN5 XB SUMN VSS sg13_lv_nmos w=10u l=0.13u

* ---- unit 6 (set B) --------------------------------------------------
XMIP6 INP IN6 LP6 VSS sg13_lv_nmos w=100u l=0.13u ng=2
XMIN6 INN IN6 LN6 VSS sg13_lv_nmos w=100u l=0.13u ng=2
XCUP6 RP6 LP6 cap_cmim w=12.86u l=12.86u
XCUN6 RN6 LN6 cap_cmim w=12.86u l=12.86u
XMBP6 RP6 BP6 RN6 VSS sg13_lv_nmos w=20u l=0.13u
XMCP6 RP6 BP6 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMCN6 RN6 BP6 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMHP6 LP6 HOLD6 VCMI VSS sg13_lv_nmos w=10u l=0.13u
XMHN6 LN6 HOLD6 VCMI VSS sg13_lv_nmos w=10u l=0.13u
XMTP6 RP6 XB SUMP VSS sg13_lv_nmos w=10u l=0.13u
XMTN6 RN6 XB SUMN VSS sg13_lv_nmos w=10u l=0.13u

* ---- unit 7 (set B) --------------------------------------------------
XMIP7 INP IN7 LP7 VSS sg13_lv_nmos w=100u l=0.13u ng=2
XMIN7 INN IN7 LN7 VSS sg13_lv_nmos w=100u l=0.13u ng=2
XCUP7 RP7 LP7 cap_cmim w=12.86u l=12.86u
XCUN7 RN7 LN7 cap_cmim w=12.86u l=12.86u
XMBP7 RP7 BP7 RN7 VSS sg13_lv_nmos w=20u l=0.13u
XMCP7 RP7 BP7 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMCN7 RN7 BP7 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMHP7 LP7 HOLD7 VCMI VSS sg13_lv_nmos w=10u l=0.13u
XMHN7 LN7 HOLD7 VCMI VSS sg13_lv_nmos w=10u l=0.13u
XMTP7 RP7 XB SUMP VSS sg13_lv_nmos w=10u l=0.13u
XMTN7 RN7 XB SUMN VSS sg13_lv_nmos w=10u l=0.13u

* ---- feedback capacitor -------------------------------------------------
* Cf = 4 Cu per side, four unit instances so each draws its own mismatch
XCFP0 SUMP OUTP cap_cmim w=12.86u l=12.86u
XCFP1 SUMP OUTP cap_cmim w=12.86u l=12.86u
XCFP2 SUMP OUTP cap_cmim w=12.86u l=12.86u
XCFP3 SUMP OUTP cap_cmim w=12.86u l=12.86u
XCFN0 SUMN OUTN cap_cmim w=12.86u l=12.86u
XCFN1 SUMN OUTN cap_cmim w=12.86u l=12.86u
XCFN2 SUMN OUTN cap_cmim w=12.86u l=12.86u
XCFN3 SUMN OUTN cap_cmim w=12.86u l=12.86u

* ---- SUM reset ----------------------------------------------------------
* SUM to VCMI in 5 ns: Ron x (Cf + 4 Cu + Cp) well under 1 ns
XMRP SUMP RCF VCMI VSS sg13_lv_nmos w=10u l=0.13u
XMRN SUMN RCF VCMI VSS sg13_lv_nmos w=10u l=0.13u

.ends fas_core
