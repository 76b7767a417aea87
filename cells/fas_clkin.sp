* ==========================================================================
* fas_clkin.sp : clock receiver and CLKI/CLKD drivers
* ==========================================================================

.subckt fas_clkin CLK CLKI CLKD VDDD VSS

* ---- receiver ---------------------------------------------------------------
* ~35 fF on the 50 ohm source (2 ps) buys a fan-out of four into the driver
XM1 CB CLK VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM2 CB CLK VDDD VDDD sg13_lv_pmos w=20u l=0.13u ng=4

* ---- CLKI driver -----------------------------------------------------------
* eight driver inputs plus the star's branches, ~250 fF: edge under 40 ps
XM3 CLKI CB VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8
XM4 CLKI CB VDDD VDDD sg13_lv_pmos w=80u l=0.13u ng=16

* ---- CLKD to the sequencer --------------------------------------------------
* taken from the CLKI net itself, so every sequencer edge follows CLKI's edge
* at the drivers: SMP can not rise before CLKI has fallen
XM5 CD1 CLKI VSS VSS sg13_lv_nmos w=2u l=0.13u
XM6 CD1 CLKI VDDD VDDD sg13_lv_pmos w=4u l=0.13u
XM7 CLKD CD1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XM8 CLKD CD1 VDDD VDDD sg13_lv_pmos w=12u l=0.13u ng=2

.ends fas_clkin
