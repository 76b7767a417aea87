* cosim_smoke: sequencer RTL in d_cosim, reset and a few frames
* ==========================================================================
* cosim_smoke.sp : the sequencer RTL running in d_cosim
* ==========================================================================

.param vddd = 1.2

* stimulus
vclk  clk  0 pulse(0 {vddd} 0 50p 50p 2.45n 5n)
vrst  rstn 0 pwl(0 0 20n 0 20.05n {vddd})
vtm0  tm0  0 0
vtm1  tm1  0 0

* sequencer: bridges and d_cosim would add 1 ns each by default
aadc [tm1 tm0 rstn clk] [dtm1 dtm0 drstn dclk] bridge_in
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
aseq [dtm1 dtm0 drstn dclk] [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dpreset dvld drcf dxfb dxfa ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0
+ dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["build/rtl/fas_seq_cosim.vvp"]
+ delay=150p
adac [dc7 dc4 dc0 dpreset dvld drcf dxfb dxfa dt0] [clrn7 clrn4 clrn0 preset vld rcf xfb xfa trk0]
+ bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=100p t_fall=100p)

.control
tran 10p 200n
meas tran trk0_rise when v(trk0)=0.6 rise=1
meas tran vld_rise1 when v(vld)=0.6 rise=1
meas tran vld_rise2 when v(vld)=0.6 rise=2
meas tran vld_fall1 when v(vld)=0.6 fall=1
meas tran xfb_rise1 when v(xfb)=0.6 rise=1
meas tran rcf_fall1 when v(rcf)=0.6 fall=1
meas tran vld_before max v(vld) from=0 to=77n
meas tran rcf_reset find v(rcf) at=10n
meas tran preset_fall when v(preset)=0.6 fall=1
meas tran preset_reset find v(preset) at=10n
meas tran clr0_fall1 when v(clrn0)=0.6 fall=1
meas tran clr0_rise1 when v(clrn0)=0.6 rise=2
meas tran clr4_fall1 when v(clrn4)=0.6 fall=1
meas tran clr4_rise1 when v(clrn4)=0.6 rise=2
meas tran clr7_rise1 when v(clrn7)=0.6 rise=2
meas tran clr_reset find v(clrn0) at=10n
* A .vvp file that can't be opened is only a warning in ngspice (the outputs
* stay low), so every figure must land on its frame edge plus d_cosim's 150 ps
* and half of the bridge's 100 ps ramp.
* Both sets start idle, and each clear rises first at power-up, when d_cosim
* starts.
let ok = 1
if abs(trk0_rise - 62.7e-9) > 0.1e-9
  let ok = 0
end
if abs(vld_rise1 - 77.7e-9) > 0.1e-9
  let ok = 0
end
if abs(vld_fall1 - 82.7e-9) > 0.1e-9
  let ok = 0
end
if abs(vld_rise2 - 97.7e-9) > 0.1e-9
  let ok = 0
end
if abs(xfb_rise1 - 67.7e-9) > 0.1e-9
  let ok = 0
end
if abs(rcf_fall1 - 67.7e-9) > 0.1e-9
  let ok = 0
end
if vld_before > 0.1
  let ok = 0
end
if rcf_reset < 1.1
  let ok = 0
end
if abs(preset_fall - 87.7e-9) > 0.1e-9
  let ok = 0
end
if preset_reset < 1.1
  let ok = 0
end
if abs(clr0_fall1 - 47.7e-9) > 0.1e-9
  let ok = 0
end
if abs(clr0_rise1 - 67.7e-9) > 0.1e-9
  let ok = 0
end
if abs(clr4_fall1 - 32.7e-9) > 0.1e-9
  let ok = 0
end
if abs(clr4_rise1 - 47.7e-9) > 0.1e-9
  let ok = 0
end
if abs(clr7_rise1 - 62.7e-9) > 0.1e-9
  let ok = 0
end
if clr_reset < 1.1
  let ok = 0
end
print trk0_rise vld_rise1 vld_fall1 vld_rise2 xfb_rise1 rcf_fall1 vld_before rcf_reset
print preset_fall preset_reset clr0_fall1 clr0_rise1 clr4_fall1 clr4_rise1 clr7_rise1 clr_reset
echo "cosim_ok = $&ok"
.endc
.end
