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
.model next_out dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)

* ---- sampling capacitors ------------------------------------------------------------
* 20 ohm switches whose conductance follows a smooth step of the control from
* 0.25 to 0.75 V and is exactly zero below
BCP OUTP LOADP I = (V(OUTP) - V(LOADP)) * next_g(V(CONN))
BCN OUTN LOADN I = (V(OUTN) - V(LOADN)) * next_g(V(CONN))
BRP LOADP NCM I = (V(LOADP) - V(NCM)) * next_g(V(HOLD))
BRN LOADN NCM I = (V(LOADN) - V(NCM)) * next_g(V(HOLD))
.func next_x(v) = min(max(2 * (v - 0.25), 0), 1)
.func next_g(v) = 0.05 * next_x(v) * next_x(v) * (3 - 2 * next_x(v))
VNCM NCM 0 0.55
CLP LOADP 0 0.3p
CLN LOADN 0 0.3p

.ends fas_next_stage
