* ==========================================================================
* fas_clkin.sp : clock receiver and CLKI/CLKD drivers
* ==========================================================================

.subckt fas_clkin CLK CLKI CLKD VDDD VSS

* ---- squaring chain, fan-up of ~3 ------------------------------------------
XM1 C1 CLK VSS VSS sg13_lv_nmos w=2u l=0.13u
XM2 C1 CLK VDDD VDDD sg13_lv_pmos w=4u l=0.13u
XM3 C2 C1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XM4 C2 C1 VDDD VDDD sg13_lv_pmos w=12u l=0.13u ng=2
XM5 C3 C2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
XM6 C3 C2 VDDD VDDD sg13_lv_pmos w=32u l=0.13u ng=4

* ---- CLKI driver -----------------------------------------------------------
* eight driver inputs plus the star's branches, ~250 fF: edge under 40 ps
XM7 CLKI C3 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8
XM8 CLKI C3 VDDD VDDD sg13_lv_pmos w=80u l=0.13u ng=16

* ---- CLKD to the sequencer --------------------------------------------------
* taken from the CLKI net itself, so every sequencer edge follows CLKI's edge
* at the drivers: SMP can not rise before CLKI has fallen
XM9 CD1 CLKI VSS VSS sg13_lv_nmos w=2u l=0.13u
XM10 CD1 CLKI VDDD VDDD sg13_lv_pmos w=4u l=0.13u
XM11 CLKD CD1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XM12 CLKD CD1 VDDD VDDD sg13_lv_pmos w=12u l=0.13u ng=2

.ends fas_clkin
