enna-column sizing: operating points of the op-amp, the trim DAC and the hold switch

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 30u
Vcm inp 0 0.5

* op-amp with the trim DAC at its reset code 16, mode lines at gain 4
Xamp inp inn out ibias vbn d1 d2 vss vdd vdd vss opamp
Xdac d1 d2 vbn
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vdd vss vdd vdd vss trim_dac

* The servo holds the output at 0.9 V at DC and leaves the loop open at 1 Hz, as in opamp_gain.
Esense sense 0 out 0 1
Rservo sense slow 1e9
Cservo slow 0 1
Vtarget target 0 0.9
Eservo servo 0 slow target 1
Vstim inn servo dc 0.5 ac 1

* hold switch closed onto its capacitor and a 2 pF next stage, driven by a 10 mV step
Vhold_level level 0 0.9
Vhold_step shin level pwl(0 0 10n 0 10.1n 0.01)
Xsh shin shout vdd vdd vss sample_hold
XCnext shout vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set num_threads=1

op
let tail_ua = 1e6*(@m.xamp.xmt0.msky130_fd_pr__nfet_01v8[id] + @m.xamp.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xamp.xmt2.msky130_fd_pr__nfet_01v8[id])
let id1_ua = 1e6*(@m.xamp.xm1a.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xamp.xm1b.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xamp.xm1c.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xamp.xm1d.msky130_fd_pr__nfet_03v3_nvt[id])
let gm1_us = 1e6*(@m.xamp.xm1a.msky130_fd_pr__nfet_03v3_nvt[gm] + @m.xamp.xm1b.msky130_fd_pr__nfet_03v3_nvt[gm] + @m.xamp.xm1c.msky130_fd_pr__nfet_03v3_nvt[gm] + @m.xamp.xm1d.msky130_fd_pr__nfet_03v3_nvt[gm])
let gm2_us = 1e6*(@m.xamp.xm2a.msky130_fd_pr__nfet_03v3_nvt[gm] + @m.xamp.xm2b.msky130_fd_pr__nfet_03v3_nvt[gm] + @m.xamp.xm2c.msky130_fd_pr__nfet_03v3_nvt[gm] + @m.xamp.xm2d.msky130_fd_pr__nfet_03v3_nvt[gm])
let gm3_us = 1e6*(@m.xamp.xm3a.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xm3b.msky130_fd_pr__pfet_01v8_lvt[gm])
let gds4_us = 1e6*(@m.xamp.xm4a.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xamp.xm4b.msky130_fd_pr__pfet_01v8_lvt[gds])
let id6_ua = 1e6*(@m.xamp.xm6a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xamp.xm6b.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xamp.xm6c.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xamp.xm6d.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xamp.xm6e.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xamp.xm6f.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xamp.xm6g.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xamp.xm6h.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xamp.xm6i.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xamp.xm6j.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xamp.xm6k.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xamp.xm6l.msky130_fd_pr__pfet_01v8_lvt[id])
let gm6_us = 1e6*(@m.xamp.xm6a.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xm6b.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xm6c.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xm6d.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xm6e.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xm6f.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xm6g.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xm6h.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xm6i.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xm6j.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xm6k.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xm6l.msky130_fd_pr__pfet_01v8_lvt[gm])
let gds6_us = 1e6*(@m.xamp.xm6a.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xamp.xm6b.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xamp.xm6c.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xamp.xm6d.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xamp.xm6e.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xamp.xm6f.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xamp.xm6g.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xamp.xm6h.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xamp.xm6i.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xamp.xm6j.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xamp.xm6k.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xamp.xm6l.msky130_fd_pr__pfet_01v8_lvt[gds])
let cgg6_ff = 1e15*(@m.xamp.xm6a.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xamp.xm6b.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xamp.xm6c.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xamp.xm6d.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xamp.xm6e.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xamp.xm6f.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xamp.xm6g.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xamp.xm6h.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xamp.xm6i.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xamp.xm6j.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xamp.xm6k.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xamp.xm6l.msky130_fd_pr__pfet_01v8_lvt[cgg])
let gds7_us = 1e6*(@m.xamp.xm7a.msky130_fd_pr__nfet_01v8[gds] + @m.xamp.xm7b.msky130_fd_pr__nfet_01v8[gds] + @m.xamp.xm7c.msky130_fd_pr__nfet_01v8[gds] + @m.xamp.xm7d.msky130_fd_pr__nfet_01v8[gds] + @m.xamp.xm7e.msky130_fd_pr__nfet_01v8[gds] + @m.xamp.xm7f.msky130_fd_pr__nfet_01v8[gds] + @m.xamp.xm7g.msky130_fd_pr__nfet_01v8[gds] + @m.xamp.xm7h.msky130_fd_pr__nfet_01v8[gds] + @m.xamp.xm7i.msky130_fd_pr__nfet_01v8[gds] + @m.xamp.xm7j.msky130_fd_pr__nfet_01v8[gds] + @m.xamp.xm7k.msky130_fd_pr__nfet_01v8[gds] + @m.xamp.xm7l.msky130_fd_pr__nfet_01v8[gds])
let vov1_mv = 1e3*(@m.xamp.xm1a.msky130_fd_pr__nfet_03v3_nvt[vgs] - @m.xamp.xm1a.msky130_fd_pr__nfet_03v3_nvt[vth])
* the PMOS vgs and vth print as magnitudes
let vov6_mv = 1e3*(@m.xamp.xm6a.msky130_fd_pr__pfet_01v8_lvt[vgs] - @m.xamp.xm6a.msky130_fd_pr__pfet_01v8_lvt[vth])
let cgg3_ff = 1e15*(@m.xamp.xm3a.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xamp.xm3b.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xamp.xm4a.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xamp.xm4b.msky130_fd_pr__pfet_01v8_lvt[cgg])
let unit_na = 1e9*@m.xdac.xu0.xsink.xm1.msky130_fd_pr__nfet_01v8[id]
let gbw_mhz = gm1_us/(2*pi*1.727)
print tail_ua id1_ua gm1_us gm2_us gm3_us gds4_us id6_ua gm6_us gds6_us cgg6_ff cgg3_ff gds7_us vov1_mv vov6_mv unit_na gbw_mhz

* stage gains at 1 Hz
ac lin 1 1 1
let a1_db = db(v(d2))
let a2_db = db(v(out)/v(d2))
let gain_db = db(v(out))
print a1_db a2_db gain_db

* hold switch: on-conductance, overdrive and time constant at three levels
foreach level 0.5 0.9 1.3
  alter vhold_level dc = $level
  op
  let gon_us = 1e6*(@m.xsh.xmn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xsh.xmp.msky130_fd_pr__pfet_01v8_lvt[gds])
  let vovn_mv = 1e3*(@m.xsh.xmn.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xsh.xmn.msky130_fd_pr__nfet_01v8_lvt[vth])
  let vovp_mv = 1e3*(@m.xsh.xmp.msky130_fd_pr__pfet_01v8_lvt[vgs] - @m.xsh.xmp.msky130_fd_pr__pfet_01v8_lvt[vth])
  echo "hold_level_v = $level"
  echo "hold_gon_us = $&gon_us"
  echo "hold_vovn_mv = $&vovn_mv"
  echo "hold_vovp_mv = $&vovp_mv"
  tran 0.05n 200n
  let rise = (v(shout) - v(shout)[0])/0.01
  * a failed measure keeps its old value, so start from one that fails the row
  let t63 = 1
  meas tran t63 when rise=0.632 rise=1
  let hold_tau_ns = 1e9*(t63 - 10.05e-9)
  print hold_tau_ns
end
.endc
.end
