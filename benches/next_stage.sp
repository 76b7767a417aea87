* ==========================================================================
* next_stage.sp : switched 0.3 pF load of the sampler's output
* ==========================================================================

.subckt fas_next_stage OUTP OUTN VLD CLK

* ---- take phase: vld and CLK both high ---------------------------------------------
* CONN opens at the rising CLK edge. HOLD resets the capacitors only 0.5 ns
* later and opens again before CONN closes (break before make both ways), so
* LOADP - LOADN holds the taken value in between
ATAKE [VLD CLK] [DVLD DCLK] next_in
.model next_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
AAND [DVLD DCLK] DTAKE next_and
.model next_and d_and(rise_delay=1p fall_delay=1p)
ADELAY DTAKE DHOLD next_delay
.model next_delay d_buffer(rise_delay=500p fall_delay=1p)
ANOR [DTAKE DHOLD] DCONN next_nor
.model next_nor d_nor(rise_delay=100p fall_delay=1p)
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
