* ==========================================================================
* rig.sp : supplies, clock, reset, source legs and load of the sampler
* ==========================================================================

.include next_stage.sp

* ---- supplies and reference: power-up in 5 ns ----------------------------------
* The decks start from 0 V (tran ... uic): an operating point takes minutes of
* gmin stepping through the latches and leaves no defined state.
VDDA VDDA 0 pwl(0 0 5n {vdd})
VDDD VDDD 0 pwl(0 0 5n {vddd})

* IREF as it arrives from a mirror on the chip: 10 uA with 10 Mohm of output
* resistance to VDDA, which adds (VDDA - V(IREF)) / 10 Mohm, and 300 fF of wire and pin
IREF VDDA IREF 10u
RIREF VDDA IREF 10meg
CIREF IREF 0 300f

* ---- clock: 50 ps edges through 50 ohm ---------------------------------------
VCK SCLK 0 pulse(0 {vddd} 0 50p 50p 2.45n 5n)
RCK SCLK CLK 50

* ---- reset released at 20 ns ------------------------------------------------------
* so the frame origin is at 30 ns and outputs are taken at 80 ns + 20 ns x n
* asserted again for 30 ns at rst_again, which a deck sets past its end unless
* it tests a restart
VRST RST_N 0 pwl(0 0 20n 0 20.05n {vddd} {rst_again} {vddd} {rst_again + 50p} 0
+ {rst_again + 30n} 0 {rst_again + 30.05n} {vddd})

* ---- input legs: 25 ohm each from the source nodes SINP, SINN -----------------------
RSP SINP INP 25
RSN SINN INN 25

* ---- sampler and its next stage ------------------------------------------------------
XDUT VDDA VDDD 0 INP INN CLK RST_N TM0 TM1 IREF OUTP OUTN VLD fas_top
XNEXT OUTP OUTN VLD CLK fas_next_stage
