* ota_tran : full-scale charge transfer of set A from the reset state
* ==========================================================================
* ota_tran.sp : OTA settling in the transfer configuration
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/fas_core.sp
.include ../cells/fas_ota.sp
.include ../cells/fas_cmfb.sp
.include ../cells/fas_bias.sp
.include ../cells/fas_bsw.sp

.param vctrl_init = 0.4

* ---- supplies and reference ----------------------------------------------
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IREF vdda iref 10u

* ---- held full-scale input: +0.2 V differential at 0.25 V ----------------
* 25 ohm each leg, as the 50 ohm differential source
.param vstep = 0.2
VINP srcp 0 {0.25 + vstep/2}
VINN srcn 0 {0.25 - vstep/2}
RSP srcp inp 25
RSN srcn inn 25

* ---- phases: 50 ps edges --------------------------------------------------
* a bootstrapped switch has no DC on-state, so P2 and the output short start
* off and rise at 1.3 ns, after P1 (plain switches) has held the refresh
* capacitors from DC. Set A tracks and samples (bottom plate at 2.0 ns, input
* switches at 2.3 ns, left plates held on VCMI from 2.35 ns); the reset ends at 3.0 ns and XA and P1 rise 0.3 ns later
VBPA bpa 0 pwl(0 {vddd} 2.0n {vddd} 2.05n 0)
VINA ina 0 pwl(0 {vddd} 2.3n {vddd} 2.35n 0)
VHDA hda 0 pwl(0 0 2.35n 0 2.4n {vddd})
VRCF rcf 0 pwl(0 {vddd} 3.0n {vddd} 3.05n 0)
VSH short 0 pwl(0 0 1.3n 0 1.35n {vddd} 3.0n {vddd} 3.05n 0)
VP2 p2 0 pwl(0 0 1.3n 0 1.35n {vddd} 3.0n {vddd} 3.05n 0)
VP1 p1 0 pwl(0 {vddd} 1.0n {vddd} 1.05n 0 3.3n 0 3.35n {vddd})
VXA xa 0 pwl(0 0 3.3n 0 3.35n {vddd})
VOFF off 0 0

* ---- sampler's common-mode current into VCMI ---------------------------------
* every left plate is held on VCMI through the transfer and the SUM reset
* returns its charge there: on average 16 plates x 25 fC per 40 ns plus the
* reset, about 10 uA into VCMI, taken here as a DC source
ISMP vdda vcmi 10u

* ---- circuit ----------------------------------------------------------------
* the OTA's inverting input is on SUMP
XBIAS iref vbp vbpc vbnc vbn vbref vbref vcmi vcmi vcmo vdda 0 fas_bias
XCORE inp inn sump sumn outp outn vcmi bpa bpa bpa bpa off off off off
+ ina ina ina ina off off off off hda hda hda hda off off off off xa off rcf 0 fas_core
XOTA sumn sump outp outn vctrl vbp vbpc vbnc vbn vdda 0 fas_ota
XCMFB outp outn vcmo vbref vctrl p1 p2 off vbn vdda vddd 0 fas_cmfb
XSHORT outp outn short vddd 0 fas_bsw
CLP outp 0 0.3p
CLN outn 0 0.3p

* ---- estimated wire loads, as in fas_top ---------------------------------------
CWSUMP sump 0 10f
CWSUMN sumn 0 10f
CWOUTP outp 0 30f
CWOUTN outn 0 30f

* VCTRL has no DC path: its start value is searched below so the output common
* mode starts at VCMO, as the CMFB holds it in steady state. The shunt gives
* the other charge-only nodes (refresh capacitors, idle units) a DC level
.ic v(vctrl)={vctrl_init}
.options rshunt=1e12
* the bias block's VCMI buffer and VBREF replica are local loops; at ss,
* -40 C the operating point is found only from their levels
.nodeset v(vcmi)=0.25 v(xbias.ag)=0.4 v(vbref)=0.5

.control
save outp outn sump sumn vctrl vcmi vcmo vbref xa
op
set vcmo_dc = $&v(vcmo)
let vcmi_mv = v(vcmi)*1e3
let vcmo_mv = v(vcmo)*1e3
echo "vcmi_mv = $&vcmi_mv"
echo "vcmo_mv = $&vcmo_mv"
let bound = v(vbref) - 0.2
set low = $&bound
let bound = v(vbref) + 0.2
set high = $&bound

* ---- VCTRL start value: bisection on the output common mode -----------------
repeat 22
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

* ---- transfer ----------------------------------------------------------------
* ota_tran_post.tcl takes the settling time from XA's 50 % edge out of
* ota_tran.txt; the static gain and the common mode are read here
tran 5p 17.5n 0 10p
let vod = v(outp) - v(outn)
let vid = v(sumn) - v(sump)
let vcm = (v(outp) + v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata ota_tran.txt vod xa
meas tran vod_final find vod at=17.325e-9
meas tran vid_final find vid at=17.325e-9
meas tran vcm_12p5 find vcm at=15.825e-9
let out_final_mv = vod_final*1e3
let gain_static_db = 20*log10(abs(vod_final/vid_final))
let cm_error_mv = (vcm_12p5 - $vcmo_dc)*1e3
echo "out_final_mv = $&out_final_mv"
echo "gain_static_db = $&gain_static_db"
echo "cm_error_mv = $&cm_error_mv"

* ---- saturation margins at the settled full-scale output -------------------
* Vds - Vdsat of every OTA device, from the last point of the transfer
let margin_tail = (abs(@n.xota.xmt.nsg13_lv_pmos[vds]) - abs(@n.xota.xmt.nsg13_lv_pmos[vdss]))*1e3
let margin_inp = (abs(@n.xota.xmip.nsg13_lv_pmos[vds]) - abs(@n.xota.xmip.nsg13_lv_pmos[vdss]))*1e3
let margin_inn = (abs(@n.xota.xmin.nsg13_lv_pmos[vds]) - abs(@n.xota.xmin.nsg13_lv_pmos[vdss]))*1e3
let margin_sinkp = (abs(@n.xota.xmsp.nsg13_lv_nmos[vds]) - abs(@n.xota.xmsp.nsg13_lv_nmos[vdss]))*1e3
let margin_sinkn = (abs(@n.xota.xmsn.nsg13_lv_nmos[vds]) - abs(@n.xota.xmsn.nsg13_lv_nmos[vdss]))*1e3
let margin_ctrlp = (abs(@n.xota.xmcp.nsg13_lv_nmos[vds]) - abs(@n.xota.xmcp.nsg13_lv_nmos[vdss]))*1e3
let margin_ctrln = (abs(@n.xota.xmcn.nsg13_lv_nmos[vds]) - abs(@n.xota.xmcn.nsg13_lv_nmos[vdss]))*1e3
let margin_ncascp = (abs(@n.xota.xmnp.nsg13_lv_nmos[vds]) - abs(@n.xota.xmnp.nsg13_lv_nmos[vdss]))*1e3
let margin_ncascn = (abs(@n.xota.xmnn.nsg13_lv_nmos[vds]) - abs(@n.xota.xmnn.nsg13_lv_nmos[vdss]))*1e3
let margin_sourcep = (abs(@n.xota.xmpp.nsg13_lv_pmos[vds]) - abs(@n.xota.xmpp.nsg13_lv_pmos[vdss]))*1e3
let margin_sourcen = (abs(@n.xota.xmpn.nsg13_lv_pmos[vds]) - abs(@n.xota.xmpn.nsg13_lv_pmos[vdss]))*1e3
let margin_pcascp = (abs(@n.xota.xmqp.nsg13_lv_pmos[vds]) - abs(@n.xota.xmqp.nsg13_lv_pmos[vdss]))*1e3
let margin_pcascn = (abs(@n.xota.xmqn.nsg13_lv_pmos[vds]) - abs(@n.xota.xmqn.nsg13_lv_pmos[vdss]))*1e3
echo "margin_tail = $&margin_tail"
echo "margin_inp = $&margin_inp"
echo "margin_inn = $&margin_inn"
echo "margin_sinkp = $&margin_sinkp"
echo "margin_sinkn = $&margin_sinkn"
echo "margin_ctrlp = $&margin_ctrlp"
echo "margin_ctrln = $&margin_ctrln"
echo "margin_ncascp = $&margin_ncascp"
echo "margin_ncascn = $&margin_ncascn"
echo "margin_sourcep = $&margin_sourcep"
echo "margin_sourcen = $&margin_sourcen"
echo "margin_pcascp = $&margin_pcascp"
echo "margin_pcascn = $&margin_pcascn"
let margin_min_mv = margin_tail
if margin_inp < margin_min_mv
  let margin_min_mv = margin_inp
end
if margin_inn < margin_min_mv
  let margin_min_mv = margin_inn
end
if margin_sinkp < margin_min_mv
  let margin_min_mv = margin_sinkp
end
if margin_sinkn < margin_min_mv
  let margin_min_mv = margin_sinkn
end
if margin_ctrlp < margin_min_mv
  let margin_min_mv = margin_ctrlp
end
if margin_ctrln < margin_min_mv
  let margin_min_mv = margin_ctrln
end
if margin_ncascp < margin_min_mv
  let margin_min_mv = margin_ncascp
end
if margin_ncascn < margin_min_mv
  let margin_min_mv = margin_ncascn
end
if margin_sourcep < margin_min_mv
  let margin_min_mv = margin_sourcep
end
if margin_sourcen < margin_min_mv
  let margin_min_mv = margin_sourcen
end
if margin_pcascp < margin_min_mv
  let margin_min_mv = margin_pcascp
end
if margin_pcascn < margin_min_mv
  let margin_min_mv = margin_pcascn
end
echo "margin_min_mv = $&margin_min_mv"
.endc
.end
