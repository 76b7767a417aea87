* ==========================================================================
* next_stage.sp : switched 0.3 pF load of the sampler's output
* ==========================================================================
* The next stage holds 0.3 pF per side. It takes the output at the rising CLK
* edge inside vld, is reset to its own 0.55 V common mode while disconnected,
* and reconnects when that CLK phase ends, at the start of the sampler's reset,
* so it loads the output during the whole transfer.

.subckt fas_next_stage OUTP OUTN VLD CLK

* ---- take phase: vld and CLK both high ---------------------------------------------
ATAKE [VLD CLK] [DVLD DCLK] next_in
.model next_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
AHOLD [DVLD DCLK] DHOLD next_and
.model next_and d_and(rise_delay=1p fall_delay=1p)
AINV DHOLD DCONN next_inv
.model next_inv d_inverter(rise_delay=1p fall_delay=1p)
ACTL [DHOLD DCONN] [HOLD CONN] next_out
.model next_out dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* ---- sampling capacitors ------------------------------------------------------------
SCP OUTP LOADP CONN 0 next_switch
SCN OUTN LOADN CONN 0 next_switch
SRP LOADP NCM HOLD 0 next_switch
SRN LOADN NCM HOLD 0 next_switch
.model next_switch sw(vt=0.5 vh=0.05 ron=20 roff=1e12)
VNCM NCM 0 0.55
CLP LOADP 0 0.3p
CLN LOADN 0 0.3p

.ends fas_next_stage
