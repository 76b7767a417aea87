* ota_ac : differential, common-mode, replica and VCMI loop gains
* ==========================================================================
* ota_ac.sp : loop gain and phase margins, Tian double injection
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
VINP srcp 0 0.25
VINN srcn 0 0.25
RSP srcp inp 25
RSN srcn inn 25

* ---- transfer phase: set A on the SUM nodes, P1, reset and preset off -----
VXA xa 0 {vddd}
VP1 p1 0 {vddd}
VOFF off 0 0
VPRE preset 0 0

* ---- sampler's common-mode current into VCMI ---------------------------------
* every left plate is held on VCMI through the transfer and the SUM reset
* returns its charge there: on average 16 plates x 25 fC per 40 ns plus the
* reset, about 10 uA into VCMI, taken here as a DC source
ISMP vdda vcmi 10u

* ---- circuit ----------------------------------------------------------------
XBIAS iref vbp vbpc vbnc vbn vbref vbreffb vcmi vcmifb vcmo vdda 0 fas_bias
XCORE inp inn sump sumn outp outn vcmi off off off off off off off off
+ off off off off off off off off xa xa xa xa off off off off xa off off 0 fas_core
XOTA otainp otainn outp outn otactrl vbp vbpc vbnc vbn vdda 0 fas_ota
XCMFB outp outn vcmo vbref vctrl p1 off preset vbn vdda vddd 0 fas_cmfb
XSHORT outp outn off vddd 0 fas_bsw
CLP outp 0 0.3p
CLN outn 0 0.3p

* ---- estimated wire loads, as in fas_top ---------------------------------------
CWSUMP sump 0 10f
CWSUMN sumn 0 10f
CWOUTP outp 0 30f
CWOUTN outn 0 30f

* ---- loop breaks ---------------------------------------------------------------
* differential: in series with both OTA inputs (the inverting input is on SUMP);
* common mode: between the CMFB and the OTA's VCTRL pin. Each break takes a
* series voltage and a shunt current injection (Tian), switched on in turn
* below, so the loading stays
VDP otainn sump dc 0 ac 0
VDN otainp sumn dc 0 ac 0 180
IDP 0 otainn dc 0 ac 0
IDN 0 otainp dc 0 ac 0 180
VCM otactrl vctrl dc 0 ac 0
ICM 0 otactrl dc 0 ac 0

* the bias block's two local loops, broken at their sense gates: the VBREF
* replica at its controlled sinks, the VCMI buffer at its input pair
VRP vbreffb vbref dc 0 ac 0
IRP 0 vbreffb dc 0 ac 0
VVI vcmifb vcmi dc 0 ac 0
IVI 0 vcmifb dc 0 ac 0

* ---- DC bias of the floating nodes ---------------------------------------------
* the SUM nodes and VCTRL hold only charge in this phase: 1 GH chokes give them
* their DC level and are open over the analysed band; the shunt does the same
* for the other charge-only nodes (refresh capacitors, idle units)
LSP otainn vcmi 1G
LSN otainp vcmi 1G
LCT otactrl vset 1G
VSET vset 0 0.4
.options rshunt=1e12
* the bias block's VCMI buffer and VBREF replica are local loops; at ss,
* -40 C the operating point is found only from their levels
.nodeset v(vcmi)=0.25 v(xbias.ag)=0.4 v(vbref)=0.5

.control
save all
op
set vcmo_dc = $&v(vcmo)
set vddd_dc = $&v(vddd)
let vcmi_mv = v(vcmi)*1e3
let vcmo_mv = v(vcmo)*1e3
echo "vcmi_mv = $&vcmi_mv"
echo "vcmo_mv = $&vcmo_mv"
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
echo "vctrl_dc = $middle"

* ---- saturation margins at this operating point --------------------------------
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

* ---- differential loop ------------------------------------------------------------
* ota_ac_post.tcl takes the margins from ota_ac_dm.txt and ota_ac_cm.txt
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
ac dec 40 1e5 1e10
let tv = -(v(sump) - v(sumn))/(v(otainn) - v(otainp))
set voltage_run = $curplot
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @idp[acmag] = 0.5
alter @idn[acmag] = 0.5
ac dec 40 1e5 1e10
let ix = i(vdn) - i(vdp)
let ti = -ix/(ix + 1)
let loop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
set wr_singlescale
set wr_vecnames
wrdata ota_ac_dm.txt loop_mag loop_deg

* ---- common-mode loop -----------------------------------------------------------
alter @idp[acmag] = 0
alter @idn[acmag] = 0
alter @vcm[acmag] = 1
ac dec 40 1e5 1e10
let tvc = -v(vctrl)/v(otactrl)
set voltage_run = $curplot
alter @vcm[acmag] = 0
alter @icm[acmag] = 1
ac dec 40 1e5 1e10
let ixc = -i(vcm)
let tic = -ixc/(ixc + 1)
let loopc = ({$voltage_run}.tvc*tic - 1)/({$voltage_run}.tvc + tic + 2)
let loop_mag = mag(loopc)
let loop_deg = 180/pi*cph(loopc)
wrdata ota_ac_cm.txt loop_mag loop_deg

* ---- VBREF replica loop ------------------------------------------------------------
alter @icm[acmag] = 0
alter @vrp[acmag] = 1
ac dec 40 1e5 1e10
let tvr = -v(vbref)/v(vbreffb)
set voltage_run = $curplot
alter @vrp[acmag] = 0
alter @irp[acmag] = 1
ac dec 40 1e5 1e10
let ixr = -i(vrp)
let tir = -ixr/(ixr + 1)
let loopr = ({$voltage_run}.tvr*tir - 1)/({$voltage_run}.tvr + tir + 2)
let loop_mag = mag(loopr)
let loop_deg = 180/pi*cph(loopr)
wrdata ota_ac_replica.txt loop_mag loop_deg

* ---- VCMI buffer loop ----------------------------------------------------------------
alter @irp[acmag] = 0
alter @vvi[acmag] = 1
ac dec 40 1e5 1e10
let tvi = -v(vcmi)/v(vcmifb)
set voltage_run = $curplot
alter @vvi[acmag] = 0
alter @ivi[acmag] = 1
ac dec 40 1e5 1e10
let ixi = -i(vvi)
let tii = -ixi/(ixi + 1)
let loopi = ({$voltage_run}.tvi*tii - 1)/({$voltage_run}.tvi + tii + 2)
let loop_mag = mag(loopi)
let loop_deg = 180/pi*cph(loopi)
wrdata ota_ac_vcmi.txt loop_mag loop_deg

* ---- common-mode loop under the preset ------------------------------------------------
* PRESET high: the CMFB's continuous-time sense drives VCTRL, at the same break
alter @ivi[acmag] = 0
alter vpre dc = $vddd_dc
alter @vcm[acmag] = 1
ac dec 40 1e5 1e10
let tvp = -v(vctrl)/v(otactrl)
set voltage_run = $curplot
alter @vcm[acmag] = 0
alter @icm[acmag] = 1
ac dec 40 1e5 1e10
let ixp = -i(vcm)
let tip = -ixp/(ixp + 1)
let loopp = ({$voltage_run}.tvp*tip - 1)/({$voltage_run}.tvp + tip + 2)
let loop_mag = mag(loopp)
let loop_deg = 180/pi*cph(loopp)
wrdata ota_ac_preset.txt loop_mag loop_deg
.endc
.end
