* frame: whole sampler from power-up through five frames, for its cost
* ==========================================================================
* frame.sp : simulation cost of the whole circuit
* ==========================================================================

.include whole_circuit.sp
.param vdd=1.2 vddd=1.2 rst_again=10u
.param fin=200.78125meg ain=0.1

* ---- input: CM 0.25 V, 0.4 Vpp differential --------------------------------------
VSP SINP 0 sin(0.25 {ain} {fin} 0 0 0)
VSN SINN 0 sin(0.25 {-ain} {fin} 0 0 0)

* ---- normal mode -----------------------------------------------------------------------
VTM0 TM0 0 0
VTM1 TM1 0 0

.tran 0.5n 230n uic

.control
run
rusage totiter tranpoints
* ngspice's own timers read wall time; the CPU time is the process's own
echo ngspice_cpu_ticks `cut -d ' ' -f 14,15 /proc/$$/stat` `getconf CLK_TCK`
inventory
.endc
.end
