* noise : input-referred noise estimate of the transfer configuration
* ==========================================================================
* noise.sp : OTA noise from .noise plus sampled kT/C
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/fas_core.sp
.include ../cells/fas_ota.sp
.include ../cells/fas_cmfb.sp
.include ../cells/fas_bias.sp
.include ../cells/fas_bsw.sp

* ---- supplies and reference ----------------------------------------------
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IREF vdda iref 10u

* ---- input source: 25 ohm each leg at 0.25 V ------------------------------
VINP srcp 0 dc 0.25 ac 1
VINN srcn 0 0.25
RSP srcp inp 25
RSN srcn inn 25

* ---- transfer phase: set A on the SUM nodes, P1, reset off ----------------
VXA xa 0 {vddd}
VP1 p1 0 {vddd}
VOFF off 0 0

* ---- sampler's common-mode current into VCMI ---------------------------------
* every left plate is held on VCMI through the transfer and the SUM reset
* returns its charge there: on average 16 plates x 25 fC per 40 ns plus the
* reset, about 10 uA into VCMI, taken here as a DC source
ISMP vdda vcmi 10u

* ---- circuit ----------------------------------------------------------------
* the OTA's inverting input is on SUMP
XBIAS iref vbp vbpc vbnc vbn vbref vbref vcmi vcmi vcmo vdda 0 fas_bias
XCORE inp inn sump sumn outp outn vcmi off off off off off off off off
+ off off off off off off off off xa xa xa xa off off off off xa off off 0 fas_core
XOTA sumn sump outp outn vctrl vbp vbpc vbnc vbn vdda 0 fas_ota
XCMFB outp outn vcmo vbref vctrl p1 off off vbn vdda vddd 0 fas_cmfb
XSHORT outp outn off vddd 0 fas_bsw
CLP outp 0 0.3p
CLN outn 0 0.3p

* ---- estimated wire loads, as in fas_top ---------------------------------------
CWSUMP sump 0 10f
CWSUMN sumn 0 10f
CWOUTP outp 0 30f
CWOUTN outn 0 30f

* ---- capacitances for the kT/C terms ------------------------------------------------
* The core is simulated as drawn, whose devices carry no schematic names, so a
* second core with its own ideal levels gives the SUM node's capacitance at
* 1 MHz: set A transfers onto SUMP, its left plates held, OUTP held by VCOP.
* The current in VCOP is Cf's alone; XCREF is one unit capacitor as drawn
XCAP cin cin csp csn cop con ccm off off off off off off off off
+ off off off off off off off off chd chd chd chd chd chd chd chd chd off off 0 fas_core
VCIN cin 0 0.25
VCSP csp 0 dc 0.25 ac 1
VCSN csn 0 0.25
VCOP cop 0 0.55
VCON con 0 0.55
VCCM ccm 0 0.25
VCHD chd 0 {vddd}
XCREF cref 0 cap_cmim w=12.86u l=12.86u
VCREF cref 0 0

* ---- DC bias of the floating nodes ---------------------------------------------
* the SUM nodes and VCTRL hold only charge in this phase: 1 GH chokes (noiseless)
* give them their DC level and are open over the analysed band; the shunt does
* the same for the other charge-only nodes (refresh capacitors, idle units)
LSP sump vcmi 1G
LSN sumn vcmi 1G
LCT vctrl vset 1G
VSET vset 0 0.4
.options rshunt=1e12
* the bias block's VCMI buffer and VBREF replica are local loops; at ss,
* -40 C the operating point is found only from their levels
.nodeset v(vcmi)=0.25 v(xbias.ag)=0.4 v(vbref)=0.5

* ---- simulation temperature, for kT ------------------------------------------------
BTEMP celsius 0 v = temper

.control
save all
op
set vcmo_dc = $&v(vcmo)
let bound = v(vbref) - 0.2
set low = $&bound
let bound = v(vbref) + 0.2
set high = $&bound

* ---- VCTRL level: bisection on the output common mode -------------------------
repeat 22
  let middle = ($low + $high)/2
  set middle = $&middle
  alter vset dc = $middle
  op
  let cm0 = (v(outp) + v(outn))/2
  if cm0 > $vcmo_dc
    set low = $middle
  else
    set high = $middle
  end
end

* ---- SUM node parasitic, one side --------------------------------------------------
* the drawn core's SUMP less Cf and the four units of set A, plus the OTA's input
* gate and the wire to it
ac lin 1 1e6 1e6
let csum = abs(imag(i(vcsp)))/(2*pi*1e6)
let cf = abs(imag(i(vcop)))/(2*pi*1e6)
set csum = $&csum
set cf = $&cf
setplot previous
let cf = $cf
let cu = @c.xcref.c1[capacitance]
let cp = $csum - cf - 4*cu
let cp = cp + @n.xota.xmin.nsg13_lv_pmos[cgg] + @cwsump[capacitance]
let cp_ff = cp*1e15
let cu_ff = cu*1e15
let cf_ff = cf*1e15
echo "sum_parasitic_ff = $&cp_ff"
echo "unit_ff = $&cu_ff"
echo "feedback_ff = $&cf_ff"

set cu = $&cu
set cf = $&cf
set cp = $&cp
set celsius = $&v(celsius)

* ---- OTA noise at the differential output, folded at 50 MS/s ---------------------
* the next stage samples the output, so the density at 1 MHz collects every
* alias: S(1 MHz) + sum over k of S(k 50 MHz - 1 MHz) + S(k 50 MHz + 1 MHz),
* read from two linear sweeps on those frequencies up to 10 GHz
noise v(outp, outn) vinp lin 201 1e6 10.001e9
setplot previous
if abs(frequency[0]/1e6 - 1) > 1e-6 or abs((frequency[1] - frequency[0])/50e6 - 1) > 1e-6
  echo "noise sweep is off the alias frequencies"
  quit 1
end
let ota_1mhz_nv = onoise_spectrum[0]*1e9
set ota_1mhz_nv = $&ota_1mhz_nv
let upper = mean(onoise_spectrum^2)*length(onoise_spectrum)
set upper = $&upper
noise v(outp, outn) vinp lin 200 49e6 9.999e9
setplot previous
if abs(frequency[0]/49e6 - 1) > 1e-6 or abs((frequency[1] - frequency[0])/50e6 - 1) > 1e-6
  echo "noise sweep is off the alias frequencies"
  quit 1
end
let lower = mean(onoise_spectrum^2)*length(onoise_spectrum)
let ota_folded = $upper + lower
let nyquist = 25e6
let kt = 1.380649e-23*($celsius + 273.15)
let sampling = 2*kt/(4*$cu)
let feedback_reset = 2*kt/$cf
let sum_reset = 2*kt*$cp/$cf^2
let total = ota_folded*nyquist + sampling + feedback_reset + sum_reset
let vn_nv = sqrt(total/nyquist)*1e9
let ota_nv = sqrt(ota_folded)*1e9
let sampling_nv = sqrt(sampling/nyquist)*1e9
let feedback_reset_nv = sqrt(feedback_reset/nyquist)*1e9
let sum_reset_nv = sqrt(sum_reset/nyquist)*1e9
echo "vn_nv = $&vn_nv"
echo "ota_nv = $&ota_nv"
echo "ota_1mhz_nv = $ota_1mhz_nv"
echo "sampling_nv = $&sampling_nv"
echo "feedback_reset_nv = $&feedback_reset_nv"
echo "sum_reset_nv = $&sum_reset_nv"
.endc
.end
