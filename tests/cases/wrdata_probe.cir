* ==========================================================================
* wrdata_probe.cir : ngspice wrdata layouts for the reader's tests
* ==========================================================================
* Writes ngspice_paired.txt, ngspice_single.txt and ngspice_nonames.txt here:
*   cd tests/cases && ngspice -b wrdata_probe.cir
* Run with ngspice-45; no kit models are needed.

* sources
Vsine a 0 SIN(0 1 100Meg)
Vclock b 0 PULSE(0 1.2 0 50p 50p 2.45n 5n)
Rsine a 0 1k
Rclock b 0 1k

.control
set num_threads=1
tran 0.1n 3n
let vout = v(a)
let clk = v(b)
wrdata ngspice_nonames.txt vout clk
set wr_vecnames
wrdata ngspice_paired.txt vout clk
set wr_singlescale
wrdata ngspice_single.txt vout clk
.endc
.end
