* core : each unit's complex gain at 200.78 and 250.78 MHz
* ==========================================================================
* core.sp : single-unit samples of two tones through the drawn core
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/fas_core.sp
.include ../cells/fas_ota.sp
.include ../cells/fas_cmfb.sp
.include ../cells/fas_bias.sp
.include ../cells/fas_bsw.sp

* ---- run parameters, set by the loop below ------------------------------------
* unit: the one unit that tracks and samples; the others hold zero charge.
* amp: differential amplitude (0 in the offset run); freq: the tone; phase:
* its cosine phase in degrees at the frame's origin, where unit 0 samples
.param vctrl_init = 0.4
.param unit = 0 amp = 0.2 freq = 200.78125e6 phase = 0
.param period = 5n start = 1n
.param seta = {unit < 4 ? 1 : 0}
* the unit samples at unit x T in the frame and its set transfers from 17.5 ns
* (A) or 37.5 ns (B); the bench starts each run 'start' before the sample
.param transfer = {start + (seta ? 17.5n : 37.5n) - unit*period}
.param shift = {360*freq*(unit*period - start) + phase + 90}
.param a0 = {unit == 0} a1 = {unit == 1} a2 = {unit == 2} a3 = {unit == 3}
.param a4 = {unit == 4} a5 = {unit == 5} a6 = {unit == 6} a7 = {unit == 7}

* ---- supplies and reference ----------------------------------------------
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IREF vdda iref 10u

* ---- input: 0.4 Vpp differential at 0.25 V through 25 ohm legs ---------------
VINP srcp 0 sin(0.25 {amp/2} {freq} 0 0 {shift})
VINN srcn 0 sin(0.25 {-amp/2} {freq} 0 0 {shift})
RSP srcp inp 25
RSN srcn inn 25

* ---- unit gates: 50 ps edges ---------------------------------------------------
* every bottom plate opens at 'start'; the sampling unit's input switches open
* 0.3 ns later and its left plates go to VCMI, the others hold VCMI throughout
.param bpfall = {start} infall = {start + 0.3n} holdrise = {start + 0.35n}
VBP0 bp0 0 pwl(0 {vddd} {bpfall} {vddd} {bpfall + 50p} 0)
VBP1 bp1 0 pwl(0 {vddd} {bpfall} {vddd} {bpfall + 50p} 0)
VBP2 bp2 0 pwl(0 {vddd} {bpfall} {vddd} {bpfall + 50p} 0)
VBP3 bp3 0 pwl(0 {vddd} {bpfall} {vddd} {bpfall + 50p} 0)
VBP4 bp4 0 pwl(0 {vddd} {bpfall} {vddd} {bpfall + 50p} 0)
VBP5 bp5 0 pwl(0 {vddd} {bpfall} {vddd} {bpfall + 50p} 0)
VBP6 bp6 0 pwl(0 {vddd} {bpfall} {vddd} {bpfall + 50p} 0)
VBP7 bp7 0 pwl(0 {vddd} {bpfall} {vddd} {bpfall + 50p} 0)
VIN0 in0 0 pwl(0 {vddd*a0} {infall} {vddd*a0} {infall + 50p} 0)
VIN1 in1 0 pwl(0 {vddd*a1} {infall} {vddd*a1} {infall + 50p} 0)
VIN2 in2 0 pwl(0 {vddd*a2} {infall} {vddd*a2} {infall + 50p} 0)
VIN3 in3 0 pwl(0 {vddd*a3} {infall} {vddd*a3} {infall + 50p} 0)
VIN4 in4 0 pwl(0 {vddd*a4} {infall} {vddd*a4} {infall + 50p} 0)
VIN5 in5 0 pwl(0 {vddd*a5} {infall} {vddd*a5} {infall + 50p} 0)
VIN6 in6 0 pwl(0 {vddd*a6} {infall} {vddd*a6} {infall + 50p} 0)
VIN7 in7 0 pwl(0 {vddd*a7} {infall} {vddd*a7} {infall + 50p} 0)
VHD0 hold0 0 pwl(0 {vddd*(1-a0)} {holdrise} {vddd*(1-a0)} {holdrise + 50p} {vddd})
VHD1 hold1 0 pwl(0 {vddd*(1-a1)} {holdrise} {vddd*(1-a1)} {holdrise + 50p} {vddd})
VHD2 hold2 0 pwl(0 {vddd*(1-a2)} {holdrise} {vddd*(1-a2)} {holdrise + 50p} {vddd})
VHD3 hold3 0 pwl(0 {vddd*(1-a3)} {holdrise} {vddd*(1-a3)} {holdrise + 50p} {vddd})
VHD4 hold4 0 pwl(0 {vddd*(1-a4)} {holdrise} {vddd*(1-a4)} {holdrise + 50p} {vddd})
VHD5 hold5 0 pwl(0 {vddd*(1-a5)} {holdrise} {vddd*(1-a5)} {holdrise + 50p} {vddd})
VHD6 hold6 0 pwl(0 {vddd*(1-a6)} {holdrise} {vddd*(1-a6)} {holdrise + 50p} {vddd})
VHD7 hold7 0 pwl(0 {vddd*(1-a7)} {holdrise} {vddd*(1-a7)} {holdrise + 50p} {vddd})

* ---- reset, CMFB phases and the set's transfer, as in ota_tran -------------------
* the output short and P2 (bootstrapped switches) rise 2 ns before the
* transfer, after P1 has held the refresh capacitors from DC
.param p1fall = {transfer - 2.3n} p2rise = {transfer - 2n} resetfall = {transfer - 0.3n}
VRCF rcf 0 pwl(0 {vddd} {resetfall} {vddd} {resetfall + 50p} 0)
VSH short 0 pwl(0 0 {p2rise} 0 {p2rise + 50p} {vddd} {resetfall} {vddd} {resetfall + 50p} 0)
VP2 p2 0 pwl(0 0 {p2rise} 0 {p2rise + 50p} {vddd} {resetfall} {vddd} {resetfall + 50p} 0)
VP1 p1 0 pwl(0 {vddd} {p1fall} {vddd} {p1fall + 50p} 0 {transfer} 0 {transfer + 50p} {vddd})
VXA xa 0 pwl(0 0 {transfer} 0 {transfer + 50p} {vddd*seta})
VXB xb 0 pwl(0 0 {transfer} 0 {transfer + 50p} {vddd*(1-seta)})

* ---- circuit ----------------------------------------------------------------
* the OTA's inverting input is on SUMP
XBIAS iref vbp vbpc vbnc vbn vbref vbref vcmi vcmi vcmo vdda 0 fas_bias
XCORE inp inn sump sumn outp outn vcmi bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7
+ in0 in1 in2 in3 in4 in5 in6 in7 hold0 hold1 hold2 hold3 hold4 hold5 hold6 hold7
+ xa xb rcf 0 fas_core
XOTA sumn sump outp outn vctrl vbp vbpc vbnc vbn vdda 0 fas_ota
XCMFB outp outn vcmo vbref vctrl p1 p2 off vbn vdda vddd 0 fas_cmfb
XSHORT outp outn short vddd 0 fas_bsw
CLP outp 0 0.3p
CLN outn 0 0.3p

* VCTRL has no DC path: its start value is searched below so the output common
* mode starts at VCMO. The shunt gives the other charge-only nodes a DC level
.ic v(vctrl)={vctrl_init}
.options rshunt=1e12

.control
save outp outn vcmo vbref
op
set vcmo_dc = $&v(vcmo)
let bound = v(vbref) - 0.2
set low = $&bound
let bound = v(vbref) + 0.2
set high = $&bound

* ---- VCTRL start value: bisection on the output common mode -----------------
repeat 16
  let middle = ($low + $high)/2
  set middle = $&middle
  alterparam vctrl_init = $middle
  reset
  tran 1p 2p
  let cm0 = (v(outp)[0] + v(outn)[0])/2
  if cm0 > $vcmo_dc
    set low = $middle
  else
    set high = $middle
  end
end
echo "vctrl_start = $middle"

* ---- single-unit transfers -------------------------------------------------------
* Each unit runs five times: once with no input, then the 200.78125 MHz and
* 250.78125 MHz tones at cosine phases 0 and 90 degrees, which run on through
* the transfer. core_post.tcl takes the held output of the run without input
* from the other four, which removes the transfer's own offset (charge
* injection, OTA offset), and forms the unit's complex gain from the two
* phases. The output is read 12.5 ns after the transfer edge, as the next
* stage takes it.
save outp outn
foreach k 0 1 2 3 4 5 6 7
  alterparam unit = $k
  foreach run 0 1 2 3 4
    if $run = 0
      alterparam amp = 0
      alterparam phase = 0
    else
      alterparam amp = 0.2
    end
    if $run = 1
      alterparam freq = 200.78125e6
      alterparam phase = 0
    end
    if $run = 2
      alterparam phase = 90
    end
    if $run = 3
      alterparam freq = 250.78125e6
      alterparam phase = 0
    end
    if $run = 4
      alterparam phase = 90
    end
    reset
    let setb = $k gt 3
    let stop = 1n + 17.5n + setb*20n - $k*5n + 12.5n
    set stop = $&stop
    tran 5p $stop 0 100p
    let vod = v(outp) - v(outn)
    let held = vod[length(vod) - 1]
    let last = time[length(time) - 1]
    echo "core_held unit $k run $run at $&last vod $&held"
  end
end
.endc
.end
